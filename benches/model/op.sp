lufmuxbuf operating point for the model offset and supply current
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* SUPPLY AND REFERENCE
* Vsupply carries the IP's own supply current, the reference is fed beside it.
Vdd vdd 0 {vdd}
Vsupply vdd vddip 0
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* CH0 SELECTED AT VIN
Vs0 s0 0 {vin}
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

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vddip 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
op
let out_v = v(out)
let in_v = v(s0)
let supply_a = i(Vsupply)
echo "op_out_v = $&out_v"
echo "op_in_v = $&in_v"
echo "op_supply_a = $&supply_a"
.endc
.end
