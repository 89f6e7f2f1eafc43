* switch_driver_8: latch driving two srd_8 for a 8 LSB switch
.subckt switch_driver_8 d clk gp gn vdd vss
xp_ms gp qb p_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp_mb p_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xp_m3_1 vdd vdd p_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_2 p_h1 vdd p_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_3 p_h2 vdd gp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m2 gp qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.27
xp_m5 vss q gp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
xn_ms gn q n_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn_mb n_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xn_m3_1 vdd vdd n_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_2 n_h1 vdd n_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_3 n_h2 vdd gn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m2 gn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.27
xn_m5 vss qb gn vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
xl_ibn dd db vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xl_t1n s1 clk dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xl_o1n qb s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xl_c2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47
xl_c1n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47
xl_o2n q s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xl_t2n s2 clk db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xl_idn db d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xl_icn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xl_ibp dd db vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.15
xl_t1p s1 clkb dd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.3
xl_o1p qb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.32 l=0.15
xl_c2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.47
xl_k2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xl_k1p s1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xl_c1p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.47
xl_o2p q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.32 l=0.15
xl_t2p s2 clkb db vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.3
xl_idp db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.15
xl_icp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ends switch_driver_8
