kindly_load start-up from a dead supply into 1 nF

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER AND LOAD
xdut vdd 0 ref vout vout kindly_load
Cload vout 0 1n

* RUN LENGTH
* Every node starts at 0 V (uic), so the bias core has to start by itself. The progress ramp
* reaches 1 V only in a run that gets to its stop time.
.tran 20n {tramp + 200u} uic
Vprogress progress 0 pwl(0 0 {tramp + 200u} 1)
Rprogress progress 0 1meg

.control
save v(supply) v(vout) v(ref) v(progress)
run
let error = abs(v(vout) - v(ref))
let supply_level = 0.9*v(supply)[length(time) - 1]
let final_error = error[length(time) - 1]
let complete = v(progress)[length(time) - 1] gt 0.9999

* BAND ENTRY
* The output starts 1 V away from the reference, so the last crossing of the 4 mV band is its
* entry, unless the run ends outside the band. A failed measure keeps its preset of -1.
let supply_up = -1
let band_entry = -1
meas tran supply_up when v(supply)=supply_level rise=1 > /dev/null
meas tran band_entry when error=4e-3 cross=last > /dev/null

* FIGURES
if ~complete | supply_up < 0 | band_entry < 0 | final_error >= 4e-3
  echo startup: no figure because the output never settled into the band or the run stopped early
else
  let settle_us = (band_entry - supply_up)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
end
.endc
.end
