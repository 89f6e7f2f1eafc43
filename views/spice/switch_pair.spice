* switch_pair: switch pair nfet_01v8_lvt W=0.42 L=0.15, 1 dummies per side, 31 pads on each gate
.subckt switch_pair outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p1 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p2 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p3 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p4 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p5 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p6 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p7 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p8 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p9 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p10 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p11 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p12 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p13 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p14 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p15 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p16 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p17 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p18 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p19 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p20 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p21 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p22 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p23 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p24 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p25 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p26 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p27 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p28 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p29 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p30 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_p31 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n1 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n2 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n3 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n4 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n5 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n6 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n7 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n8 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n9 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n10 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n11 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n12 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n13 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n14 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n15 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n16 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n17 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n18 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n19 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n20 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n21 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n22 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n23 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n24 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n25 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n26 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n27 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n28 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n29 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n30 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpad_n31 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends switch_pair
