switch_mc: switch pair timing spread of the switched current cell
* Complementary gate ramps of 150 ps between the rail and 0.9 V cross at 1.075 ns
.param iref_a=10u voff=0.9 tedge=150p

* Solve with KLU, which runs the extracted cells several times faster
.option klu

xdut outp outn gp gn iref vdda 0 current_cell
vsup vdda 0 {vdd}
iref vdda refin {iref_a}
vref refin iref 0
voutp outp 0 {vdd-0.16}
voutn outn 0 {vdd-0.16}
vgp gp 0 pwl(0 {voff} 1n {voff} {1n+tedge} {vdd})
vgn gn 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} {voff})

.control
set num_threads=1
tran 0.5p 1.8n 0.8n 1p
write switch_mc.raw v(gp) v(gn) i(voutp) i(voutn)
.endc
.end
