lufmuxbuf channel on-resistance over the input range
.include circuits/lufmuxbuf_channel.spice

Vdd vdd 0 {vdd}
Vsel sel 0 {vdd}
Ven en 0 {vdd}

* BUS 10 MV BELOW THE INPUT
Vin in 0 0.8
Bbus bus 0 V = v(in) - 0.01

X1 in bus sel en vdd 0 lufmuxbuf_channel

.control
set num_threads=1
dc Vin 0.3 1.3 0.2
let ron = 0.01/abs(i(Vin))
* sweep points 0.3, 0.5, 0.7, 0.9, 1.1 and 1.3 V
let ron_03 = ron[0]
let ron_07 = ron[2]
let ron_13 = ron[5]
let ron_max = vecmax(ron)
echo "ron_03_ohm = $&ron_03"
echo "ron_07_ohm = $&ron_07"
echo "ron_13_ohm = $&ron_13"
echo "ron_max_ohm = $&ron_max"

* CURVE FOR THE DATASHEET
* A second, finer sweep, so the figures above keep their six points.
set wr_singlescale
set wr_vecnames
dc Vin 0.3 1.3 0.01
let ron_curve = 0.01/abs(i(Vin))
wrdata ron.dat ron_curve
.endc
.end
