kindly_load input-referred noise at 10 kHz

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
* The source resistor is made noiseless (noisy=0) so that the figure holds the buffer's own
* noise alone.
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vref refsrc 0 dc 1.0 ac 1
Rref refsrc ref 5k noisy=0

* BUFFER
xdut vdd 0 ref vout vout kindly_load

.control
op

* OPERATING POINT
let vout_op = v(vout)
let offset_op = v(vout) - v(ref)
if abs(offset_op) > 5e-3
  echo noise: no figure because the operating point is off with vout at $&vout_op V
else
  noise v(vout) vref lin 1 10k 10k
  setplot noise1
  let vn_10k_nv = inoise_spectrum*1e9
  print vn_10k_nv

  * INTEGRATED NOISE
  * Output noise from 10 Hz to 100 kHz with no load. The second analysis leaves its spectrum in
  * noise2 and its integral in noise3, because the one-point analysis above gives no integral.
  noise v(vout) vref dec 20 10 100k
  setplot noise3
  let vn_rms_uv = onoise_total*1e6
  print vn_rms_uv
end
.endc
.end
