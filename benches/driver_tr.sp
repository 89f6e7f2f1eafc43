driver_tr: switch driver of every weight into its current cell, full-scale output model
* Written by benches/make_driver_tr.py; change that script and run it again rather than editing here.
* The clock runs at 100 MHz, high first, and the data is launched 2.5 ns after each falling edge.
* The data rises at 7.5 ns and falls at 27.5 ns, so the switches change at the rising edges at
* 10 ns and 30 ns. Each cell's outp drain current, scaled to the full-scale 637.5 uA, feeds
* 500 ohm from the supply in parallel with 1.2 pF, as every source of the DAC would if it switched
* like this one.
.param iref_a=10u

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
bmodel1 model1 0 i=255*(-i(voutp1))
rmodel1 vdd model1 500
cmodel1 model1 0 1.2p

* 2 LSB driver and cell
xdriver2 d clk gp2 gn2 vdd 0 switch_driver_2
xcell2 outp2 outn2 gp2 gn2 ref2 vdd 0 current_cell_2
iref2 vdd ref2 {iref_a}
voutp2 outp2 0 {vdd-0.16}
voutn2 outn2 0 {vdd-0.16}
bmodel2 model2 0 i=127.5*(-i(voutp2))
rmodel2 vdd model2 500
cmodel2 model2 0 1.2p

* 4 LSB driver and cell
xdriver4 d clk gp4 gn4 vdd 0 switch_driver_4
xcell4 outp4 outn4 gp4 gn4 ref4 vdd 0 current_cell_4
iref4 vdd ref4 {iref_a}
voutp4 outp4 0 {vdd-0.16}
voutn4 outn4 0 {vdd-0.16}
bmodel4 model4 0 i=63.75*(-i(voutp4))
rmodel4 vdd model4 500
cmodel4 model4 0 1.2p

* 8 LSB driver and cell
xdriver8 d clk gp8 gn8 vdd 0 switch_driver_8
xcell8 outp8 outn8 gp8 gn8 ref8 vdd 0 current_cell_8
iref8 vdd ref8 {iref_a}
voutp8 outp8 0 {vdd-0.16}
voutn8 outn8 0 {vdd-0.16}
bmodel8 model8 0 i=31.875*(-i(voutp8))
rmodel8 vdd model8 500
cmodel8 model8 0 1.2p

* 16 LSB driver and cell
xdriver16 d clk gp16 gn16 vdd 0 switch_driver_16
xcell16 outp16 outn16 gp16 gn16 ref16 vdd 0 current_cell_16
iref16 vdd ref16 {iref_a}
voutp16 outp16 0 {vdd-0.16}
voutn16 outn16 0 {vdd-0.16}
bmodel16 model16 0 i=15.9375*(-i(voutp16))
rmodel16 vdd model16 500
cmodel16 model16 0 1.2p

* 32 LSB driver and cell
xdriver32 d clk gp32 gn32 vdd 0 switch_driver_32
xcell32 outp32 outn32 gp32 gn32 ref32 vdd 0 current_cell_32
iref32 vdd ref32 {iref_a}
voutp32 outp32 0 {vdd-0.16}
voutn32 outn32 0 {vdd-0.16}
bmodel32 model32 0 i=7.96875*(-i(voutp32))
rmodel32 vdd model32 500
cmodel32 model32 0 1.2p

.control
set num_threads=1
tran 20p 40n 0 20p
write driver_tr.raw v(clk) v(gp1) v(gn1) v(model1) v(xcell1.cs) v(xcell1.du) v(gp2) v(gn2) v(model2) v(xcell2.cs) v(xcell2.du) v(gp4) v(gn4) v(model4) v(xcell4.cs) v(xcell4.du) v(gp8) v(gn8) v(model8) v(xcell8.cs) v(xcell8.du) v(gp16) v(gn16) v(model16) v(xcell16.cs) v(xcell16.du) v(gp32) v(gn32) v(model32) v(xcell32.cs) v(xcell32.du)
.endc
.end
