* dac8: 8-bit segmented current-steering DAC, 7 unary sources of 32 LSB and binary sources of 16, 8, 4, 2 and 1 LSB, hierarchical sequence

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

* switch_pair_32: switch pair nfet_01v8_lvt W=13.44 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair_32 outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15
.ends switch_pair_32

* switch_pair_16: switch pair nfet_01v8_lvt W=6.72 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair_16 outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15
.ends switch_pair_16

* switch_pair_8: switch pair nfet_01v8_lvt W=3.36 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair_8 outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
.ends switch_pair_8

* switch_pair_4: switch pair nfet_01v8_lvt W=1.68 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair_4 outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
.ends switch_pair_4

* switch_pair_2: switch pair nfet_01v8_lvt W=0.84 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair_2 outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends switch_pair_2

* switch_pair: switch pair nfet_01v8_lvt W=0.42 L=0.15, 1 dummies per side, 0 pads on each gate
.subckt switch_pair outp outn gp gn cs vss
xdummy_l1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsp outp gp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xsn outn gn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xdummy_r1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends switch_pair

* switch_driver_32: latch driving two srd_32 for a 32 LSB switch
.subckt switch_driver_32 d clk gp gn vdd vss
xp_ms gp qb p_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp_mb p_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xp_m3_1 vdd vdd p_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_2 p_h1 vdd p_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_3 p_h2 vdd gp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m2 gp qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xp_m5 vss q gp vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
xn_ms gn q n_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn_mb n_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xn_m3_1 vdd vdd n_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_2 n_h1 vdd n_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_3 n_h2 vdd gn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m2 gn q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xn_m5 vss qb gn vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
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
.ends switch_driver_32

* switch_driver_16: latch driving two srd_16 for a 16 LSB switch
.subckt switch_driver_16 d clk gp gn vdd vss
xp_ms gp qb p_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp_mb p_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xp_m3_1 vdd vdd p_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_2 p_h1 vdd p_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_3 p_h2 vdd gp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m2 gp qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18
xp_m5 vss q gp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
xn_ms gn q n_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn_mb n_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xn_m3_1 vdd vdd n_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_2 n_h1 vdd n_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_3 n_h2 vdd gn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m2 gn q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18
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
.ends switch_driver_16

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

* switch_driver_4: latch driving two srd_4 for a 4 LSB switch
.subckt switch_driver_4 d clk gp gn vdd vss
xp_ms gp qb p_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp_mb p_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xp_m3_1 vdd vdd p_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_2 p_h1 vdd p_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_3 p_h2 vdd gp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m2 gp qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
xp_m5 vss q gp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
xn_ms gn q n_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn_mb n_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xn_m3_1 vdd vdd n_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_2 n_h1 vdd n_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_3 n_h2 vdd gn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m2 gn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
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
.ends switch_driver_4

* switch_driver_2: latch driving two srd_2 for a 2 LSB switch
.subckt switch_driver_2 d clk gp gn vdd vss
xp_ms gp qb p_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp_mb p_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xp_m3_1 vdd vdd p_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_2 p_h1 vdd p_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_3 p_h2 vdd gp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m2 gp qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.24
xp_m5 vss q gp vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
xn_ms gn q n_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn_mb n_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xn_m3_1 vdd vdd n_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_2 n_h1 vdd n_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_3 n_h2 vdd gn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m2 gn q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.24
xn_m5 vss qb gn vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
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
.ends switch_driver_2

* switch_driver_1: latch driving two srd_1 for a 1 LSB switch
.subckt switch_driver_1 d clk gp gn vdd vss
xp_ms gp qb p_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp_mb p_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xp_m3_1 vdd vdd p_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_2 p_h1 vdd p_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m3_3 p_h2 vdd gp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xp_m2 gp qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.21
xp_m5 vss q gp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
xn_ms gn q n_x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn_mb n_x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xn_m3_1 vdd vdd n_h1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_2 n_h1 vdd n_h2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m3_3 n_h2 vdd gn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
xn_m2 gn q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.21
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
.ends switch_driver_1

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

* binary_buffer: 10 gates sized to the reference inverter 0.42/1.16
.subckt binary_buffer d0 d1 d2 d3 d4 q0 q1 q2 q3 q4 vdd vss
xi0_n0 x0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn0_n0 q0 x0 n0_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn0_n1 n0_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi1_n0 x1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1_n0 q1 x1 n1_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn1_n1 n1_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi2_n0 x2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2_n0 q2 x2 n2_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn2_n1 n2_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi3_n0 x3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3_n0 q3 x3 n3_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn3_n1 n3_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi4_n0 x4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4_n0 q4 x4 n4_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn4_n1 n4_s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi0_p0 x0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn0_p0 q0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn0_p1 q0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi1_p0 x1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn1_p0 q1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn1_p1 q1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi2_p0 x2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn2_p0 q2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn2_p1 q2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi3_p0 x3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn3_p0 q3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn3_p1 q3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xi4_p0 x4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn4_p0 q4 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xn4_p1 q4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ends binary_buffer

