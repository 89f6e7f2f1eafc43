latch_tr: dynamic latch hold time, output skew into the 1 LSB and 32 LSB drivers, delay and droop
* Written by benches/make_latch_tr.py; change that script and run it again rather than editing here.
* The clock is high from 0 to 5 ns and from 10 ns to 15 ns, and so on, with its falling 50 % point
* at 5.025 ns. Hold instance k keeps d until 5.025 ns plus its offset, and must then keep the value
* stored at the falling edge until 9.9 ns. Set a stores a one and set b a zero.

* Solve with KLU, which runs the extracted latches several times faster
.option klu

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)

* Nominal latches, data launched 2.5 ns after the falling edges
vd d 0 pwl(0 0 7.5n 0 7.52n {vdd} 17.5n {vdd} 17.52n 0)

* 1 LSB latch, drivers and cell
xnom1 d clk q_1 qb_1 vdd 0 latch
xsrdp1 qb_1 q_1 gp_1 vdd 0 srd_1
xsrdn1 q_1 qb_1 gn_1 vdd 0 srd_1
xcell1 outp_1 outn_1 gp_1 gn_1 ref_1 vdd 0 current_cell
iref1 vdd ref_1 1e-05
voutp1 outp_1 0 {vdd-0.16}
voutn1 outn_1 0 {vdd-0.16}

* 32 LSB latch, drivers and cell
xnom32 d clk q_32 qb_32 vdd 0 latch
xsrdp32 qb_32 q_32 gp_32 vdd 0 srd_32
xsrdn32 q_32 qb_32 gn_32 vdd 0 srd_32
xcell32 outp_32 outn_32 gp_32 gn_32 ref_32 vdd 0 current_cell_32
iref32 vdd ref_32 1e-05
voutp32 outp_32 0 {vdd-0.16}
voutn32 outn_32 0 {vdd-0.16}

* Hold instances
vda0 da0 0 pwl(0 {vdd} 4.825000e-09 {vdd} 4.845000e-09 0)
xha0 da0 clk qa0 qna0 vdd 0 latch
vdb0 db0 0 pwl(0 0 4.825000e-09 0 4.845000e-09 {vdd})
xhb0 db0 clk qb0 qnb0 vdd 0 latch
vda1 da1 0 pwl(0 {vdd} 4.875000e-09 {vdd} 4.895000e-09 0)
xha1 da1 clk qa1 qna1 vdd 0 latch
vdb1 db1 0 pwl(0 0 4.875000e-09 0 4.895000e-09 {vdd})
xhb1 db1 clk qb1 qnb1 vdd 0 latch
vda2 da2 0 pwl(0 {vdd} 4.925000e-09 {vdd} 4.945000e-09 0)
xha2 da2 clk qa2 qna2 vdd 0 latch
vdb2 db2 0 pwl(0 0 4.925000e-09 0 4.945000e-09 {vdd})
xhb2 db2 clk qb2 qnb2 vdd 0 latch
vda3 da3 0 pwl(0 {vdd} 4.975000e-09 {vdd} 4.995000e-09 0)
xha3 da3 clk qa3 qna3 vdd 0 latch
vdb3 db3 0 pwl(0 0 4.975000e-09 0 4.995000e-09 {vdd})
xhb3 db3 clk qb3 qnb3 vdd 0 latch
vda4 da4 0 pwl(0 {vdd} 5.025000e-09 {vdd} 5.045000e-09 0)
xha4 da4 clk qa4 qna4 vdd 0 latch
vdb4 db4 0 pwl(0 0 5.025000e-09 0 5.045000e-09 {vdd})
xhb4 db4 clk qb4 qnb4 vdd 0 latch
vda5 da5 0 pwl(0 {vdd} 5.075000e-09 {vdd} 5.095000e-09 0)
xha5 da5 clk qa5 qna5 vdd 0 latch
vdb5 db5 0 pwl(0 0 5.075000e-09 0 5.095000e-09 {vdd})
xhb5 db5 clk qb5 qnb5 vdd 0 latch
vda6 da6 0 pwl(0 {vdd} 5.125000e-09 {vdd} 5.145000e-09 0)
xha6 da6 clk qa6 qna6 vdd 0 latch
vdb6 db6 0 pwl(0 0 5.125000e-09 0 5.145000e-09 {vdd})
xhb6 db6 clk qb6 qnb6 vdd 0 latch
vda7 da7 0 pwl(0 {vdd} 5.175000e-09 {vdd} 5.195000e-09 0)
xha7 da7 clk qa7 qna7 vdd 0 latch
vdb7 db7 0 pwl(0 0 5.175000e-09 0 5.195000e-09 {vdd})
xhb7 db7 clk qb7 qnb7 vdd 0 latch
vda8 da8 0 pwl(0 {vdd} 5.225000e-09 {vdd} 5.245000e-09 0)
xha8 da8 clk qa8 qna8 vdd 0 latch
vdb8 db8 0 pwl(0 0 5.225000e-09 0 5.245000e-09 {vdd})
xhb8 db8 clk qb8 qnb8 vdd 0 latch
vda9 da9 0 pwl(0 {vdd} 5.275000e-09 {vdd} 5.295000e-09 0)
xha9 da9 clk qa9 qna9 vdd 0 latch
vdb9 db9 0 pwl(0 0 5.275000e-09 0 5.295000e-09 {vdd})
xhb9 db9 clk qb9 qnb9 vdd 0 latch
vda10 da10 0 pwl(0 {vdd} 5.325000e-09 {vdd} 5.345000e-09 0)
xha10 da10 clk qa10 qna10 vdd 0 latch
vdb10 db10 0 pwl(0 0 5.325000e-09 0 5.345000e-09 {vdd})
xhb10 db10 clk qb10 qnb10 vdd 0 latch

.control
set num_threads=1
tran 10p 23n
write latch_tr.raw v(clk) v(d) v(q_1) v(qb_1) v(q_32) v(qb_32) v(xnom1.s1) v(xnom1.s2) v(xnom32.s1) v(xnom32.s2) v(qa0) v(qna0) v(qb0) v(qnb0) v(qa1) v(qna1) v(qb1) v(qnb1) v(qa2) v(qna2) v(qb2) v(qnb2) v(qa3) v(qna3) v(qb3) v(qnb3) v(qa4) v(qna4) v(qb4) v(qnb4) v(qa5) v(qna5) v(qb5) v(qnb5) v(qa6) v(qna6) v(qb6) v(qnb6) v(qa7) v(qna7) v(qb7) v(qnb7) v(qa8) v(qna8) v(qb8) v(qnb8) v(qa9) v(qna9) v(qb9) v(qnb9) v(qa10) v(qna10) v(qb10) v(qnb10)
.endc
.end
