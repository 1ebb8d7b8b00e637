.subckt input_stage vdd vss vinp vinn vbn vbn_cas vbp vbp_cas fold_out fold_mirror vo1

* TAIL
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 5 Iu, Vdsat under 0.12 V at slow_cold

* INPUT PAIR
XM1a fold_mirror vinn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 160 um2 for 0.6 mV pair sigma
XM1b fold_out vinp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FOLDING CURRENT SOURCES
XR2a vdd s2a vss sky130_fd_pr__res_high_po w=2.85 l=166   $ 19 kOhm, 0.25 V drop cuts M2's share of offset and noise
XR2b vdd s2b vss sky130_fd_pr__res_high_po w=2.85 l=166
XM2a fold_mirror vbp s2a vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ 12 Iu, plain pfet since its gate is free
XM2b fold_out vbp s2b vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* PMOS CASCODES
XM3a md vbp_cas fold_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ weak inversion, gmC near 2.5 gm1 at 9.5 uA
XM3b vo1 vbp_cas fold_out vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* NMOS CASCODE MIRROR
XM4ca md vbn_cas m4a vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4cb vo1 vbn_cas m4b vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4a m4a md vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 200 um2 against flicker noise and offset, Vdsat 0.18 V
XM4b m4b md vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends input_stage
