kindly_load wake-up from power-down into 1 nF, with the control logic in the run

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* LOGIC INPUTS
* The logic is held in reset until the supply is up, and pd keeps the buffer down until 30 us.
.param tpd=30u
Vclk clk_src 0 pulse(0 {vdd} 50n 5n 5n 45n 100n)
Rclk clk_src clk 1k
Cclk clk 0 20f
Vrst rst_src 0 pwl(0 0 15u 0 15.01u {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 20f
Vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 10n} 0)
Rpd pd_src pd 1k
Cpd pd 0 20f
Rlow low 0 1k

* LOGIC
* d_cosim takes a vector bit by bit, most significant bit first.
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n input_load=1e-15
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kindly_load_ctrl.vvp"] delay=1n
Ain [clk rst_n pd low low low low low low low low] [dclk drst dpd dtp5 dtp4 dtp3 dtp2 dtp1 dtp0 dshift dsdi] in_bridge
Actrl [dclk drst dpd dtp5 dtp4 dtp3 dtp2 dtp1 dtp0 dshift dsdi] [den_bias den_out dt5 dt4 dt3 dt2 dt1 dt0] control
Aout [den_bias den_out dt5 dt4 dt3 dt2 dt1 dt0] [en_bias_src en_out_src t5_src t4_src t3_src t2_src t1_src t0_src] out_bridge

* ENABLES AND TRIM
Rbias en_bias_src en_bias 1k
Rout en_out_src en_out 1k
Rt5 t5_src trim5 1k
Rt4 t4_src trim4 1k
Rt3 t3_src trim3 1k
Rt2 t2_src trim2 1k
Rt1 t1_src trim1 1k
Rt0 t0_src trim0 1k
Ct5 trim5 0 20f
Ct4 trim4 0 20f
Ct3 trim3 0 20f
Ct2 trim2 0 20f
Ct1 trim1 0 20f
Ct0 trim0 0 20f

* BUFFER AND LOAD
.param cload=1n
xdut vdd 0 ref vout vout fold_out fold_out fold_mirror fold_mirror en_bias en_out trim0 trim1 trim2 trim3 trim4 trim5 kindly_load_core
Cload vout 0 {cload}

* RUN LENGTH
* The progress ramp reaches 1 V only in a run that gets to its stop time.
.tran 20n {tpd + 100u}
Vprogress progress 0 pwl(0 0 {tpd + 100u} 1)
Rprogress progress 0 1meg

.control
save v(vdd) v(vout) v(ref) v(pd) v(en_bias) v(en_out) v(progress)
run
let error = abs(v(vout) - v(ref))
let final_error = error[length(time) - 1]
let pd_level = 0.5*v(vdd)[length(time) - 1]
let complete = v(progress)[length(time) - 1] gt 0.9999

* POWER-DOWN STATE
* vout must sit at vss while pd is high. A failed measure keeps its preset, which fails the check.
let down_vout = 1
meas tran down_vout find v(vout) at=29u > /dev/null

* BAND ENTRY
* vout starts a whole reference away, so the last crossing of the 4 mV band is its entry unless
* the run ends outside the band. A failed measure keeps its preset of -1.
let pd_fall = -1
let band_entry = -1
meas tran pd_fall when v(pd)=pd_level fall=1 > /dev/null
meas tran band_entry when error=4e-3 cross=last > /dev/null

* FIGURES
if ~complete | pd_fall < 0 | band_entry < pd_fall | final_error >= 4e-3 | down_vout > 0.05
  echo wakeup: no figure because the output was not down, never settled into the band, or the run stopped early
else
  let settle_us = (band_entry - pd_fall)*1e6
  print settle_us
end
.endc
.end
