lufmuxbuf loop gain read from the closed follower
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* INPUTS THROUGH THE SOURCE RESISTANCE, CH0 AT VIN
Vs0 s0 0 dc {vin} ac 1
Vs1 s1 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k
Ven end 0 {vdd}
Ren end en 1k
Vlp lpd 0 {lp*vdd}
Rlp lpd lp 1k
Rsel0 end sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

* The reading holds the pair's common-mode gain, which moves by 2% of the loop gain between two
* operating points that both meet the default reltol, so the operating point is solved tighter.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.bus)
ac dec 50 1 10g

* The error is taken here in double precision, because near DC it is 80 dB below the bus and
* wrdata keeps only ten digits.
let error = v(xdut.bus) - v(out)
wrdata pm_cl.dat v(out) v(xdut.bus) error
.endc
.end
