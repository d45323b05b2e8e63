lufmuxbuf kick when a channel opens
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* INPUTS THROUGH THE SOURCE RESISTANCE
* ch0 and ch1 sit at the same level, so out and the bus move only by the charge of the switch edges.
Vs0 s0 0 {vin}
Vs1 s1 0 {vin}
Vs2 s2 0 0.8
Vs3 s3 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s2 in2 10k
Rs3 s3 in3 10k

* CH0 TO CH1 AT 2 US WITH A 20 NS BREAK
Ven end 0 PWL(0 0 100n 0 101n {vdd})
Vsel0 sel0d 0 PWL(0 {vdd} 2.0u {vdd} 2.001u 0)
Vsel1 sel1d 0 PWL(0 0 2.02u 0 2.021u {vdd})
Ren end en 1k
Rlp 0 lp 1k
Rsel0 sel0d sel0 1k
Rsel1 sel1d sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.bus) v(sel0) v(sel1)
tran 0.5n 3u 0 0.5n
wrdata kick.dat v(out) v(xdut.bus) v(sel0) v(sel1)
.endc
.end
