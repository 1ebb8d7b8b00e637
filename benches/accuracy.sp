kindly_load output accuracy at 1.0 V: load and line regulation and temperature drift

.include ../spice/kindly_load.spice

* SUPPLY, REFERENCE AND LOAD
* A positive iload is sourced by the buffer, a negative one sunk.
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k
xdut vdd 0 ref vout vout kindly_load
Cload vout 0 1n
Iload vout 0 dc 0

.control
* OPERATING POINTS
* Each DC state is an operating point, checked against vref, because the RD-CD branch's slow tail
* keeps a transient from reaching DC within a few hundred microseconds. A state more than 5 mV
* from vref (the bias core stuck off, or a failed solve) voids the run.
op
let error = v(vout) - v(ref)
set error_nominal = $&error
let ok = abs(error) lt 5e-3
set ok_nominal = $&ok
alter iload dc=100u
op
let error = v(vout) - v(ref)
set error_source = $&error
let ok = abs(error) lt 5e-3
set ok_source = $&ok
alter iload dc=-100u
op
let error = v(vout) - v(ref)
set error_sink = $&error
let ok = abs(error) lt 5e-3
set ok_sink = $&ok
alter iload dc=0
alter vsupply dc=1.62
op
let error = v(vout) - v(ref)
set error_low = $&error
let ok = abs(error) lt 5e-3
set ok_low = $&ok
alter vsupply dc=1.98
op
let error = v(vout) - v(ref)
set error_high = $&error
let ok = abs(error) lt 5e-3
set ok_high = $&ok

* TEMPERATURE
* Both ends of the range, with the corner's process and supply
alter vsupply dc={vdd}
option temp=-40
op
let error = v(vout) - v(ref)
set error_cold = $&error
let ok = abs(error) lt 5e-3
set ok_cold = $&ok
option temp=85
op
let error = v(vout) - v(ref)
set error_hot = $&error
let ok = abs(error) lt 5e-3
set ok_hot = $&ok

* FIGURES
let checks = $ok_nominal + $ok_source + $ok_sink + $ok_low + $ok_high + $ok_cold + $ok_hot
if checks lt 7
  echo accuracy: no figure because an operating point is more than 5 mV from vref
else
  * Largest and smallest of three by (a + b +- |a - b|) / 2, since compose reads a list of
  * negative numbers as one difference
  let nominal = $error_nominal
  let cold = $error_cold
  let hot = $error_hot
  let highest = (nominal + cold + abs(nominal - cold))/2
  let highest = (highest + hot + abs(highest - hot))/2
  let lowest = (nominal + cold - abs(nominal - cold))/2
  let lowest = (lowest + hot - abs(lowest - hot))/2
  let source = $error_source
  let sink = $error_sink
  let low = $error_low
  let high = $error_high
  let error_uv = abs(nominal)*1e6
  let load_source_uv = abs(source - nominal)*1e6
  let load_sink_uv = abs(sink - nominal)*1e6
  let line_uv = abs(high - low)*1e6
  let drift_uv = (highest - lowest)*1e6
  print error_uv load_source_uv load_sink_uv line_uv drift_uv
end
.endc
.end
