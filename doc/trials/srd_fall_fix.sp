* SRD fall trial, pull-down to a low rail

* Corner, rewritten by srd_fall.sh
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vsupply=1.425

* Variant
.param wdown=1 well_at_rail=0

* Driver with its pull-down to the low rail
.subckt srd_fix in out vdd low well
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 out in low well sky130_fd_pr__nfet_01v8_lvt w={wdown} l=0.15 ad={0.29*wdown} as={0.29*wdown} pd={2*wdown+0.58} ps={2*wdown+0.58}
.ends

* Low rail at the planned low level
* An ideal buffer holds the rail at the level of a planned driver in its low state, standing in for a decoupled rail generator. Its current is not counted.
XR3 vdd vdd replica 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 replica vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Elow low 0 replica 0 1

* Pull-down body
* Set well_at_rail=1 to put the pull-down in an isolated p-well tied to the rail (deep n-well), which removes its body effect.
Ewell well 0 vol='well_at_rail*v(low)'

* Supplies
Vdd vdd 0 {vsupply}
Vsrda vdda 0 {vsupply}
Vsrdb vddb 0 {vsupply}

* Complementary inputs
Vina ina 0 pwl(0 0 1n 0 1.05n {vsupply} 21n {vsupply} 21.05n 0)
Vinb inb 0 pwl(0 {vsupply} 1n {vsupply} 1.05n 0 21n 0 21.05n {vsupply})

* Drivers
Xsrda ina ga vdda low well srd_fix
Xsrdb inb gb vddb low well srd_fix

* 32 LSB switch pair
* The tail is an ideal 80 uA sink and the output below is a behavioural model. This is a trial, not a signed-off block.
XSa da ga cs 0 sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XSb db gb cs 0 sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
Itail cs 0 80u
Vda la da 0
Vdb lb db 0
Ra vdd la 500
Rb vdd lb 500

* Full-scale output
* Scale the drain current of switch B to 637.5 uA into 500 ohm and 1.2 pF. This treats every source of a 0 to 255 step as a copy of this one.
Bout 0 out i={637.5/80}*i(vdb)
Rout out 0 500
Cout out 0 1.2p

.control
set num_threads=1

* Check static levels with A high and B low
op
let low_level = v(gb)
let high_level = v(ga)
let static_high_ua = -i(vsrda)*1e6
let static_low_ua = -i(vsrdb)*1e6
echo "RESULT levels low_v $&low_level high_v $&high_level static_low_ua $&static_low_ua static_high_ua $&static_high_ua"

* Run both steps
save all @m.xsa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsb.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5p 41n

* Split the pair by channel current
* Drain terminal currents carry Cgd displacement current of about 1 uA while the gate moves, which is larger than the 1 % point, so the channel current is used here.
let chan_a = @m.xsa.msky130_fd_pr__nfet_01v8_lvt[id]
let chan_b = @m.xsb.msky130_fd_pr__nfet_01v8_lvt[id]
let frac_a = chan_a/(chan_a+chan_b)
let frac_b = chan_b/(chan_a+chan_b)

* Measure step 1, A off-going and B on-going
meas tran off_a when frac_a=0.01 cross=last from=1n to=20.9n
meas tran peak_a max v(ga) from=1n to=20.9n
meas tran half_b when frac_b=0.5 cross=1 from=1n to=20.9n
meas tran full_b when frac_b=0.998 cross=last from=1n to=20.9n
meas tran out_1 find v(out) at=20.9n
let target_1 = out_1*509/510
meas tran settle_1 when v(out)=target_1 cross=last from=1n to=20.9n

* Measure step 2, B off-going and A on-going
meas tran off_b when frac_b=0.01 cross=last from=21n to=40.9n
meas tran peak_b max v(gb) from=21n to=40.9n
meas tran half_a when frac_a=0.5 cross=1 from=21n to=40.9n
meas tran full_a when frac_a=0.998 cross=last from=21n to=40.9n
meas tran out_2 find v(out) at=40.9n
let target_2 = out_2+(out_1-out_2)/510
meas tran settle_2 when v(out)=target_2 cross=last from=21n to=40.9n

* Report times from the input midpoints
let fall_1 = (off_a-1.025n)*1e9
let half_1 = (half_b-1.025n)*1e9
let transfer_1 = (full_b-half_b)*1e9
let output_1 = (settle_1-1.025n)*1e9
echo "RESULT step1 fall_ns $&fall_1 peak_v $&peak_a half_ns $&half_1 transfer_ns $&transfer_1 settle_ns $&output_1"
let fall_2 = (off_b-21.025n)*1e9
let half_2 = (half_a-21.025n)*1e9
let transfer_2 = (full_a-half_a)*1e9
let output_2 = (settle_2-21.025n)*1e9
echo "RESULT step2 fall_ns $&fall_2 peak_v $&peak_b half_ns $&half_2 transfer_ns $&transfer_2 settle_ns $&output_2"
.endc
.end
