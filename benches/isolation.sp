lufmuxbuf isolation of the off channels
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* INPUTS THROUGH THE SOURCE RESISTANCE
* Each off source gets its AC drive in turn below, and sits at 0.8 V otherwise.
Vs0 s0 0 0.8
Vs1 s1 0 dc 0.8 ac 0
Vs2 s2 0 dc 0.8 ac 0
Vs3 s3 0 dc 0.8 ac 0
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s2 in2 10k
Rs3 s3 in3 10k

* CH0 SELECTED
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
save v(out) v(in1) v(in2) v(in3)

* CH1 DRIVEN
alter vs1 acmag=1
ac dec 10 10k 10meg
meas ac out1_100k find vm(out) at=100k
meas ac in1_100k find vm(in1) at=100k
meas ac out1_1m find vm(out) at=1meg
meas ac in1_1m find vm(in1) at=1meg
let iso1_100k = 20*log10(in1_100k/out1_100k)
let iso1_1m = 20*log10(in1_1m/out1_1m)
echo "iso_ch1_100k_db = $&iso1_100k"
echo "iso_ch1_1m_db = $&iso1_1m"
set iso1_100k = "$&iso1_100k"
set iso1_1m = "$&iso1_1m"

* CH2 DRIVEN
alter vs1 acmag=0
alter vs2 acmag=1
ac dec 10 10k 10meg
meas ac out2_100k find vm(out) at=100k
meas ac in2_100k find vm(in2) at=100k
meas ac out2_1m find vm(out) at=1meg
meas ac in2_1m find vm(in2) at=1meg
let iso2_100k = 20*log10(in2_100k/out2_100k)
let iso2_1m = 20*log10(in2_1m/out2_1m)
echo "iso_ch2_100k_db = $&iso2_100k"
echo "iso_ch2_1m_db = $&iso2_1m"
set iso2_100k = "$&iso2_100k"
set iso2_1m = "$&iso2_1m"

* CH3 DRIVEN
alter vs2 acmag=0
alter vs3 acmag=1
ac dec 10 10k 10meg
meas ac out3_100k find vm(out) at=100k
meas ac in3_100k find vm(in3) at=100k
meas ac out3_1m find vm(out) at=1meg
meas ac in3_1m find vm(in3) at=1meg
let iso3_100k = 20*log10(in3_100k/out3_100k)
let iso3_1m = 20*log10(in3_1m/out3_1m)
echo "iso_ch3_100k_db = $&iso3_100k"
echo "iso_ch3_1m_db = $&iso3_1m"

* WORST OF THE THREE
* The shell variables carry the first two results across plots, since each ac run opens a new one.
let low_100k = ($iso1_100k + $iso2_100k - abs($iso1_100k - $iso2_100k)) / 2
let iso_100k = (low_100k + iso3_100k - abs(low_100k - iso3_100k)) / 2
let low_1m = ($iso1_1m + $iso2_1m - abs($iso1_1m - $iso2_1m)) / 2
let iso_1m = (low_1m + iso3_1m - abs(low_1m - iso3_1m)) / 2
echo "iso_100k_db = $&iso_100k"
echo "iso_1m_db = $&iso_1m"
.endc
.end
