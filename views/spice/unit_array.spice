* unit_array: 255 units and 4 references of nfet_01v8_lvt W=2.5 L=7 in a 17 x 17 core, hierarchical sequence
.subckt unit_array u1 u2 u3 u4 u5 u6 u7 b16 b8 b4 b2 b1 ref1 ref2 ref3 ref4 g vss
xdummy1 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy2 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy3 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy4 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy5 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy6 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy7 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy8 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy9 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy10 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy11 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy12 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy13 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy14 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy15 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy16 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy17 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy18 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy19 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy20 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_1 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_2 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_1 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_2 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_1 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_2 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb2_1 b2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb4_1 b4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy21 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_1 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_2 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_3 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_4 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_3 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_4 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_5 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_6 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy22 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy23 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_7 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_8 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_3 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_4 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_3 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_4 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_1 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_2 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy24 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_5 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_6 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_7 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_8 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_9 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_10 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_11 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_12 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy25 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy26 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_13 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_14 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_5 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_6 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_5 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_6 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_1 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_2 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy27 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_1 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_2 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_3 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_4 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_7 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_8 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_9 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_10 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy28 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy29 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_15 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_16 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_11 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_12 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_7 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_8 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_3 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_4 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy30 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_5 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_6 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_7 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_8 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_13 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_14 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_15 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_16 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy31 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy32 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_9 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_10 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_9 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_10 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_1 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_2 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_1 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_2 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy33 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_3 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_4 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_5 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_6 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_9 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_10 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_11 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_12 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy34 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy35 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_11 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_12 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_11 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_12 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_7 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_8 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_3 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_4 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy36 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_9 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_10 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_11 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_12 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_13 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_14 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_15 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_16 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy37 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy38 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_13 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_14 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_13 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_14 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_13 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_14 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_5 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_6 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy39 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_7 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_8 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_9 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_10 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_5 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_6 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_3 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy40 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy41 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy42 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_15 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_16 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_15 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_16 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_15 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_16 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_11 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_12 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xref4_1 ref4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_13 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_14 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_15 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_16 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_7 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_8 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_4 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb4_2 b4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy43 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy44 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy45 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy46 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy47 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy48 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy49 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy50 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy51 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xref3_1 ref3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb1_1 b1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xref1_1 ref1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy52 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy53 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy54 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy55 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy56 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy57 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy58 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy59 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy60 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb4_3 b4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_5 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_9 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_10 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_17 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_18 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_19 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_20 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xref2_1 ref2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_21 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_22 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_17 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_18 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_17 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_18 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_17 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_18 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy61 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy62 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy63 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_6 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_11 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_12 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_23 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_24 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_25 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_26 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy64 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_27 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_28 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_19 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_20 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_19 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_20 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_19 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_20 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy65 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy66 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_17 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_18 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_19 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_20 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_21 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_22 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_23 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_24 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy67 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_29 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_30 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_25 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_26 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_21 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_22 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_21 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_22 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy68 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy69 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_21 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_22 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_23 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_24 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_27 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_28 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_29 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_30 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy70 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_31 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu4_32 u4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_31 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu6_32 u6 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_23 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_24 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_23 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_24 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy71 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy72 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_17 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_18 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_19 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_20 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_25 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_26 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_27 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_28 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy73 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_13 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_14 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_25 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_26 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_21 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_22 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_17 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_18 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy74 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy75 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_23 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_24 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_25 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_26 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_29 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_30 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_31 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu2_32 u2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy76 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_15 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb16_16 b16 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_27 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_28 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_27 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_28 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_19 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_20 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy77 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy78 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_21 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_22 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_23 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_24 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_25 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_26 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_27 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_28 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy79 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_7 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb8_8 b8 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_29 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_30 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_29 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_30 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_25 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_26 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy80 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy81 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_27 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_28 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_29 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_30 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_29 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_30 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_31 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu7_32 u7 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy82 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb4_4 b4 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xb2_2 b2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_31 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu1_32 u1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_31 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu3_32 u3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_31 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xu5_32 u5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy83 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy84 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy85 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy86 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy87 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy88 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy89 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy90 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy91 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy92 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy93 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy94 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy95 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy96 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy97 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy98 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy99 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy100 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy101 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xdummy102 vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
.ends unit_array
