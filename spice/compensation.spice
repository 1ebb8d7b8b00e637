.subckt compensation vss vout fold_out vo2 fold_mirror vo1

* MILLER AND Q CAPACITORS
XCm fold_out vout sky130_fd_pr__cap_mim_m3_1 w=70 l=70   $ 9.8 pF, gm1 / Cc sets the light-load crossing; bottom plate on vout
XCq vo2 fold_mirror sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 98 fF

* HEAVY-LOAD DAMPING
XRd vo1 nd vss sky130_fd_pr__res_high_po w=0.35 l=355   $ 330 kOhm, vo1 resistive above 1 / (RD CD)
XCd nd vss sky130_fd_pr__cap_mim_m3_1 w=120 l=120   $ 29 pF, doublet near 17 kHz

* LIGHT-LOAD DAMPING
XRl vo1 nl vss sky130_fd_pr__res_high_po w=0.35 l=8   $ 8.4 kOhm, damps the Cc_miller inner loop at 10 to 100 MHz
XCl nl vss sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7   $ 0.7 pF, small against vo1 at the 10 nF crossing

.ends compensation
