driver_tr: switch drivers into their current cells at 1 LSB and 32 LSB, full-scale output model
* The clock runs at 100 MHz, high first, and the data is launched 2.5 ns after each falling edge.
* The data rises at 7.5 ns and falls at 27.5 ns, so the switches change at the rising edges at
* 10 ns and 30 ns. Each cell's outp drain current, scaled to the full-scale 637.5 uA, feeds
* 500 ohm from the supply in parallel with 1.2 pF, as every source of the DAC would if it switched
* like this one.
.param iref_a=10u gain1=255 gain32={255/32}

* Solve with KLU, which runs the extracted cells several times faster
.option klu

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vd d 0 pwl(0 0 7.5n 0 7.52n {vdd} 27.5n {vdd} 27.52n 0)

* 1 LSB driver and cell
xdriver1 d clk gp1 gn1 vdd 0 switch_driver_1
xcell1 outp1 outn1 gp1 gn1 ref1 vdd 0 current_cell
iref1 vdd ref1 {iref_a}
voutp1 outp1 0 {vdd-0.16}
voutn1 outn1 0 {vdd-0.16}
bmodel1 model1 0 i={gain1}*(-i(voutp1))
rmodel1 vdd model1 500
cmodel1 model1 0 1.2p

* 32 LSB driver and cell
xdriver32 d clk gp32 gn32 vdd 0 switch_driver_32
xcell32 outp32 outn32 gp32 gn32 ref32 vdd 0 current_cell_32
iref32 vdd ref32 {iref_a}
voutp32 outp32 0 {vdd-0.16}
voutn32 outn32 0 {vdd-0.16}
bmodel32 model32 0 i={gain32}*(-i(voutp32))
rmodel32 vdd model32 500
cmodel32 model32 0 1.2p

.control
set num_threads=1
tran 20p 40n 0 20p
write driver_tr.raw v(clk) v(gp1) v(gn1) v(model1) v(xcell1.cs) v(xcell1.du) v(gp32) v(gn32) v(model32) v(xcell32.cs) v(xcell32.du)
.endc
.end
