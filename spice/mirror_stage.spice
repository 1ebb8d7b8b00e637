.subckt mirror_stage vdd vss vbcore vbn vbn_cas vo1 vo2 vq_gate

* DRIVE PATH
XMq drive vo1 vq vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnd drive drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 vo2 drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd vo2 vo2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLASS-AB REPLICA
XMia ref_n vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnr ref_n ref_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58

* VQ FOLLOWER
XMqr fold ref_n vq vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMir1 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMir2 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcg vq_gate vbn_cas fold vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMi2 vq_gate vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs vq vq_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58

.ends mirror_stage
