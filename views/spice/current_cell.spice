* current_cell: 1 unit source of cascode_mirror steered by switch_pair
.subckt current_cell outp outn gp gn iref vdda vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr1 dr1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr2 dr2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu du iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr3 dr3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xr4 dr4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xubias pbias iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xcr1 iref vcas dr1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr2 iref vcas dr2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcu cs vcas du vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr3 iref vcas dr3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr4 iref vcas dr4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xn1 vcas vcas s1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn2 s1 vcas s2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn3 s2 vcas s3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn4 s3 vcas s4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn5 s4 vcas vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xp2 vcas pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xsw_dummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_sp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p1 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p2 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p3 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p4 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p5 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p6 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p7 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p8 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p9 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p10 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p11 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p12 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p13 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p14 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p15 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p16 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p17 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p18 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p19 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p20 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p21 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p22 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p23 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p24 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p25 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p26 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p27 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p28 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p29 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p30 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_p31 cs gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n1 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n2 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n3 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n4 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n5 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n6 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n7 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n8 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n9 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n10 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n11 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n12 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n13 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n14 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n15 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n16 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n17 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n18 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n19 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n20 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n21 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n22 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n23 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n24 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n25 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n26 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n27 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n28 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n29 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n30 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_pad_n31 cs gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_sn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsw_dummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends current_cell
