kindly_load quiescent supply current, reference at 1.0 V unless a row sets vref

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
.param vref=1.0
Vref refsrc 0 {vref}
Rref refsrc ref 5k

* BUFFER
xdut vdd 0 ref vout vout kindly_load

.control
save i(vsupply)
tran 50n 200u

* A failed measure keeps its preset, and no supply draws 1 kA. A measure past the end of the
* data reads 0, so a run cut short is refused too.
let supply_current = 1e3
meas tran supply_current avg i(vsupply) from=190u to=200u > /dev/null
if time[length(time) - 1] < 199.9e-6 | supply_current > 1e2
  echo iq: no figure because the run stopped early or the measure failed
else
  let iq_ua = -supply_current*1e6
  print iq_ua
end
.endc
.end
