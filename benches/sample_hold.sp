lufmuxbuf driving a sampling switch and capacitor
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice

Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

Vs0 s0 0 {vin}
Vs1 s1 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k
Ven end 0 PWL(0 0 100n 0 101n {vdd})
Ren end en 1k
Rlp 0 lp 1k
Rsel0 end sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf

* ADC SAMPLING SWITCH AND CAPACITOR
* Samples for 1 us in every 2 us. The capacitor is emptied in the hold phase, as a
* conversion would leave it, so every sample starts with a full charge-sharing step.
Vphi phid 0 PULSE(0 {vdd} 1u 1n 1n 1u 2u)
Vphib phibd 0 PULSE({vdd} 0 1u 1n 1n 1u 2u)
Vrst rstd 0 PULSE(0 {vdd} 2.1u 1n 1n 0.8u 2u)
Rphi phid phi 1k
Rphib phibd phib 1k
Rrst rstd rst 1k
XSN out phi cs 0 sg13_hv_nmos w=10u l=0.45u
XSP out phib cs vdd sg13_hv_pmos w=10u l=0.4u
XSR cs rst 0 0 sg13_hv_nmos w=4u l=0.45u
XCs cs 0 cap_cmim w=38.47u l=38.47u               ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
save v(cs) v(out) v(s0)
tran 1n 9.1u
meas tran vin_v find v(s0) at=1.999u
meas tran cs1 find v(cs) at=1.999u
meas tran cs2 find v(cs) at=3.999u
meas tran cs3 find v(cs) at=5.999u
meas tran cs4 find v(cs) at=7.999u
let err1 = abs(cs1 - vin_v)
let err2 = abs(cs2 - vin_v)
let err3 = abs(cs3 - vin_v)
let err4 = abs(cs4 - vin_v)
let err = 1000*max(max(err1, err2), max(err3, err4))
echo "err_mv = $&err"
.endc
.end
