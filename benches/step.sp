step: dac8 full-scale step, code 0 to 255 and back
.param tup=7.5n tdown=17.5n tedge=20p

* Gear at a 50 ps maximum step keeps settle_ns within 0.015 ns of a 5 ps run at every corner, and
* KLU gives the default solver's figures on this netlist (doc/trials/step_cost.py)
.option method=gear
.option klu

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 10u
vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)

* Launch each code 2.5 ns after a falling clock edge
vd7 d7 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vd6 d6 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vd5 d5 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vd4 d4 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vd3 d3 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vd2 d2 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vd1 d1 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vd0 d0 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)

xdac d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vddd 0 dac8

* Output loads
rloadp vdda outp 500
rloadn vdda outn 500
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(clk)
tran 50p 32n 0 50p
write step.raw
.endc
.end
