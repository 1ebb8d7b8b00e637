kindly_load Cc_miller inner loop by two-run Tian injection

* SUPPLY AND REFERENCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER, BROKEN BETWEEN CC_MILLER AND FOLD_OUT
* The blocks are wired as in kindly_load, except that vsense follows vout only at DC.
* Above a few mHz vsense is held at AC ground, so the outer loop is open and the inner loop is seen alone.
Xcore vdd 0 vbcore bias_core
Xcas vdd 0 vbcore vbn vbn_cas vbp vbp_cas cascode_bias
Xin vdd 0 ref vsense vbn vbn_cas vbp vbp_cas fold_out fold_mirror vo1 input_stage
Xmir vdd 0 vo1 vo2 vbn mirror_stage
Xout vdd 0 vo1 vo2 vout output_stage
Xcomp 0 vout fold_out_cap vo2 fold_mirror vo1 compensation

* ESTIMATED WIRE LOADS
* These copy the top level's.
Cw_vo1 vo1 0 30f
Cw_vo2 vo2 0 20f
Cw_fold_out fold_out 0 20f
Cw_fold_mirror fold_mirror 0 20f
Cw_vout vout 0 30f
Cw_vsense vsense 0 10f
Cw_vbn vbn 0 20f
Cw_vbn_cas vbn_cas 0 10f
Cw_vbp vbp 0 20f
Cw_vbp_cas vbp_cas 0 10f

* OUTER LOOP OPEN ABOVE DC
Lsense vout vsense 1e9
Csense vsense 0 1

* LOAD
Cload vout 0 {cload}

* PROBE
Vinj fold_out fold_out_cap dc 0 ac 1
Iinj 0 fold_out_cap dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
save v(vout) v(ref) v(fold_out_cap) v(fold_out) i(vinj)
op

* OPERATING POINT
* With no run files the post-processing fails, which is the intended result of a bad operating point.
let vout_op = v(vout)
let offset_op = v(vout) - v(ref)
if abs(offset_op) > 5e-3
  echo loop_miller: no run files because the operating point is off with vout at $&vout_op V
else
  ac dec 40 0.1 1g
  wrdata tian_v.dat v(fold_out_cap) v(fold_out) i(vinj)
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 0.1 1g
  wrdata tian_i.dat v(fold_out_cap) v(fold_out) i(vinj)
end
.endc
.end
