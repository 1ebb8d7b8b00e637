.subckt kindly_load vdd vss vref vout vsense
Xbuf vdd vss vref vout vsense fold_out fold_out fold_mirror fold_mirror vdd vdd vss vss vss vss vss vss kindly_load_core
.ends kindly_load

* The compensation block's two folding-node ports are brought out apart from the input stage's,
* so that the inner-loop benches can break either branch on the same wiring.
.subckt kindly_load_core vdd vss vref vout vsense fold_out fold_out_comp fold_mirror fold_mirror_comp en_bias en_out trim0 trim1 trim2 trim3 trim4 trim5

* BIAS
Xcore vdd vss vbcore en_bias en_bias_b bias_core
Xcas vdd vss vbcore vbn vbn_cas vbp vbp_cas cascode_bias

* SIGNAL PATH
Xin vdd vss vref vsense vbn vbn_cas vbp vbp_cas fold_out fold_mirror vo1 input_stage
Xmir vdd vss vbcore vbn vbn_cas vo1 vo2 vq_gate mirror_stage
Xout vdd vss vo1 vo2 vout output_stage
Xcomp vss vout fold_out_comp vo2 fold_mirror_comp vo1 compensation

* OFFSET TRIM
Xtrim vdd vss vbn fold_out fold_mirror trim0 trim1 trim2 trim3 trim4 trim5 trim_dac

* POWER-DOWN
Xpd vdd vss en_bias en_bias_b en_out vbcore vbn vbp vo1 vo2 vout vq_gate power_down

.ends kindly_load_core
