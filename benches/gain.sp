kindly_load open-loop DC gain with the output at 1.0 V

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER
xdut vdd 0 ref vout vsense kindly_load

* DC LOOP
* The inductor closes the follower loop at DC only, and the capacitor carries the test signal
* into vsense. Their resonance lies near 0.2 uHz, far under the 10 mHz test point.
Lloop vout vsense 1e12
Cinject vsense inject 1
Vinject inject 0 dc 0 ac 1

.control
save v(vout) v(vsense) v(ref)
op

* OPERATING POINT
* The operating point check catches a dead bias core or a fallback to a false solution.
let vout_op = v(vout)
let offset_op = v(vout) - v(ref)
if abs(offset_op) > 5e-3
  echo gain: no figure because the operating point is off with vout at $&vout_op V
else
  ac lin 1 10m 10m
  let gain_db = db(mag(v(vout)/v(vsense)))
  print gain_db
end
.endc
.end
