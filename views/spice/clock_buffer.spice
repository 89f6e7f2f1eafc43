* clock_buffer: 2 gates sized to the reference inverter 0.42/1.16
.subckt clock_buffer clk clko vdd vss
xfirst_n0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsecond_n0 clko clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfirst_p0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xsecond_p0 clko clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ends clock_buffer
