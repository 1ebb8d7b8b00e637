.subckt cascode_bias vdd vss vbcore vbn vbn_cas vbp vbp_cas

* CORE MIRRORS
XMpn vbn vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ core unit, Iu
XMpc vbn_cas vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ core unit, Iu

* VBN
XMnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the sink unit itself

* VBN_CAS
* The drop across XRnc tracks the core's overdrive and holds the M4 bottom device near Vdsat + 0.1 V over corners.
XMnc vbn_cas vbn_cas nc vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98   $ M4 cascode density, Vgs within 15 mV of w=8 l=1 at 8 Iu
XRnc nc vss vss sky130_fd_pr__res_high_po w=0.35 l=229.5   $ 230 kOhm, bottom Vds

* VBP
XMsp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sink unit, Iu
XMpk vbp vbp_cas pk vdd sky130_fd_pr__pfet_01v8_lvt w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18   $ M3 density, holds XMpb at M2's Vsd
XMpb pk vbp pb vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ M2 density in M2's width bin, w=4 l=4 would leave M2 7% low
XRpb vdd pb vss sky130_fd_pr__res_high_po w=0.35 l=144.9   $ 145 kOhm, 12 times M2's resistor for the same drop

* VBP_CAS
XMsc vbp_cas vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sink unit, Iu
XMpcs vbp_cas vbp_cas pc vdd sky130_fd_pr__pfet_01v8_lvt w=6.3 l=0.5 ad=1.83 as=1.83 pd=13.18 ps=13.18   $ M3 density, w=60 at 9.5 Iu
XRpc vdd pc vss sky130_fd_pr__res_high_po w=0.35 l=385   $ 385 kOhm, M2's resistor drop plus Vdsat + 0.1 V

.ends cascode_bias
