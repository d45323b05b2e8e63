lufmuxbuf selected input below the range
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice

Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

Vs0 s0 0 pwl(0 0.4 10u 0.4 50u 0 60u 0)
Vs1 s1 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k
Ven end 0 {vdd}
Ren end en 1k
Rlp 0 lp 1k
Rsel0 end sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
* A transient walks the input down to 0 V and holds it there, because no DC solution at 0 V in
* converged on the extracted core at ff_cold, not even by gmin or source stepping.
tran 20n 60u
meas tran out_zero find v(out) at=60u
meas tran out_low find v(out) at=30u
meas tran out_top find v(out) at=10u
let out_mv = 1000*out_zero
echo "out_low_v = $&out_low"
echo "out_top_v = $&out_top"
echo "out_mv = $&out_mv"
.endc
.end
