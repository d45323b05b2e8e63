lufmuxbuf slew rate from a full-range step at the selected input
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* CH0 SELECTED, 0.3 TO 1.3 V AT 1 US AND BACK AT 2.5 US
Vs0 s0 0 PWL(0 0.3 1u 0.3 1.001u 1.3 2.5u 1.3 2.501u 0.3)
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
Vload out load 0                                  ; the current the IP gives its load
XCload load 0 cap_cmim w=38.47u l=38.47u          ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* benches/model.py adds the M6 fingers of the netlist to these two lines
save v(out) v(s0) i(Vload)
tran 0.5n 4u 0 1n
wrdata slew.dat v(out) v(s0) i(Vload)
.endc
.end
