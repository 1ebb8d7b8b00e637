kindly_load supply current in power-down, reference at 1.0 V

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* ENABLES
* Both enables are held low by a logic driver from the start, so the core never runs.
Vlow low 0 0
Rbias low en_bias 1k
Rout low en_out 1k

* BUFFER
xdut vdd 0 ref vout vout fold_out fold_out fold_mirror fold_mirror en_bias en_out 0 0 0 0 0 0 kindly_load_core

.control
save i(vsupply) v(vout)
tran 50n 200u

* A failed measure keeps its preset, and no supply draws 1 kA. A measure past the end of the
* data reads 0, so a run cut short is refused too.
let supply_current = 1e3
let vout_end = 1
meas tran supply_current avg i(vsupply) from=190u to=200u > /dev/null
meas tran vout_end find v(vout) at=200u > /dev/null
if time[length(time) - 1] < 199.9e-6 | supply_current > 1e2
  echo iq_pd: no figure because the run stopped early or the measure failed
else
  let iq_pd_na = -supply_current*1e9
  print iq_pd_na vout_end
end
.endc
.end
