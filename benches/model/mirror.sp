lufmuxbuf follower mirror node in the loop, for the third pole of the model
.include circuits/lufmuxbuf_core.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* FOUR CHANNELS ON THE BUS, CH0 AT VIN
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
Xch0 in0 bus sel0 en vdd 0 lufmuxbuf_channel
Xch1 in1 bus sel1 en vdd 0 lufmuxbuf_channel
Xch2 in2 bus sel2 en vdd 0 lufmuxbuf_channel
Xch3 in3 bus sel3 en vdd 0 lufmuxbuf_channel
Xwires bus out 0 lufmuxbuf_wires                  ; the top level's wire loads

* FOLLOWER DRIVEN AT INN
* The voltage injection of the loop deck, so the mirror sees the loop's own loading.
Xcore bus fb out ibias en lp vdd 0 lufmuxbuf_core
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs
Vprobe out fb dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 10g

* MIRROR AND TAIL NODES
* benches/model.py names the nodes that it finds in the netlist on this line
wrdata mirror.dat v(fb)
.endc
.end
