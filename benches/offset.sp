kindly_load input offset at a 1.0 V reference

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER
xdut vdd 0 ref vout vout kindly_load

.control
save v(vout) v(ref)
tran 50n 200u
let offset = v(vout) - v(ref)

* A failed measure keeps its preset, which no real offset reaches. A measure past the end of
* the data reads 0, so a run cut short is refused too.
let final_offset = 1e9
meas tran final_offset avg offset from=190u to=200u > /dev/null
if time[length(time) - 1] < 199.9e-6 | final_offset > 1e8
  echo offset: no figure because the run stopped early or the measure failed
else
  let offset_mv = final_offset*1e3
  print offset_mv
end
.endc
.end
