lufmuxbuf start-up on a slow supply ramp
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice

* SUPPLY RAMPS IN 100 US
* en and sel0 are tied to the supply through 1 kOhm, and the reference current falls to zero
* as ibias nears vdd, so nothing but the circuit itself can start the bias.
Vdd vdd 0 PWL(0 0 100u {vdd})
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

Vs0 s0 0 0.8
Vs1 s1 0 0.3
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k
Ren vdd en 1k
Rlp 0 lp 1k
Rsel0 vdd sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
save v(out) i(Vdd) v(ibias)
tran 20n 110u uic
meas tran out_end find v(out) at=110u
meas tran idd_end avg i(Vdd) from=105u to=110u
meas tran ibias_end find v(ibias) at=110u
let err = 1000*abs(out_end - 0.8)
let idd = -1e6*idd_end
echo "ibias_v = $&ibias_end"
echo "idd_ua = $&idd"
echo "err_mv = $&err"
.endc
.end
