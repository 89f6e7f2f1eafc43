* latch: dynamic D latch, inverters 0.64/1.74, clock inverter 0.42/1.16, transmission gates 0.42/0.96 L=0.3, keepers 1/0.15, outputs 0.84/2.32, output pair 0.42/1.3 L=0.47
.subckt latch d clk q qb vdd vss
xibn dd db vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xt1n s1 clk dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xo1n qb s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xc2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47
xc1n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47
xo2n q s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xt2n s2 clk db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xidn db d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xicn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xibp dd db vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.15
xt1p s1 clkb dd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.3
xo1p qb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.32 l=0.15
xc2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.47
xk2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xk1p s1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xc1p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.47
xo2p q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.32 l=0.15
xt2p s2 clkb db vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.3
xidp db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.15
xicp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ends latch
