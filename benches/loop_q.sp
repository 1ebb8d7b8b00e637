kindly_load Cc_q inner loop by two-run Tian injection

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER, BROKEN BETWEEN CC_Q AND FOLD_MIRROR
* vsense follows vout only at DC. Above a few mHz it is held at AC ground, so the outer
* loop is open and the inner loop is seen alone.
xdut vdd 0 ref vout vsense fold_out fold_out fold_mirror fold_mirror_cap vdd vdd 0 0 0 0 0 0 kindly_load_core

* OUTER LOOP OPEN ABOVE DC
Lsense vout vsense 1e9
Csense vsense 0 1

* LOAD
* A positive iload is sourced by the buffer, a negative one sunk.
.param iload=0
Cload vout 0 {cload}
Iload vout 0 dc {iload}

* PROBE
Vinj fold_mirror fold_mirror_cap dc 0 ac 1
Iinj 0 fold_mirror_cap dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
save v(vout) v(ref) v(fold_mirror_cap) v(fold_mirror) i(vinj)
op

* OPERATING POINT
* With no run files the post-processing fails, which is the intended result of a bad operating point.
let vout_op = v(vout)
let offset_op = v(vout) - v(ref)
if abs(offset_op) > 5e-3
  echo loop_q: no run files because the operating point is off with vout at $&vout_op V
else
  ac dec 40 0.1 1g
  wrdata tian_v.dat v(fold_mirror_cap) v(fold_mirror) i(vinj)
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 0.1 1g
  wrdata tian_i.dat v(fold_mirror_cap) v(fold_mirror) i(vinj)
end
.endc
.end
