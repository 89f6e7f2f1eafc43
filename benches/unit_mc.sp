unit_mc: one unit of unit_row at forced Vgs and Vds
* Vgs gives 2.5 uA at tt in the unit of doc/sizing/unit_area.md; Vds is the unit drain level under the cascode
.param vgs=0.676 vds=0.35

xrow d1 d2 d3 d4 g 0 unit_row
vg g 0 {vgs}
vd1 d1 0 {vds}
vd2 d2 0 {vds}
vd3 d3 0 {vds}
vd4 d4 0 {vds}

.control
set num_threads=1
op
echo "unit_current_a 1 $&i(vd1)"
echo "unit_current_a 2 $&i(vd2)"
echo "unit_current_a 3 $&i(vd3)"
echo "unit_current_a 4 $&i(vd4)"
.endc
.end
