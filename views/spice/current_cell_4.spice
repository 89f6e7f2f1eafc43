* current_cell_4: 4 unit source of cascode_mirror_4 steered by switch_pair_4
.subckt current_cell_4 outp outn gp gn iref vdda vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr1 dr1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr2 dr2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1 du iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2 du iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3 du iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4 du iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr3 dr3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr4 dr4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xubias pbias iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xcr1 iref vcas dr1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr2 iref vcas dr2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcu1 cs vcas du vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcu2 cs vcas du vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcu3 cs vcas du vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcu4 cs vcas du vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr3 iref vcas dr3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr4 iref vcas dr4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xn1 vcas vcas s1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn2 s1 vcas s2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn3 s2 vcas s3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn4 s3 vcas s4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn5 s4 vcas vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xp2 vcas pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xsw_dummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xsw_sp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xsw_sn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xsw_dummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
.ends current_cell_4
