two-pole follower loop for the Tian probe
.param a0=2000 f1=1k f2=1.6meg ro=10k rl=10k cl=1p
.param twopi=6.283185307179586

* AMPLIFIER
Vin inp 0 dc 0
G1 0 n1 inp fb 1m
R1 n1 0 {a0/1m}
C1 n1 0 {1m/(twopi*f1*a0)}
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 {1/(twopi*f2*1k)}
E3 amp 0 n2 0 1
Rout amp out {ro}

* PROBE
* Vprobe runs from the amplifier output (out) to the feedback input (fb), and
* Iprobe pushes current into out. The script relies on exactly this polarity.
Vprobe out fb dc 0 ac 0
Iprobe 0 out dc 0 ac 0

* LOAD
Rload fb 0 {rl}
Cload fb 0 {cl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VOLTAGE INJECTION
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 1 10g
wrdata tian_v.dat v(out) v(fb)

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 10g
wrdata tian_i.dat v(out) v(fb) i(vprobe)
.endc
.end
