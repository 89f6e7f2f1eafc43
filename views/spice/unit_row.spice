* unit_row: 4 x nfet_01v8_lvt W=2.5 L=7, 1 dummies per side
.subckt unit_row d1 d2 d3 d4 g vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3 d3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4 d4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
.ends unit_row
