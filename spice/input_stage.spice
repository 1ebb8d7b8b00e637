.subckt input_stage vdd vss vinp vinn vbn vbn_cas vbp vbp_cas fold_out fold_mirror vo1

* TAIL
XM0a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ nine sink units, 9 Iu: gm1 sets the size of the RD-CD tail after a 100 nF step; a wider device falls in another width bin
XM0b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0f tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0g tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0h tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0i tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
XM1a fold_mirror vinn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58   $ 320 um2 for 0.4 mV pair sigma, weak inversion for gm1
XM1b fold_out vinp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58

* FOLDING CURRENT SOURCES
XR2a vdd s2a vss sky130_fd_pr__res_high_po w=2.85 l=105   $ 12 kOhm, 0.18 V drop cuts M2's share of offset and noise
XR2b vdd s2b vss sky130_fd_pr__res_high_po w=2.85 l=105
XM2a fold_mirror vbp s2a vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58   $ 12 Iu, plain pfet since its gate is free
XM2b fold_out vbp s2b vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58

* PMOS CASCODES
XM3a md vbp_cas fold_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ weak inversion, gmC near 3 gm1 at 9.5 Iu
XM3b vo1 vbp_cas fold_out vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* NMOS CASCODE MIRROR
XM4ca md vbn_cas m4a vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4cb vo1 vbn_cas m4b vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4a m4a md vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58   $ lvt flicker noise is lower, so 200 um2 keeps the mirror pole near 7 MHz for Cc_q
XM4b m4b md vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58

.ends input_stage
