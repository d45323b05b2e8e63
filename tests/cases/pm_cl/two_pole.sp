two-pole follower read from its closed loop
.param a0=10k f1=1k f2=20meg
.param twopi=6.283185307179586

* FOLLOWER
* The bus sits behind the source resistance and a bus capacitance, so v(xdut.bus) differs
* from the source at high frequency as it does in the IP.
.subckt follower in out
Rsource in bus 10k
Cbus bus 0 50f
G1 0 n1 bus out 1m
R1 n1 0 {a0/1m}
C1 n1 0 {1m/(twopi*f1*a0)}
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 {1/(twopi*f2*1k)}
E3 out 0 n2 0 1
.ends follower

Vin in 0 dc 0 ac 1
Xdut in out follower
Cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 10g
let error = v(xdut.bus) - v(out)
wrdata pm_cl.dat v(out) v(xdut.bus) error
.endc
.end
