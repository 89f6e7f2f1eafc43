* decoder: 14 gates sized to the reference inverter 0.42/1.16
.subckt decoder a b c t1 t2 t3 t4 t5 t6 t7 vdd vss
xia_n0 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xib_n0 bn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xic_n0 cn c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg1_n0 t1 an g1_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xg1_n1 g1_s1 bn g1_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xg1_n2 g1_s2 cn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xg2_n0 t2 an g2_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xg2_n1 g2_s1 bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnbc_n0 bcn b nbc_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnbc_n1 nbc_s1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xg3_n0 t3 an g3_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xg3_n1 g3_s1 bcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xg4_n0 t4 an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnab_n0 abn a nab_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnab_n1 nab_s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnac_n0 acn a nac_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnac_n1 nac_s1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xg5_n0 t5 abn g5_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xg5_n1 g5_s1 acn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xg6_n0 t6 abn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnabc_n0 abcn a nabc_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnabc_n1 nabc_s1 b nabc_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnabc_n2 nabc_s2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xg7_n0 t7 abcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xia_p0 an a vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xib_p0 bn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xic_p0 cn c vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg1_p0 t1 an vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg1_p1 t1 bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg1_p2 t1 cn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg2_p0 t2 an vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg2_p1 t2 bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnbc_p0 bcn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnbc_p1 bcn c vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg3_p0 t3 an vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg3_p1 t3 bcn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg4_p0 t4 an vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnab_p0 abn a vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnab_p1 abn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnac_p0 acn a vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnac_p1 acn c vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg5_p0 t5 abn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg5_p1 t5 acn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg6_p0 t6 abn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnabc_p0 abcn a vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnabc_p1 abcn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xnabc_p2 abcn c vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xg7_p0 t7 abcn vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ends decoder
