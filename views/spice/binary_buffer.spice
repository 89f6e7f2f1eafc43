* binary_buffer: 10 gates sized to the reference inverter 0.42/1.16
.subckt binary_buffer d0 d1 d2 d3 d4 q0 q1 q2 q3 q4 vdd vss
xi0_n0 x0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn0_n0 q0 x0 n0_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn0_n1 n0_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi1_n0 x1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1_n0 q1 x1 n1_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn1_n1 n1_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi2_n0 x2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2_n0 q2 x2 n2_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn2_n1 n2_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi3_n0 x3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3_n0 q3 x3 n3_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn3_n1 n3_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi4_n0 x4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4_n0 q4 x4 n4_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn4_n1 n4_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi0_p0 x0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn0_p0 q0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn0_p1 q0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi1_p0 x1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn1_p0 q1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn1_p1 q1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi2_p0 x2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn2_p0 q2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn2_p1 q2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi3_p0 x3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn3_p0 q3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn3_p1 q3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi4_p0 x4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn4_p0 q4 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn4_p1 q4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ends binary_buffer
