lufmuxbuf power-down current of the whole IP with every input held
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* INPUTS AT 0.3 V, 1.3 V AND VDD THROUGH THE SOURCE RESISTANCE
Vs s 0 PWL(0 0.3 5u 0.3 5.01u 1.3 10u 1.3 10.01u {vdd} 15u {vdd} 15.01u 0.3 20u 0.3 20.01u 1.3 25u 1.3 25.01u {vdd})
Rs0 s in0 10k
Rs1 s in1 10k
Rs2 s in2 10k
Rs3 s in3 10k

* EN FALLS AT 1 US, SEL0 AT 15 US
* sel0 is high for the first pass over the inputs and low for the second, because en low must open
* every channel whatever the selects do.
Ven end 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Ren end en 1k
Vsel0 sel0d 0 PWL(0 {vdd} 15u {vdd} 15.001u 0)
Rsel0 sel0d sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k
Vlp lpd 0 {lp*vdd}
Rlp lpd lp 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
save i(Vdd) v(out) v(xdut.bus)
tran 5n 30u
meas tran idd_low avg i(Vdd) from=4u to=5u
meas tran idd_top avg i(Vdd) from=9u to=10u
meas tran idd_vdd avg i(Vdd) from=14u to=15u
meas tran idd_low_off avg i(Vdd) from=19u to=20u
meas tran idd_top_off avg i(Vdd) from=24u to=25u
meas tran idd_vdd_off avg i(Vdd) from=29u to=30u
meas tran out_max max v(out) from=3u to=30u
meas tran bus_end_v find v(xdut.bus) at=30u
let pd_low = max(-1e6*idd_low, -1e6*idd_low_off)
let pd_top = max(-1e6*idd_top, -1e6*idd_top_off)
let pd_vdd = max(-1e6*idd_vdd, -1e6*idd_vdd_off)
let pd_sel = max(max(-1e6*idd_low, -1e6*idd_top), -1e6*idd_vdd)
let pd_nosel = max(max(-1e6*idd_low_off, -1e6*idd_top_off), -1e6*idd_vdd_off)
let pd = max(pd_sel, pd_nosel)
echo "pd_low_ua = $&pd_low"
echo "pd_top_ua = $&pd_top"
echo "pd_vdd_ua = $&pd_vdd"
echo "pd_sel_ua = $&pd_sel"
echo "pd_nosel_ua = $&pd_nosel"
echo "out_max_v = $&out_max"
echo "bus_end_v = $&bus_end_v"
echo "pd_ua = $&pd"
.endc
.end
