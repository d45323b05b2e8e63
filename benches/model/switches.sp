lufmuxbuf settling over a set of channel switches, for the model bench
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* WALK TIMING
* The selects walk 0, 1, 0, 2, 1, 2, 3, 2, 0, one switch every period, the first break at 2 us. The
* dwell is longer with lp high, where the slowest full switch takes about 650 ns.
.param dwell={lp > 0.5 ? 1u : 500n}
.param gap=20n
.param period={gap + dwell}
.param b0=2u
.param b1={b0 + period}
.param b2={b0 + 2*period}
.param b3={b0 + 3*period}
.param b4={b0 + 4*period}
.param b5={b0 + 5*period}
.param b6={b0 + 6*period}
.param b7={b0 + 7*period}
.csparam stop={b0 + 8*period}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* INPUTS THROUGH THE SOURCE RESISTANCE
Vs0 s0 0 0.3
Vs1 s1 0 1.3
Vs2 s2 0 0.8
Vs3 s3 0 0.85
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s2 in2 10k
Rs3 s3 in3 10k

* ENABLE, MODE AND SELECTS
* Each select falls at a break bN and the next one rises a gap later. sel0 starts high, so every
* rising select edge is a switch.
Ven end 0 PWL(0 0 100n 0 101n {vdd})
Ren end en 1k
Vlp lpd 0 {lp*vdd}
Rlp lpd lp 1k
Vsel0 sel0d 0 PWL(0 {vdd} {b0} {vdd} {b0 + 1n} 0 {b1 + gap} 0 {b1 + gap + 1n} {vdd}
+ {b2} {vdd} {b2 + 1n} 0 {b7 + gap} 0 {b7 + gap + 1n} {vdd})
Vsel1 sel1d 0 PWL(0 0 {b0 + gap} 0 {b0 + gap + 1n} {vdd} {b1} {vdd} {b1 + 1n} 0
+ {b3 + gap} 0 {b3 + gap + 1n} {vdd} {b4} {vdd} {b4 + 1n} 0)
Vsel2 sel2d 0 PWL(0 0 {b2 + gap} 0 {b2 + gap + 1n} {vdd} {b3} {vdd} {b3 + 1n} 0
+ {b4 + gap} 0 {b4 + gap + 1n} {vdd} {b5} {vdd} {b5 + 1n} 0
+ {b6 + gap} 0 {b6 + gap + 1n} {vdd} {b7} {vdd} {b7 + 1n} 0)
Vsel3 sel3d 0 PWL(0 0 {b5 + gap} 0 {b5 + gap + 1n} {vdd} {b6} {vdd} {b6 + 1n} 0)
Rsel0 sel0d sel0 1k
Rsel1 sel1d sel1 1k
Rsel2 sel2d sel2 1k
Rsel3 sel3d sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(sel0) v(sel1) v(sel2) v(sel3)
* The charge that a select edge leaves on the bus depends on the order in which the channel's two
* devices turn off inside the 1 ns edge, so the step is capped at 50 ps. At 1 ns the 50 mV fall at
* ss_cold with lp high settled in 88.7 ns against 48.1 ns at 50 ps.
tran 0.5n $&stop 0 0.05n
wrdata settle.dat v(out) v(sel0) v(sel1) v(sel2) v(sel3)
.endc
.end
