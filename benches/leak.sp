* leakage into the bus from three off channels
.include circuits/lufmuxbuf_channel.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vsel sel_src 0 0
Rsel sel_src sel 1k
Ven en_src 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
Ren en_src en 1k

* INPUTS AT THE FAR RANGE END
Vin1 src1 0 {1.6 - vin}
Vin2 src2 0 {1.6 - vin}
Vin3 src3 0 {1.6 - vin}
Rin1 src1 in1 10k
Rin2 src2 in2 10k
Rin3 src3 in3 10k

* BUS HELD AT VIN
Vbus bus 0 {vin}

X1 in1 bus sel en vdd 0 lufmuxbuf_channel
X2 in2 bus sel en vdd 0 lufmuxbuf_channel
X3 in3 bus sel en vdd 0 lufmuxbuf_channel

* THREE OFF CHANNELS WITH THEIR INPUTS AT 0 V
* An input whose rail is off sits at 0 V, below the range. The NMOS switch then has no
* reverse gate-source bias, so it leaks far more than at the range ends.
Vzero zero 0 0
Rzero4 zero in4 10k
Rzero5 zero in5 10k
Rzero6 zero in6 10k
Vbus0 bus0 0 {vin}
X4 in4 bus0 sel en vdd 0 lufmuxbuf_channel
X5 in5 bus0 sel en vdd 0 lufmuxbuf_channel
X6 in6 bus0 sel en vdd 0 lufmuxbuf_channel

.control
set num_threads=1
save i(Vbus) i(Vbus0)
tran 1n 2u

* Each window opens 0.5 us after the start or the en edge, so the charge from the edge has died away.
meas tran bus_low avg i(Vbus) from=0.5u to=1u
meas tran bus_high avg i(Vbus) from=1.5u to=2u
let leak_low = abs(bus_low) * 1e9
let leak_high = abs(bus_high) * 1e9
let leak = (leak_low + leak_high + abs(leak_low - leak_high)) / 2
meas tran zero_low avg i(Vbus0) from=0.5u to=1u
meas tran zero_high avg i(Vbus0) from=1.5u to=2u
let leak_zero_low = abs(zero_low) * 1e9
let leak_zero_high = abs(zero_high) * 1e9
let leak_zero = (leak_zero_low + leak_zero_high + abs(leak_zero_low - leak_zero_high)) / 2
echo "leak_en_low_na = $&leak_low"
echo "leak_en_high_na = $&leak_high"
echo "leak_na = $&leak"
echo "leak_zero_na = $&leak_zero"
.endc
.end
