.subckt mirror_stage vdd vss vo1 vo2 vbn en_out

* CURRENT MIRROR GAIN PATH
XM5 m6 vo1 s5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, so its lower Vgs makes up the drop across Rs5 and vo1 stays at Mn's Vgs
XM6a m6 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6b vo2 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58   $ k = 2

* M5 DEGENERATION
* Rs5 cuts the stage-2 gain below about 1 MHz, so Cc_q puts little Miller capacitance on vo1
* at the 1 to 10 nF crossings. Cs5 restores the gain above a few MHz, where Cc_q damps.
XRs5 s5 vss vss sky130_fd_pr__res_high_po w=0.35 l=53.8   $ 50 kOhm, gm5 cut about 3 times at low frequency
XCs5 s5 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, bypasses Rs5 above about 3 MHz

* VO2 LOAD
* Mc is a soft clamp: near the operating point its 1/gm load sets the stage-2 gain (about 2.5
* above a few MHz), and when M6b turns off it turns off too, so M7 can pull vo2 to vss for the
* full Mp current.
XM7 vo2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 Iu, vo2 slews at about 0.4 V/us against Cc_q
XMc vo2 vclamp vss vo2 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ own well, no body effect against Mr2

* CLAMP GATE REPLICA
* Vsg(Mp) + Vsg(Mc) = Vsg(Mr1) + Vsg(Mr2) sets the product of the Mp and Mc currents.
XMr1 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18   $ Mp / 9
XMr2 vclamp vclamp rep rep sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Mc / 3
XMr3 vclamp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 Iu

* POWER-DOWN
* With vo2 held at vdd, Mc would conduct from vo2 to vss unless its gate goes to vdd as well.
XMoff_vclamp vclamp en_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds vclamp against XMr3's 1.25 uA while the bias runs

.ends mirror_stage
