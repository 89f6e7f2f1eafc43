* switch_pair_4: switch pair nfet_01v8_lvt W=1.68 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair_4 outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
.ends switch_pair_4
