mirror_dc: cascoded current mirror across its output range
* The output is swept from 0.5 V, below the lowest switch common source, to the supply
.param iref_a=10u

* Solve with KLU, which runs the extracted cells several times faster
.option klu

xdut iref out vcas vdda 0 cascode_mirror
vsup vdda 0 {vdd}
iref vdda refin {iref_a}
vref refin iref 0
vout out 0 {vdd}

.control
set num_threads=1
op
let top = v(vdda)
let low = 0.5
dc vout $&low $&top 0.005
write mirror_dc.raw v(out) i(vout) i(vref)
.endc
.end
