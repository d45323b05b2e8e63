lufmuxbuf first select after enable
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

* EN AT 1 US, FIRST SELECT AT 21 US
* The run starts from the operating point with en low, which is where the open bus has drifted
* after a long power-down. At ff_hot that is near vdd, and out follows it once en rises.
Ven end 0 PWL(0 0 1u 0 1.001u {vdd})
Vsel0 sel0d 0 PWL(0 0 21u 0 21.001u {vdd})
Ren end en 1k
Rlp 0 lp 1k
Rsel0 sel0d sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(sel0) v(sel1) v(xdut.bus)
tran 0.5n 22.5u 0 1n
wrdata settle.dat v(out) v(sel0) v(sel1)
meas tran bus_start_v find v(xdut.bus) at=0.9u
meas tran out_before_v find v(out) at=20.99u
.endc
.end
