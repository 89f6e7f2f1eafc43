srd_dc: swing-reduced drivers with their switch pairs at 1 LSB and 32 LSB
* Each weight has one driver held low and one held high, each on its own supply ammeter.
* The low driver holds the gate of the off switch, whose partner sits at the rail.
* A second pair of each weight sweeps its off gate to find the 0.1 % turn-off point.
.param i1=2.5u i32=80u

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
it1 cs1 0 {i1}
voff1 off1 0 {vdd-0.16}
von1 on1 0 {vdd-0.16}
xsweep1 soff1 son1 g vdd scs1 0 switch_pair
is1 scs1 0 {i1}
vsoff1 soff1 0 {vdd-0.16}
vson1 son1 0 {vdd-0.16}

* 32 LSB driver, switch pair and sweep pair
vlow32 vdd low32_vdd 0
vhigh32 vdd high32_vdd 0
xlow32 in inb low32 low32_vdd 0 srd_32
xhigh32 inb in high32 high32_vdd 0 srd_32
xpair32 off32 on32 low32 vdd cs32 0 switch_pair_32
it32 cs32 0 {i32}
voff32 off32 0 {vdd-0.16}
von32 on32 0 {vdd-0.16}
xsweep32 soff32 son32 g vdd scs32 0 switch_pair_32
is32 scs32 0 {i32}
vsoff32 soff32 0 {vdd-0.16}
vson32 son32 0 {vdd-0.16}

.control
set num_threads=1
op
write srd_dc_op.raw v(low1) v(high1) i(vlow1) i(vhigh1) i(voff1) v(low32) v(high32) i(vlow32) i(vhigh32) i(voff32)
let top = v(vdd)
dc vsweep 0.4 $&top 0.002
write srd_dc_sweep.raw v(g) i(vsoff1) i(vson1) i(vsoff32) i(vson32)
.endc
.end
