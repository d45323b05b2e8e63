lufmuxbuf power-down current with the buffer input held
.include circuits/lufmuxbuf_core.spice
.param lp=0

Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* BUFFER INPUT AT 0.3 V, 1.3 V AND VDD
* The core is driven directly here because every channel is open with en low, and only a
* bench source can hold the bus at a level.
Vbus busd 0 PWL(0 0.3 5u 0.3 5.01u 1.3 10u 1.3 10.01u {vdd})
Rbus busd bus 10k

* EN FALLS AT 1 US
Ven end 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Ren end en 1k
Vlp lpd 0 {lp*vdd}
Rlp lpd lp 1k

Xcore bus out out ibias en lp vdd 0 lufmuxbuf_core
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
save i(Vdd) v(out) v(ibias)
tran 5n 15u
meas tran idd_low avg i(Vdd) from=4u to=5u
meas tran idd_top avg i(Vdd) from=9u to=10u
meas tran idd_vdd avg i(Vdd) from=14u to=15u
meas tran out_max max v(out) from=3u to=15u
let pd_low = -1e6*idd_low
let pd_top = -1e6*idd_top
let pd_vdd = -1e6*idd_vdd
let pd = max(max(pd_low, pd_top), pd_vdd)
echo "pd_low_ua = $&pd_low"
echo "pd_top_ua = $&pd_top"
echo "pd_vdd_ua = $&pd_vdd"
echo "out_max_v = $&out_max"
echo "pd_ua = $&pd"
.endc
.end
