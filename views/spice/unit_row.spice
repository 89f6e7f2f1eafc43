* unit_row: 4 x nfet_01v8_lvt W=1.5 L=6, 1 dummies per side
.subckt unit_row d1 d2 d3 d4 g vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6
xu1 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6
xu2 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6
xu3 d3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6
xu4 d4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6
.ends unit_row
