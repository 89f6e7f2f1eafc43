* srd_4: swing-reduced driver for a 4 LSB switch, pull-up 1.5/0.3, accelerator 0.42/0.25, 3 native holders
.subckt srd_4 in inb out vdd vss
xms out in x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmb x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xm3_1 vdd vdd h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xm3_2 h1 vdd h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xm3_3 h2 vdd out vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
xm5 vss inb out vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
.ends srd_4
