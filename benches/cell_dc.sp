cell_dc: switched current cell with the switch on, output swept
* The on gate sits at the rail and the off gate at 0.9 V, as the driver will hold them
.param iref_a=10u voff=0.9

* Solve with KLU, which runs the extracted cells several times faster
.option klu

xdut outp outn gp gn iref vdda 0 current_cell
vsup vdda 0 {vdd}
iref vdda refin {iref_a}
vref refin iref 0
vgp gp 0 {vdd}
vgn gn 0 {voff}
voutn outn 0 {vdd}
voutp outp 0 dc {vdd} ac 1

.control
set num_threads=1
op
let top = v(vdda)
let bottom = top - 0.319
set outmin = $&bottom
dc voutp 0 $&top 0.005
write cell_dc_sweep.raw v(outp) i(voutp) v(xdut.cs) v(xdut.du) v(xdut.vcas)

* Take the output resistance at the minimum output, 0.319 V below the supply
alter voutp dc = $outmin
ac lin 1 1 1
write cell_dc_ac.raw v(outp) i(voutp)
.endc
.end
