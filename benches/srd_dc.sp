srd_dc: swing-reduced driver of every weight with its switch pair
* Written by benches/make_srd_dc.py; change that script and run it again rather than editing here.
* Each weight has one driver held low and one held high, each on its own supply ammeter.
* The low driver holds the gate of the off switch, whose partner sits at the rail.
* A second pair of each weight sweeps its off gate to find the 0.1 % turn-off point.
* Each pair has an ideal tail of its weight times 2.5 uA.

* Solve with KLU, which runs the extracted cells several times faster
.option klu

vsup vdd 0 {vdd}
vin in 0 {vdd}
vinb inb 0 0
vsweep g 0 0

* 1 LSB driver, switch pair and sweep pair
vlow1 vdd low1_vdd 0
vhigh1 vdd high1_vdd 0
xlow1 in inb low1 low1_vdd 0 srd_1
xhigh1 inb in high1 high1_vdd 0 srd_1
xpair1 off1 on1 low1 vdd cs1 0 switch_pair
it1 cs1 0 2.5u
voff1 off1 0 {vdd-0.16}
von1 on1 0 {vdd-0.16}
xsweep1 soff1 son1 g vdd scs1 0 switch_pair
is1 scs1 0 2.5u
vsoff1 soff1 0 {vdd-0.16}
vson1 son1 0 {vdd-0.16}

* 2 LSB driver, switch pair and sweep pair
vlow2 vdd low2_vdd 0
vhigh2 vdd high2_vdd 0
xlow2 in inb low2 low2_vdd 0 srd_2
xhigh2 inb in high2 high2_vdd 0 srd_2
xpair2 off2 on2 low2 vdd cs2 0 switch_pair_2
it2 cs2 0 5u
voff2 off2 0 {vdd-0.16}
von2 on2 0 {vdd-0.16}
xsweep2 soff2 son2 g vdd scs2 0 switch_pair_2
is2 scs2 0 5u
vsoff2 soff2 0 {vdd-0.16}
vson2 son2 0 {vdd-0.16}

* 4 LSB driver, switch pair and sweep pair
vlow4 vdd low4_vdd 0
vhigh4 vdd high4_vdd 0
xlow4 in inb low4 low4_vdd 0 srd_4
xhigh4 inb in high4 high4_vdd 0 srd_4
xpair4 off4 on4 low4 vdd cs4 0 switch_pair_4
it4 cs4 0 10u
voff4 off4 0 {vdd-0.16}
von4 on4 0 {vdd-0.16}
xsweep4 soff4 son4 g vdd scs4 0 switch_pair_4
is4 scs4 0 10u
vsoff4 soff4 0 {vdd-0.16}
vson4 son4 0 {vdd-0.16}

* 8 LSB driver, switch pair and sweep pair
vlow8 vdd low8_vdd 0
vhigh8 vdd high8_vdd 0
xlow8 in inb low8 low8_vdd 0 srd_8
xhigh8 inb in high8 high8_vdd 0 srd_8
xpair8 off8 on8 low8 vdd cs8 0 switch_pair_8
it8 cs8 0 20u
voff8 off8 0 {vdd-0.16}
von8 on8 0 {vdd-0.16}
xsweep8 soff8 son8 g vdd scs8 0 switch_pair_8
is8 scs8 0 20u
vsoff8 soff8 0 {vdd-0.16}
vson8 son8 0 {vdd-0.16}

* 16 LSB driver, switch pair and sweep pair
vlow16 vdd low16_vdd 0
vhigh16 vdd high16_vdd 0
xlow16 in inb low16 low16_vdd 0 srd_16
xhigh16 inb in high16 high16_vdd 0 srd_16
xpair16 off16 on16 low16 vdd cs16 0 switch_pair_16
it16 cs16 0 40u
voff16 off16 0 {vdd-0.16}
von16 on16 0 {vdd-0.16}
xsweep16 soff16 son16 g vdd scs16 0 switch_pair_16
is16 scs16 0 40u
vsoff16 soff16 0 {vdd-0.16}
vson16 son16 0 {vdd-0.16}

* 32 LSB driver, switch pair and sweep pair
vlow32 vdd low32_vdd 0
vhigh32 vdd high32_vdd 0
xlow32 in inb low32 low32_vdd 0 srd_32
xhigh32 inb in high32 high32_vdd 0 srd_32
xpair32 off32 on32 low32 vdd cs32 0 switch_pair_32
it32 cs32 0 80u
voff32 off32 0 {vdd-0.16}
von32 on32 0 {vdd-0.16}
xsweep32 soff32 son32 g vdd scs32 0 switch_pair_32
is32 scs32 0 80u
vsoff32 soff32 0 {vdd-0.16}
vson32 son32 0 {vdd-0.16}

.control
set num_threads=1
op
write srd_dc_op.raw v(low1) v(high1) i(vlow1) i(vhigh1) i(voff1) v(low2) v(high2) i(vlow2) i(vhigh2) i(voff2) v(low4) v(high4) i(vlow4) i(vhigh4) i(voff4) v(low8) v(high8) i(vlow8) i(vhigh8) i(voff8) v(low16) v(high16) i(vlow16) i(vhigh16) i(voff16) v(low32) v(high32) i(vlow32) i(vhigh32) i(voff32)
let top = v(vdd)
dc vsweep 0.4 $&top 0.005
write srd_dc_sweep.raw v(g) i(vsoff1) i(vson1) i(vsoff2) i(vson2) i(vsoff4) i(vson4) i(vsoff8) i(vson8) i(vsoff16) i(vson16) i(vsoff32) i(vson32)
.endc
.end
