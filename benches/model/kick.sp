lufmuxbuf bus step when the selected channel opens
.include circuits/lufmuxbuf_core.spice
.include circuits/lufmuxbuf_channel.spice

Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* CH0 AT VIN OPENS AT 1 US, NO CHANNEL FOLLOWS
Vs0 s0 0 {vin}
Vs1 s1 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k
Ven end 0 {vdd}
Ren end en 1k
Rlp 0 lp 1k
Vsel0 sel0d 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rsel0 sel0d sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k
Xch0 in0 bus sel0 en vdd 0 lufmuxbuf_channel
Xch1 in1 bus sel1 en vdd 0 lufmuxbuf_channel
Xch2 in2 bus sel2 en vdd 0 lufmuxbuf_channel
Xch3 in3 bus sel3 en vdd 0 lufmuxbuf_channel
Xwires bus out 0 lufmuxbuf_wires                  ; the top level's wire loads

Xcore bus out out ibias en lp vdd 0 lufmuxbuf_core
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
save v(bus)
* The charge that the switch edge leaves depends on the order in which its two devices turn off, so
* the edge needs a fine step. At 1 ns the kick at 1.3 V came out 37% under its value at 0.05 ns.
tran 0.05n 1.03u 0 0.05n
* the step is read 15 ns after the select edge, near the end of a 20 ns break
meas tran bus_closed find v(bus) at=0.99u
meas tran bus_open find v(bus) at=1.015u
let kick_v = bus_open - bus_closed
echo "kick_bus_v = $&kick_v"
.endc
.end
