kindly_load follower loop gain by two-run Tian injection

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER AND LOAD
* A positive iload is sourced by the buffer, a negative one sunk.
.param iload=0
xdut vdd 0 ref vout vsense kindly_load
Cload vout 0 {cload}
Iload vout 0 dc {iload}

* PROBE
Vinj vsense vout dc 0 ac 1
Iinj 0 vout dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
save v(vout) v(vsense) v(ref) i(vinj)
op

* OPERATING POINT
* With no run files the post-processing fails, which is the intended result of a bad operating point.
let vout_op = v(vout)
let offset_op = v(vout) - v(ref)
if abs(offset_op) > 5e-3
  echo loop: no run files because the operating point is off with vout at $&vout_op V
else
  ac dec 40 0.1 1g
  wrdata tian_v.dat v(vout) v(vsense) i(vinj)
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 0.1 1g
  wrdata tian_i.dat v(vout) v(vsense) i(vinj)
end
.endc
.end
