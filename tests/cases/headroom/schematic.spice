* leaf blocks of the follower's signal path under the core, each in its own subcircuit

.subckt input_stage vdd vss vinp vinn vbn vbn_cas vbp vbp_cas fold_out fold_mirror vo1
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail
XM1a fold_mirror vinn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58
XM1b fold_out vinp tail vss sky130_fd_pr__nfet_01v8_lvt
+ w=40 l=8 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58
XR2a vdd s2a vss sky130_fd_pr__res_high_po w=2.85 l=105
XR2b vdd s2b vss sky130_fd_pr__res_high_po w=2.85 l=105
XM2a fold_mirror vbp s2a vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58
XM2b fold_out vbp s2b vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58
XM3a md vbp_cas fold_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XM3b vo1 vbp_cas fold_out vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XM4ca md vbn_cas m4a vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4cb vo1 vbn_cas m4b vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4a m4a md vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
XM4b m4b md vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
.ends input_stage

.subckt mirror_stage vdd vss vo1 vo2 vbn
XM5 m6 vo1 s5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6a m6 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6b vo2 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
XRs5 s5 vss vss sky130_fd_pr__res_high_po w=0.35 l=53.8
XM7 vo2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mirror_stage

.subckt output_stage vdd vss vo1 vo2 vout
XMp vout vo2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XMn vout vo1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.58 ps=40.58
.ends output_stage

.subckt kindly_load_core vdd vss vref vout vsense fold_out fold_out_comp fold_mirror fold_mirror_comp
XMnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ bias, off the signal path
Xin vdd vss vref vsense vbn vbn_cas vbp vbp_cas fold_out fold_mirror vo1 input_stage
Xmir vdd vss vo1 vo2 vbn mirror_stage
Xout vdd vss vo1 vo2 vout output_stage
XCm fold_out_comp vout sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends kindly_load_core
