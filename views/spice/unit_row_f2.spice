* unit_row_f2: 4 x nfet_01v8_lvt W=1.25 L=7, 1 dummies per side
.subckt unit_row_f2 d1 d2 d3 d4 g vss
xdummy_l1_f1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xdummy_l1_f2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu1_f1 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu1_f2 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu2_f1 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu2_f2 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu3_f1 d3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu3_f2 d3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu4_f1 d4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xu4_f2 d4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xdummy_r1_f1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
xdummy_r1_f2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=7
.ends unit_row_f2
