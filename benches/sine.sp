sine: dac8 driven by 7 cycles of a sine in 64 codes at 100 MS/s
* Written by benches/make_sine.py; change that script and run it again rather than editing here.
* The clock rises at every multiple of 10 ns. The code of clock k is launched 7.5 ns into clock k - 1
* and taken by the switches at the rising edge of clock k. The 1 settling clock(s) hold the last
* codes of the sine, so the record from 10 ns to 650 ns starts in step.

.option method=gear reltol=0.0001 trtol=20
.option klu

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 10u
vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)

* Data bits, first code 50
vd7 d7 0 pwl(0 0 7.5000n 0 7.5500n {vdd} 57.5000n {vdd} 57.5500n 0 107.5000n 0 107.5500n {vdd} 147.5000n {vdd} 147.5500n 0 197.5000n 0 197.5500n {vdd} 237.5000n {vdd} 237.5500n 0 287.5000n 0 287.5500n {vdd} 327.5000n {vdd} 327.5500n 0 377.5000n 0 377.5500n {vdd} 427.5000n {vdd} 427.5500n 0 467.5000n 0 467.5500n {vdd} 517.5000n {vdd} 517.5500n 0 557.5000n 0 557.5500n {vdd} 607.5000n {vdd} 607.5500n 0 647.5000n 0 647.5500n {vdd})
vd6 d6 0 pwl(0 0 17.5000n 0 17.5500n {vdd} 47.5000n {vdd} 47.5500n 0 57.5000n 0 57.5500n {vdd} 67.5000n {vdd} 67.5500n 0 97.5000n 0 97.5500n {vdd} 137.5000n {vdd} 137.5500n 0 147.5000n 0 147.5500n {vdd} 157.5000n {vdd} 157.5500n 0 187.5000n 0 187.5500n {vdd} 197.5000n {vdd} 197.5500n 0 207.5000n 0 207.5500n {vdd} 247.5000n {vdd} 247.5500n 0 277.5000n 0 277.5500n {vdd} 287.5000n {vdd} 287.5500n 0 297.5000n 0 297.5500n {vdd} 337.5000n {vdd} 337.5500n 0 367.5000n 0 367.5500n {vdd} 377.5000n {vdd} 377.5500n 0 387.5000n 0 387.5500n {vdd} 417.5000n {vdd} 417.5500n 0 457.5000n 0 457.5500n {vdd} 467.5000n {vdd} 467.5500n 0 477.5000n 0 477.5500n {vdd} 507.5000n {vdd} 507.5500n 0 517.5000n 0 517.5500n {vdd} 527.5000n {vdd} 527.5500n 0 567.5000n 0 567.5500n {vdd} 597.5000n {vdd} 597.5500n 0 607.5000n 0 607.5500n {vdd} 617.5000n {vdd} 617.5500n 0)
vd5 d5 0 pwl(0 {vdd} 7.5000n {vdd} 7.5500n 0 27.5000n 0 27.5500n {vdd} 57.5000n {vdd} 57.5500n 0 87.5000n 0 87.5500n {vdd} 107.5000n {vdd} 107.5500n 0 117.5000n 0 117.5500n {vdd} 157.5000n {vdd} 157.5500n 0 177.5000n 0 177.5500n {vdd} 227.5000n {vdd} 227.5500n 0 237.5000n 0 237.5500n {vdd} 257.5000n {vdd} 257.5500n 0 287.5000n 0 287.5500n {vdd} 317.5000n {vdd} 317.5500n 0 327.5000n 0 327.5500n {vdd} 347.5000n {vdd} 347.5500n 0 377.5000n 0 377.5500n {vdd} 407.5000n {vdd} 407.5500n 0 427.5000n 0 427.5500n {vdd} 437.5000n {vdd} 437.5500n 0 477.5000n 0 477.5500n {vdd} 497.5000n {vdd} 497.5500n 0 547.5000n 0 547.5500n {vdd} 557.5000n {vdd} 557.5500n 0 577.5000n 0 577.5500n {vdd} 607.5000n {vdd} 607.5500n 0 637.5000n 0 637.5500n {vdd} 647.5000n {vdd} 647.5500n 0)
vd4 d4 0 pwl(0 {vdd} 7.5000n {vdd} 7.5500n 0 17.5000n 0 17.5500n {vdd} 37.5000n {vdd} 37.5500n 0 57.5000n 0 57.5500n {vdd} 77.5000n {vdd} 77.5500n 0 97.5000n 0 97.5500n {vdd} 107.5000n {vdd} 107.5500n 0 117.5000n 0 117.5500n {vdd} 147.5000n {vdd} 147.5500n 0 157.5000n 0 157.5500n {vdd} 167.5000n {vdd} 167.5500n 0 197.5000n 0 197.5500n {vdd} 227.5000n {vdd} 227.5500n 0 237.5000n 0 237.5500n {vdd} 247.5000n {vdd} 247.5500n 0 267.5000n 0 267.5500n {vdd} 297.5000n {vdd} 297.5500n 0 307.5000n 0 307.5500n {vdd} 317.5000n {vdd} 317.5500n 0 327.5000n 0 327.5500n {vdd} 337.5000n {vdd} 337.5500n 0 357.5000n 0 357.5500n {vdd} 377.5000n {vdd} 377.5500n 0 397.5000n 0 397.5500n {vdd} 417.5000n {vdd} 417.5500n 0 427.5000n 0 427.5500n {vdd} 437.5000n {vdd} 437.5500n 0 467.5000n 0 467.5500n {vdd} 477.5000n {vdd} 477.5500n 0 487.5000n 0 487.5500n {vdd} 517.5000n {vdd} 517.5500n 0 547.5000n 0 547.5500n {vdd} 557.5000n {vdd} 557.5500n 0 567.5000n 0 567.5500n {vdd} 587.5000n {vdd} 587.5500n 0 617.5000n 0 617.5500n {vdd} 627.5000n {vdd} 627.5500n 0 637.5000n 0 637.5500n {vdd} 647.5000n {vdd} 647.5500n 0)
vd3 d3 0 pwl(0 0 27.5000n 0 27.5500n {vdd} 67.5000n {vdd} 67.5500n 0 87.5000n 0 87.5500n {vdd} 97.5000n {vdd} 97.5500n 0 137.5000n 0 137.5500n {vdd} 147.5000n {vdd} 147.5500n 0 157.5000n 0 157.5500n {vdd} 167.5000n {vdd} 167.5500n 0 187.5000n 0 187.5500n {vdd} 207.5000n {vdd} 207.5500n 0 267.5000n 0 267.5500n {vdd} 287.5000n {vdd} 287.5500n 0 297.5000n 0 297.5500n {vdd} 347.5000n {vdd} 347.5500n 0 387.5000n 0 387.5500n {vdd} 407.5000n {vdd} 407.5500n 0 417.5000n 0 417.5500n {vdd} 457.5000n {vdd} 457.5500n 0 467.5000n 0 467.5500n {vdd} 477.5000n {vdd} 477.5500n 0 487.5000n 0 487.5500n {vdd} 507.5000n {vdd} 507.5500n 0 527.5000n 0 527.5500n {vdd} 587.5000n {vdd} 587.5500n 0 607.5000n 0 607.5500n {vdd} 617.5000n {vdd} 617.5500n 0)
vd2 d2 0 pwl(0 0 37.5000n 0 37.5500n {vdd} 57.5000n {vdd} 57.5500n 0 67.5000n 0 67.5500n {vdd} 87.5000n {vdd} 87.5500n 0 97.5000n 0 97.5500n {vdd} 127.5000n {vdd} 127.5500n 0 147.5000n 0 147.5500n {vdd} 167.5000n {vdd} 167.5500n 0 197.5000n 0 197.5500n {vdd} 207.5000n {vdd} 207.5500n 0 217.5000n 0 217.5500n {vdd} 227.5000n {vdd} 227.5500n 0 247.5000n 0 247.5500n {vdd} 267.5000n {vdd} 267.5500n 0 277.5000n 0 277.5500n {vdd} 287.5000n {vdd} 287.5500n 0 297.5000n 0 297.5500n {vdd} 307.5000n {vdd} 307.5500n 0 317.5000n 0 317.5500n {vdd} 357.5000n {vdd} 357.5500n 0 377.5000n 0 377.5500n {vdd} 387.5000n {vdd} 387.5500n 0 407.5000n 0 407.5500n {vdd} 417.5000n {vdd} 417.5500n 0 447.5000n 0 447.5500n {vdd} 467.5000n {vdd} 467.5500n 0 487.5000n 0 487.5500n {vdd} 517.5000n {vdd} 517.5500n 0 527.5000n 0 527.5500n {vdd} 537.5000n {vdd} 537.5500n 0 547.5000n 0 547.5500n {vdd} 567.5000n {vdd} 567.5500n 0 587.5000n 0 587.5500n {vdd} 597.5000n {vdd} 597.5500n 0 607.5000n 0 607.5500n {vdd} 617.5000n {vdd} 617.5500n 0 627.5000n 0 627.5500n {vdd} 637.5000n {vdd} 637.5500n 0)
vd1 d1 0 pwl(0 {vdd} 17.5000n {vdd} 17.5500n 0 27.5000n 0 27.5500n {vdd} 37.5000n {vdd} 37.5500n 0 67.5000n 0 67.5500n {vdd} 77.5000n {vdd} 77.5500n 0 107.5000n 0 107.5500n {vdd} 137.5000n {vdd} 137.5500n 0 157.5000n 0 157.5500n {vdd} 177.5000n {vdd} 177.5500n 0 207.5000n 0 207.5500n {vdd} 237.5000n {vdd} 237.5500n 0 247.5000n 0 247.5500n {vdd} 257.5000n {vdd} 257.5500n 0 297.5000n 0 297.5500n {vdd} 307.5000n {vdd} 307.5500n 0 337.5000n 0 337.5500n {vdd} 347.5000n {vdd} 347.5500n 0 357.5000n 0 357.5500n {vdd} 387.5000n {vdd} 387.5500n 0 397.5000n 0 397.5500n {vdd} 427.5000n {vdd} 427.5500n 0 457.5000n 0 457.5500n {vdd} 477.5000n {vdd} 477.5500n 0 497.5000n 0 497.5500n {vdd} 527.5000n {vdd} 527.5500n 0 557.5000n 0 557.5500n {vdd} 567.5000n {vdd} 567.5500n 0 577.5000n 0 577.5500n {vdd} 617.5000n {vdd} 617.5500n 0 627.5000n 0 627.5500n {vdd})
vd0 d0 0 pwl(0 0 47.5000n 0 47.5500n {vdd} 77.5000n {vdd} 77.5500n 0 87.5000n 0 87.5500n {vdd} 107.5000n {vdd} 107.5500n 0 117.5000n 0 117.5500n {vdd} 127.5000n {vdd} 127.5500n 0 147.5000n 0 147.5500n {vdd} 157.5000n {vdd} 157.5500n 0 167.5000n 0 167.5500n {vdd} 197.5000n {vdd} 197.5500n 0 207.5000n 0 207.5500n {vdd} 217.5000n {vdd} 217.5500n 0 227.5000n 0 227.5500n {vdd} 247.5000n {vdd} 247.5500n 0 267.5000n 0 267.5500n {vdd} 297.5000n {vdd} 297.5500n 0 307.5000n 0 307.5500n {vdd} 367.5000n {vdd} 367.5500n 0 397.5000n 0 397.5500n {vdd} 407.5000n {vdd} 407.5500n 0 427.5000n 0 427.5500n {vdd} 437.5000n {vdd} 437.5500n 0 447.5000n 0 447.5500n {vdd} 467.5000n {vdd} 467.5500n 0 477.5000n 0 477.5500n {vdd} 487.5000n {vdd} 487.5500n 0 517.5000n 0 517.5500n {vdd} 527.5000n {vdd} 527.5500n 0 537.5000n 0 537.5500n {vdd} 547.5000n {vdd} 547.5500n 0 567.5000n 0 567.5500n {vdd} 587.5000n {vdd} 587.5500n 0 617.5000n 0 617.5500n {vdd} 627.5000n {vdd} 627.5500n 0)

xdac d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vddd 0 dac8
rp outp vdda 500
rn outn vdda 500
cp outp 0 1p
cn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(xdac.vcas) i(vdda) i(vddd)
tran 0.3125n 650n 0 500p
write sine.raw
.endc
.end
