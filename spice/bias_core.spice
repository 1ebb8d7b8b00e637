.subckt bias_core vdd vss vbcore en_bias en_bias_b

* PMOS MIRROR
* A pfet_01v8 w=4 l=4 with its source at vdd and its gate on vbcore sources Iu (1.25 uA).
XMp1 vn vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the Iu unit, l=4 for output resistance
XMp2 vbcore vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1 with XMp1

* NMOS PAIR
XMn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ vbn unit, so the bias sinks get the core's gm
XMn2a vbcore vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ K = 4 units
XMn2b vbcore vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2c vbcore vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2d vbcore vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR vr vss vss sky130_fd_pr__res_high_po w=0.35 l=55.6   $ 57 kOhm sets Iu at typical

* START-UP
* The pull-up is gated by vn and turns itself off once the core runs.
XMs1 su vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long and narrow, under 0.2 uA running
XMs2 su vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pulls su low well before vn is up
XMs3 sx su vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drains the PMOS diode into vn while su is high

* POWER-DOWN
* vbcore is held at vdd from outside. vn goes to vss as well, so the start-up branch kicks the core
* from the same state after any length of power-down, and XMs4 opens that branch meanwhile.
XMs4 vbcore en_bias sx vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ in series with XMs3, which su holds on in power-down
XMoff_vn vn en_bias_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ only leakage and coupling to hold

.ends bias_core
