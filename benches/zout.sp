kindly_load closed-loop output impedance against the load capacitor's own

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER, LOAD AND TEST CURRENT
* A positive iload is sourced by the buffer, a negative one sunk. The 1 A AC test current
* goes into vout, so the share of it that the capacitor takes is the ratio of the output
* impedance to the capacitor's own.
.param iload=0
xdut vdd 0 ref vout vout kindly_load
Vcap vout cap 0
Cload cap 0 {cload}
Iload vout 0 dc {iload}
Itest 0 vout dc 0 ac 1

.control
save v(vout) v(ref) i(vcap)
op

* OPERATING POINT
let vout_op = v(vout)
let offset_op = v(vout) - v(ref)
if abs(offset_op) > 5e-3
  echo zout: no figure because the operating point is off with vout at $&vout_op V
else
  ac dec 40 1k 1g

* PEAKING
* The ratio is one where the capacitor alone sets the impedance, and above one where the
* loop's own response resonates with it.
  let ratio = mag(i(vcap))
  let peak_ratio = vecmax(ratio)
  let peak_db = db(peak_ratio)
  print peak_ratio
  print peak_db
end
.endc
.end
