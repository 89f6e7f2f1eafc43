array_dc: source currents of the unit array without mismatch
* The reference units in the cross take 10 uA from the supply with their drains on the gates,
* and every source drain is held at 0.35 V, the unit drain level under the cascode
.param iref_a=10u vds=0.35

* Solve with KLU, which takes the extracted array's operating point in seconds rather than minutes
.option klu

xdut u1 u2 u3 u4 u5 u6 u7 b16 b8 b4 b2 b1 g g g g g 0 unit_array
vsup vdda 0 {vdd}
iref vdda g {iref_a}
vu1 u1 0 {vds}
vu2 u2 0 {vds}
vu3 u3 0 {vds}
vu4 u4 0 {vds}
vu5 u5 0 {vds}
vu6 u6 0 {vds}
vu7 u7 0 {vds}
vb16 b16 0 {vds}
vb8 b8 0 {vds}
vb4 b4 0 {vds}
vb2 b2 0 {vds}
vb1 b1 0 {vds}

.control
set num_threads=1
op
write array_dc.raw i(vu1) i(vu2) i(vu3) i(vu4) i(vu5) i(vu6) i(vu7) i(vb16) i(vb8) i(vb4) i(vb2) i(vb1)
.endc
.end
