decoder_tr: thermometer decoder and binary path over every code transition
* Written by benches/make_decoder_tr.py; change that script and run it again rather than editing here.
* The inputs step through 57 codes, 2 ns each, so that every one of the 56
* transitions between two codes happens once. Every decoder output and every binary-path output
* drives the data input of a latch held transparent, its heaviest state. The five binary inputs
* follow c, so that the two halves switch together.

* Solve with KLU
.option klu

vsup vdd 0 {vdd}

* Code sequence
va a 0 pwl(0 0 1.4e-08 0 1.405e-08 {vdd} 1.6e-08 {vdd} 1.605e-08 0 1.8e-08 0
+ 1.805e-08 {vdd} 2e-08 {vdd} 2.005e-08 0 2.2e-08 0 2.205e-08 {vdd}
+ 2.4e-08 {vdd} 2.405e-08 0 2.6e-08 0 2.605e-08 {vdd} 2.8e-08 {vdd} 2.805e-08 0
+ 3.8e-08 0 3.805e-08 {vdd} 4e-08 {vdd} 4.005e-08 0 4.2e-08 0 4.205e-08 {vdd}
+ 4.4e-08 {vdd} 4.405e-08 0 4.6e-08 0 4.605e-08 {vdd} 4.8e-08 {vdd} 4.805e-08 0
+ 5e-08 0 5.005e-08 {vdd} 5.2e-08 {vdd} 5.205e-08 0 5.8e-08 0 5.805e-08 {vdd}
+ 6e-08 {vdd} 6.005e-08 0 6.2e-08 0 6.205e-08 {vdd} 6.4e-08 {vdd} 6.405e-08 0
+ 6.6e-08 0 6.605e-08 {vdd} 6.8e-08 {vdd} 6.805e-08 0 7e-08 0 7.005e-08 {vdd}
+ 7.2e-08 {vdd} 7.205e-08 0 7.4e-08 0 7.405e-08 {vdd} 7.6e-08 {vdd} 7.605e-08 0
+ 7.8e-08 0 7.805e-08 {vdd} 8e-08 {vdd} 8.005e-08 0 8.2e-08 0 8.205e-08 {vdd}
+ 8.4e-08 {vdd} 8.405e-08 0 8.6e-08 0 8.605e-08 {vdd} 1.12e-07 {vdd}
+ 1.1205e-07 0)
vb b 0 pwl(0 0 6e-09 0 6.05e-09 {vdd} 8e-09 {vdd} 8.05e-09 0 1e-08 0
+ 1.005e-08 {vdd} 1.2e-08 {vdd} 1.205e-08 0 2.2e-08 0 2.205e-08 {vdd}
+ 2.4e-08 {vdd} 2.405e-08 0 2.6e-08 0 2.605e-08 {vdd} 2.8e-08 {vdd} 2.805e-08 0
+ 3e-08 0 3.005e-08 {vdd} 3.2e-08 {vdd} 3.205e-08 0 3.4e-08 0 3.405e-08 {vdd}
+ 3.6e-08 {vdd} 3.605e-08 0 4.6e-08 0 4.605e-08 {vdd} 4.8e-08 {vdd} 4.805e-08 0
+ 5e-08 0 5.005e-08 {vdd} 5.8e-08 {vdd} 5.805e-08 0 6e-08 0 6.005e-08 {vdd}
+ 6.2e-08 {vdd} 6.205e-08 0 6.4e-08 0 6.405e-08 {vdd} 7.4e-08 {vdd} 7.405e-08 0
+ 7.6e-08 0 7.605e-08 {vdd} 7.8e-08 {vdd} 7.805e-08 0 8e-08 0 8.005e-08 {vdd}
+ 8.8e-08 {vdd} 8.805e-08 0 9.4e-08 0 9.405e-08 {vdd} 9.6e-08 {vdd} 9.605e-08 0
+ 9.8e-08 0 9.805e-08 {vdd} 1e-07 {vdd} 1.0005e-07 0 1.02e-07 0
+ 1.0205e-07 {vdd} 1.04e-07 {vdd} 1.0405e-07 0 1.06e-07 0 1.0605e-07 {vdd}
+ 1.12e-07 {vdd} 1.1205e-07 0)
vc c 0 pwl(0 0 2e-09 0 2.05e-09 {vdd} 4e-09 {vdd} 4.05e-09 0 1e-08 0
+ 1.005e-08 {vdd} 1.2e-08 {vdd} 1.205e-08 0 1.8e-08 0 1.805e-08 {vdd}
+ 2e-08 {vdd} 2.005e-08 0 2.6e-08 0 2.605e-08 {vdd} 3e-08 {vdd} 3.005e-08 0
+ 3.2e-08 0 3.205e-08 {vdd} 3.8e-08 {vdd} 3.805e-08 0 4e-08 0 4.005e-08 {vdd}
+ 4.6e-08 {vdd} 4.605e-08 0 4.8e-08 0 4.805e-08 {vdd} 5.2e-08 {vdd} 5.205e-08 0
+ 5.4e-08 0 5.405e-08 {vdd} 5.6e-08 {vdd} 5.605e-08 0 6.2e-08 0 6.205e-08 {vdd}
+ 6.4e-08 {vdd} 6.405e-08 0 7e-08 0 7.005e-08 {vdd} 7.4e-08 {vdd} 7.405e-08 0
+ 7.6e-08 0 7.605e-08 {vdd} 8.2e-08 {vdd} 8.205e-08 0 8.4e-08 0 8.405e-08 {vdd}
+ 8.8e-08 {vdd} 8.805e-08 0 9e-08 0 9.005e-08 {vdd} 9.2e-08 {vdd} 9.205e-08 0
+ 9.8e-08 0 9.805e-08 {vdd} 1.02e-07 {vdd} 1.0205e-07 0 1.04e-07 0
+ 1.0405e-07 {vdd} 1.08e-07 {vdd} 1.0805e-07 0 1.1e-07 0 1.1005e-07 {vdd}
+ 1.12e-07 {vdd} 1.1205e-07 0)

* Decoder and binary path
xdecoder a b c t1 t2 t3 t4 t5 t6 t7 vdd 0 decoder
xbinary c c c c c q0 q1 q2 q3 q4 vdd 0 binary_buffer

* Latch inputs as the loads
xload_t1 t1 vdd load_t1_q load_t1_qb vdd 0 latch
xload_t2 t2 vdd load_t2_q load_t2_qb vdd 0 latch
xload_t3 t3 vdd load_t3_q load_t3_qb vdd 0 latch
xload_t4 t4 vdd load_t4_q load_t4_qb vdd 0 latch
xload_t5 t5 vdd load_t5_q load_t5_qb vdd 0 latch
xload_t6 t6 vdd load_t6_q load_t6_qb vdd 0 latch
xload_t7 t7 vdd load_t7_q load_t7_qb vdd 0 latch
xload_q0 q0 vdd load_q0_q load_q0_qb vdd 0 latch
xload_q1 q1 vdd load_q1_q load_q1_qb vdd 0 latch
xload_q2 q2 vdd load_q2_q load_q2_qb vdd 0 latch
xload_q3 q3 vdd load_q3_q load_q3_qb vdd 0 latch
xload_q4 q4 vdd load_q4_q load_q4_qb vdd 0 latch

.control
set num_threads=1
tran 40p 114n
write decoder_tr.raw v(vdd) v(a) v(b) v(c) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(q0) v(q1) v(q2) v(q3) v(q4)
.endc
.end
