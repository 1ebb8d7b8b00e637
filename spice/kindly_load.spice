.subckt kindly_load vdd vss vref vout vsense
Xbuf vdd vss vref vout vsense fold_out fold_out fold_mirror fold_mirror kindly_load_core
.ends kindly_load

* The compensation block's two folding-node ports are brought out apart from the input stage's,
* so that the inner-loop benches can break either branch on the same wiring and wire loads.
.subckt kindly_load_core vdd vss vref vout vsense fold_out fold_out_comp fold_mirror fold_mirror_comp

* BIAS
Xcore vdd vss vbcore bias_core
Xcas vdd vss vbcore vbn vbn_cas vbp vbp_cas cascode_bias

* SIGNAL PATH
Xin vdd vss vref vsense vbn vbn_cas vbp vbp_cas fold_out fold_mirror vo1 input_stage
Xmir vdd vss vo1 vo2 vbn mirror_stage
Xout vdd vss vo1 vo2 vout output_stage
Xcomp vss vout fold_out_comp vo2 fold_mirror_comp vo1 compensation

* ESTIMATED WIRE LOADS
* Plain capacitors stand for routing until the core is drawn and extracted.
Cw_vo1 vo1 vss 30f
Cw_vo2 vo2 vss 20f
Cw_fold_out fold_out vss 20f
Cw_fold_mirror fold_mirror vss 20f
Cw_vout vout vss 30f
Cw_vsense vsense vss 10f
Cw_vbn vbn vss 20f
Cw_vbn_cas vbn_cas vss 10f
Cw_vbp vbp vss 20f
Cw_vbp_cas vbp_cas vss 10f

.ends kindly_load_core
