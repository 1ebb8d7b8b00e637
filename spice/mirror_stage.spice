.subckt mirror_stage vdd vss vo1 vo2 vbn

* CURRENT MIRROR GAIN PATH
XM5 m6 vo1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ Mn / 10 at the same L, so I5 tracks Mn
XM6a m6 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6b vo2 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58   $ k = 2

* VO2 LOAD
* Mc is a soft clamp: near the operating point its 1/gm load holds stage 2 near unity gain,
* and when M6b turns off it turns off too, so M7 can pull vo2 to vss for the full Mp current.
XM7 vo2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 Iu, vo2 slews at about 5 V/us
XMc vo2 vclamp vss vo2 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ own well, no body effect against Mr2

* CLAMP GATE REPLICA
* Vsg(Mp) + Vsg(Mc) = Vsg(Mr1) + Vsg(Mr2) sets the product of the Mp and Mc currents.
XMr1 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ Mp / 9
XMr2 vclamp vclamp rep rep sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Mc / 3
XMr3 vclamp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 Iu

.ends mirror_stage
