lufmuxbuf_core follower loop gain with a Tian probe
.include circuits/lufmuxbuf_core.spice
.param lp=0

Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)
Ven end 0 {vdd}
Ren end en 1k
Vlp lpd 0 {lp*vdd}
Rlp lpd lp 1k

* INPUT THROUGH THE SOURCE RESISTANCE
Vs s 0 {vin}
Rs s inp 10k

* FOLLOWER BROKEN AT INN
Xcore inp fb out ibias en lp vdd 0 lufmuxbuf_core
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs
Vprobe out fb dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* TIAN DOUBLE INJECTION
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 1 10g
wrdata tian_v.dat v(out) v(fb)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 10g
wrdata tian_i.dat v(out) v(fb) i(vprobe)
.endc
.end
