* flat core in the form Magic writes, fingers split and some drains and sources swapped
.subckt kindly_load_core vdd vss vref vout vsense fold_out fold_out_comp fold_mirror fold_mirror_comp
X0 vbp_cas vbp_cas xcas_pc vdd sky130_fd_pr__pfet_01v8_lvt ad=2.268 pd=13.32 as=2.268 ps=13.32 w=6.3 l=0.5
X1 xin_md vbn_cas xin_m4a vss sky130_fd_pr__nfet_01v8 ad=2.88 pd=16.72 as=2.88 ps=16.72 w=8 l=1
X2 vdd vo2 vout vdd sky130_fd_pr__pfet_01v8_lvt ad=1.26 pd=7.36 as=1.26 ps=7.36 w=7 l=0.5
X3 fold_mirror vbp xin_s2a vdd sky130_fd_pr__pfet_01v8 ad=8.64 pd=48.72 as=8.64 ps=48.72 w=24 l=4
X4 vdd xcas_pc vss sky130_fd_pr__res_high_po_0p35 l=385
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.44 pd=8.72 as=0 ps=0 w=4 l=2
X6 xin_m4b xin_md vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=3.6 ps=20.72 w=10 l=10
X7 xin_m4a xin_md vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=20.72 as=1.8 ps=10.36 w=10 l=10
X8 vout vo1 vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X9 fold_out vbp xin_s2b vdd sky130_fd_pr__pfet_01v8 ad=8.64 pd=48.72 as=4.32 ps=24.36 w=24 l=4
X10 xin_tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.72 as=0.72 ps=4.72 w=2 l=4
X11 xin_tail vref fold_out vss sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=20.36 as=3.6 ps=20.36 w=20 l=8
X12 fold_mirror vsense xin_tail vss sky130_fd_pr__nfet_01v8_lvt ad=7.2 pd=40.72 as=3.6 ps=20.36 w=20 l=8
X13 fold_out vbp_cas vo1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X14 xin_md vbp_cas fold_mirror vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=10.36 as=3.6 ps=20.72 w=10 l=0.5
X15 vo1 vbn_cas xin_m4b vss sky130_fd_pr__nfet_01v8 ad=2.88 pd=16.72 as=2.88 ps=16.72 w=8 l=1
X16 xmir_m6 vo1 xmir_s5 vss sky130_fd_pr__nfet_01v8_lvt ad=1.44 pd=8.72 as=1.44 ps=8.72 w=4 l=0.5
X17 vdd xmir_m6 xmir_m6 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.72 pd=4.36 as=1.44 ps=8.72 w=4 l=1
X18 vo2 xmir_m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.44 pd=8.72 as=0.72 ps=4.36 w=4 l=1
X19 vo2 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.72 as=0.72 ps=4.72 w=2 l=4
X20 vo2 xmir_vclamp vss vo2 sky130_fd_pr__pfet_01v8_lvt ad=2.16 pd=12.72 as=2.16 ps=12.72 w=6 l=1
X21 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=20.72 as=0 ps=0 w=10 l=2
X22 vo2 fold_mirror_comp sky130_fd_pr__cap_mim_m3_1 l=38 w=38
X23 xmir_s5 vss vss sky130_fd_pr__res_high_po_0p35 l=53.8
C0 fold_mirror fold_out 1.38493e-14
C1 vo1 vss 2.1e-15
.ends kindly_load_core
