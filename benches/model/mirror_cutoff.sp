lufmuxbuf first-stage mirror leaving and regaining its linear range, for the model
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* CH0 SELECTED AT 0.8 V, 200 MV DOWN FOR 20 NS AT 1 US, 0.3 V FROM 2 US
* The pulse cuts the mirror off as the kick of a switch does, and the step holds it off for a whole slew.
Vs0 s0 0 PWL(0 0.8 1u 0.8 1.001u 0.6 1.02u 0.6 1.021u 0.8 2u 0.8 2.001u 0.3)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the pair half and the mirror output that mirror_fingers (measure/output_stage.py) finds go on these two lines
save v(out)
tran 0.2n 3u 0 0.5n
wrdata mirror.dat v(out)
.endc
.end
