lufmuxbuf en rising with sel0 already high
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* INPUTS THROUGH THE SOURCE RESISTANCE
Vs0 s0 0 {vin}
Vs1 s1 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k

* SEL0 HIGH FROM THE START, EN AT 1 US
Ven end 0 PWL(0 0 1u 0 1.001u {vdd})
Ren end en 1k
Vsel0 sel0d 0 {vdd}
Rsel0 sel0d sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k
Rlp 0 lp 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(en)
tran 0.5n 3u 0 1n
wrdata settle.dat v(out) v(en)
meas tran out_peak_v max v(out) from=1u to=3u
meas tran out_before_v find v(out) at=0.99u
.endc
.end
