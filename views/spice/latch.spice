* latch: dynamic D latch, inverters 0.42/1.16, clock inverter 0.42/1.16, transmission gates 0.42/0.84 L=0.3, outputs 2/0.84
.subckt latch d clk q qb vdd vss
xidn db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xicn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xt1n s1 clk d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xt2n s2 clk db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xo1n qb s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xo2n q s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xidp db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xicp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xt1p s1 clkb d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
xt2p s2 clkb db vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
xo1p qb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xo2p q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends latch
