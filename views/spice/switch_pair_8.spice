* switch_pair_8: switch pair nfet_01v8_lvt W=3.36 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair_8 outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
.ends switch_pair_8
