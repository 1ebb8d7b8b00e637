.subckt power_down vdd vss en_bias en_bias_b en_out vbcore vbn vbp vo1 vo2 vout vq_gate

* BIAS ENABLE
XMbias_inv_p en_bias_b en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives two switch gates, l=0.5 for leakage
XMbias_inv_n en_bias_b en_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT ENABLE
* The output is enabled only while the bias runs, since nothing holds vq_gate without it.
XMout_nand_pa en_out_b en_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_nand_pb en_out_b en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_nand_na en_out_b en_out out_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_nand_nb out_stack en_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_inv_p out_on en_out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_inv_n out_on en_out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS SWITCHES
* Each only holds an idle node, so each is small: off, it leaks pA beside the 1.25 uA unit.
XMoff_vbcore vbcore en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ every core mirror off
XMoff_vbp vbp en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ M2 off, so the folding branches carry nothing
XMoff_vbn vbn en_bias_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ every sink unit off

* OUTPUT STAGE SWITCHES
XMoff_vo2 vo2 out_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ Mp off; a plain pfet leaks less into vo2
XMoff_vq vq_gate out_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ Ms off, so vq falls and Mq carries nothing
XMoff_vo1 vo1 en_out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ Mn off, vo1 within about 10 mV of vss against M3b while the bias runs

* RELEASED OUTPUT
XMoff_vout vout en_out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 4.1 to 4.6 kOhm at the three corners, discharges 100 nF in about 2 ms

.ends power_down
