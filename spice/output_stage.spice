.subckt output_stage vdd vss vo1 vo2 vout

XMp vout vo2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9   $ 3.9 mA at slow_cold with vo2 near vss; narrower keeps gm3 from tripling when sourcing
XMn vout vo1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=34.58 ps=40.58   $ short L keeps vo1 light, 2 mA with vo1 at 1.1 V

.ends output_stage
