.subckt compensation vss vout fold_out vo2 fold_mirror vo1

* MILLER AND Q CAPACITORS
XCm fold_out vout sky130_fd_pr__cap_mim_m3_1 w=128 l=128   $ 32.8 pF, gm1 / Cc_miller sets the light-load crossing near 0.5 MHz and keeps it there with the nine-unit tail; bottom plate on vout
XCq vo2 nq sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ 1.5 pF, with the M4 mirror near 7 MHz it damps the light-load pair; its Miller load on vo1 narrows the heavy-load window
XRq nq fold_mirror vss sky130_fd_pr__res_high_po w=0.35 l=3.6   $ 4.5 kOhm with its heads, a zero that keeps the Cc_q loop's gain margin when Mq carries a sourced load

* HEAVY-LOAD DAMPING
XRd vo1 nd vss sky130_fd_pr__res_high_po w=0.35 l=258   $ 240 kOhm, vo1 resistive above 1 / (RD CD); lower than before because G at idle grew to gmf + gm3
XCd nd vss sky130_fd_pr__cap_mim_m3_1 w=161 l=161   $ 52 pF, keeps the RD-CD doublet near 13 kHz

* OUTPUT CAPACITOR
XCo vout vss sky130_fd_pr__cap_mim_m3_1 w=173 l=173   $ 60 pF, so the Cc_miller inner loop with 1 mA sourced crosses below the fold pole at any load

* LIGHT-LOAD DAMPING
XRl vo1 nl vss sky130_fd_pr__res_high_po w=0.35 l=13.33   $ 14 kOhm, damps vo1 at 30 to 60 MHz, above what Cc_q reaches through M4
XCl nl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, small against vo1 at the 10 nF crossing

.ends compensation
