lufmuxbuf supply current
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* The reference is fed from vdd, so its 10 uA is part of the supply current.
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

Vs0 s0 0 {vin}
Vs1 s1 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k
Ven end 0 PWL(0 0 100n 0 101n {vdd})
Vsel0 sel0d 0 PWL(0 0 200n 0 201n {vdd})
Ren end en 1k
Vlp lpd 0 {lp*vdd}
Rlp lpd lp 1k
Rsel0 sel0d sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
save i(Vdd)
tran 1n 3u
meas tran idd avg i(Vdd) from=2u to=3u
let iq = -1e6*idd
echo "iq_ua = $&iq"
.endc
.end