* clock_buffer: 2 gates sized to the reference inverter 0.42/1.16
.subckt clock_buffer clk clko vdd vss
xfirst_n0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsecond_n0 clko clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfirst_p0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
xsecond_p0 clko clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
.ends clock_buffer

.subckt dac8 d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vddd vss
* Unit array
xarray u1 u2 u3 u4 u5 u6 u7 b16 b8 b4 b2 b1 ref1 ref2 ref3 ref4 iref vss unit_array

* Reference cascodes and cascode bias
xcr1 iref vcas ref1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr2 iref vcas ref2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr3 iref vcas ref3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xcr4 iref vcas ref4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
xubias pbias iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7
xp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xp2 vcas pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xn1 vcas vcas s1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn2 s1 vcas s2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn3 s2 vcas s3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn4 s3 vcas s4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
xn5 s4 vcas vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9

* Source u1, 32 LSB
xc_u1 cs_u1 vcas u1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=32
xswitch_u1 outp outn gp_u1 gn_u1 cs_u1 vss switch_pair_32
xdriver_u1 t1 clkbuf gp_u1 gn_u1 vddd vss switch_driver_32

* Source u2, 32 LSB
xc_u2 cs_u2 vcas u2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=32
xswitch_u2 outp outn gp_u2 gn_u2 cs_u2 vss switch_pair_32
xdriver_u2 t2 clkbuf gp_u2 gn_u2 vddd vss switch_driver_32

* Source u3, 32 LSB
xc_u3 cs_u3 vcas u3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=32
xswitch_u3 outp outn gp_u3 gn_u3 cs_u3 vss switch_pair_32
xdriver_u3 t3 clkbuf gp_u3 gn_u3 vddd vss switch_driver_32

* Source u4, 32 LSB
xc_u4 cs_u4 vcas u4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=32
xswitch_u4 outp outn gp_u4 gn_u4 cs_u4 vss switch_pair_32
xdriver_u4 t4 clkbuf gp_u4 gn_u4 vddd vss switch_driver_32

* Source u5, 32 LSB
xc_u5 cs_u5 vcas u5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=32
xswitch_u5 outp outn gp_u5 gn_u5 cs_u5 vss switch_pair_32
xdriver_u5 t5 clkbuf gp_u5 gn_u5 vddd vss switch_driver_32

* Source u6, 32 LSB
xc_u6 cs_u6 vcas u6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=32
xswitch_u6 outp outn gp_u6 gn_u6 cs_u6 vss switch_pair_32
xdriver_u6 t6 clkbuf gp_u6 gn_u6 vddd vss switch_driver_32

* Source u7, 32 LSB
xc_u7 cs_u7 vcas u7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=32
xswitch_u7 outp outn gp_u7 gn_u7 cs_u7 vss switch_pair_32
xdriver_u7 t7 clkbuf gp_u7 gn_u7 vddd vss switch_driver_32

* Source b16, 16 LSB
xc_b16 cs_b16 vcas b16 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=16
xswitch_b16 outp outn gp_b16 gn_b16 cs_b16 vss switch_pair_16
xdriver_b16 q4 clkbuf gp_b16 gn_b16 vddd vss switch_driver_16

* Source b8, 8 LSB
xc_b8 cs_b8 vcas b8 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=8
xswitch_b8 outp outn gp_b8 gn_b8 cs_b8 vss switch_pair_8
xdriver_b8 q3 clkbuf gp_b8 gn_b8 vddd vss switch_driver_8

* Source b4, 4 LSB
xc_b4 cs_b4 vcas b4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=4
xswitch_b4 outp outn gp_b4 gn_b4 cs_b4 vss switch_pair_4
xdriver_b4 q2 clkbuf gp_b4 gn_b4 vddd vss switch_driver_4

* Source b2, 2 LSB
xc_b2 cs_b2 vcas b2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=2
xswitch_b2 outp outn gp_b2 gn_b2 cs_b2 vss switch_pair_2
xdriver_b2 q1 clkbuf gp_b2 gn_b2 vddd vss switch_driver_2

* Source b1, 1 LSB
xc_b1 cs_b1 vcas b1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=1
xswitch_b1 outp outn gp_b1 gn_b1 cs_b1 vss switch_pair
xdriver_b1 q0 clkbuf gp_b1 gn_b1 vddd vss switch_driver_1

* Decoder, binary buffer and clock buffer
xdecoder d7 d6 d5 t1 t2 t3 t4 t5 t6 t7 vddd vss decoder
xbinary d0 d1 d2 d3 d4 q0 q1 q2 q3 q4 vddd vss binary_buffer
xclock clk clkbuf vddd vss clock_buffer
.ends dac8
