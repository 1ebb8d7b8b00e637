.subckt mirror_stage vdd vss vbcore vbn vbn_cas vo1 vo2 vq_gate

* DRIVE PATH
* Mp copies Md 8:1 and M7 copies Mnd 4:1, so the Mp current is 32 times the Mq current, and vo2
* sits on a diode whose conductance follows the Mp current.
XMq drive vo1 vq vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22   $ wide, so 35 uA at 1 mA sourced still leaves vo1 above 0.4 V
XMnd drive drive vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, its low Vgs keeps Mq saturated at the hot corners
XM7 vo2 drive vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ four Mnd fingers
XMd vo2 vo2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ one Mp finger

* CLASS-AB REPLICA
* Vsg(Mq) + Vgs(Mn) = Vgs(Mnr) + Vsg(Mqr), so at idle Mn runs near 12 Iu and Mq near Iu / 2.
XMia ref_n vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ core unit, Iu
XMnr ref_n ref_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58   $ Mn / 12

* VQ FOLLOWER
* A folded flipped-voltage follower: Mqr carries Iu whatever Mq draws, and Ms supplies the rest.
* Sourcing raises gm(Ms) tenfold, so the loop is Miller-compensated rather than by a pole at vq_gate.
XMqr fold ref_n vq vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=9.86 pd=73.28 ps=77.86   $ 2 Mq
XMir1 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sink unit, Iu
XMir2 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sink unit, Iu
XMcg vq_gate vbn_cas fold vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98   $ holds fold near 0.25 V, so Mqr stays saturated
XMi2 vq_gate vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ core unit, Iu
XMs vq vq_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58   $ 40 uA at slow_cold with vq_gate at 0.6 V, and vq_gate below Mi2's limit at fast_hot
XCs vq_gate vq_z sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF Miller across Ms, so the vq pole rises with gm(Ms) while the buffer sources
XRz vq_z vq vss sky130_fd_pr__res_high_po w=0.35 l=35   $ 35 kOhm for the zero that damps the pair; more favours sinking, less keeps the pole of vq_z's wiring clear when sourcing
XCv vq vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44   $ 4 pF, holds Mq's source still at the light-load crossings when sourcing

.ends mirror_stage
