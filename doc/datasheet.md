# lufmuxbuf: four-channel buffered analog multiplexer

lufmuxbuf selects one of four slow analog voltages (scaled rails, current-sense outputs and
temperature diodes in the 0.3 to 1.3 V range) and drives the 2 pF sampling capacitor of a housekeeping
ADC on IHP SG13G2. Four sg13_hv transmission gates share one bus into a two-stage Miller follower. The
follower's nulling resistor is an sg13_hv NMOS in triode whose gate is set by a scaled replica of the
second stage, so the resistor follows 1/gm of the output device over process, supply and temperature.
The IP runs from one 2.7 to 3.6 V supply and a 10 uA reference current, and draws 110 uA at tt, or
35 uA in its low-power mode (supply current rows below, extracted core).

```
 in0 --[ch0]--+
 in1 --[ch1]--+-- bus --(+)\
 in2 --[ch2]--+            amp >--+-- out --> ADC 2 pF
 in3 --[ch3]--+     inn --(-)/    |
 sel0..3, en, lp     |  Cc + Rz (triode NMOS)
                     +------------+
 rzbias: replica of M6 sets the Rz gate
 ibias (10 uA) --> bias --> tail, load, cascode and replica currents
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in0 to in3 | input | 0.3 to 1.3 V | channel inputs, from a source of up to 10 kOhm |
| sel0 to sel3 | input | 0 or vdd | one-hot select, high closes the channel |
| en | input | 0 or vdd | high biases the buffer and lets the selects act, low opens every channel and holds out at vss |
| lp | input | 0 or vdd | high selects the low-power mode, every bias current a quarter of nominal |
| ibias | input | about 1.2 V | 10 uA reference current into the IP |
| out | output | 0.3 to 1.3 V | buffer output. With en high and no select it follows the floating bus (0.67 to 3.49 V over the corners, see "Use of en and the selects") |
| vdd, vss | supply | 2.7 to 3.6 V, 0 V | one supply |

## Macro

lufmuxbuf is delivered as one hard macro of 101.9 x 172.8 um (17,605 um2), drawn from the kit's device
cells. The buffer core fills its west side. A vdd and a vss strap of 4 um Metal4 run beside it, and the
four channel cells stand in a column east of them, with the bus down the column's west side into the
core's input. Every pin is a labelled box on the macro's edge, 1 um deep. lef/lufmuxbuf.lef is the
abstract for the chip's floorplan, written from the drawn GDS by `make lef` (layout/lef.py), with every
pin on its own net's metal and all other metal as obstruction.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| in0 | east | Metal2 | y 37.54 to 37.84 |
| in1 | east | Metal2 | y 58.02 to 58.32 |
| in2 | east | Metal2 | y 65.02 to 65.32 |
| in3 | east | Metal2 | y 85.50 to 85.80 |
| en | north | Metal3 | x 93.9 to 94.5 |
| sel0 | north | Metal3 | x 95.5 to 96.1 |
| sel1 | north | Metal3 | x 97.1 to 97.7 |
| sel2 | north | Metal3 | x 98.7 to 99.3 |
| sel3 | north | Metal3 | x 100.3 to 100.9 |
| lp | north | Metal4 | x 61.65 to 62.35 |
| out | west | Metal3 | y 59.53 to 60.53 |
| ibias | west | Metal4 | y 80.08 to 81.08 |
| vdd | south | Metal4 | x 74.5 to 78.5 |
| vss | south | Metal4 | x 79.5 to 83.5 |

Positions are from the origin at the macro's lower-left corner, as in the LEF. The macro ties inn to out
inside, so there is no sense pin.

![Macro layout](layout.png)

The macro from `make layout-png`. doc/layout.md gives the floorplan, the supplies and ties, and the
results of its drawn checks.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 2.7 to 3.6 V |
| Junction temperature | -40 to 125 C |
| Input range | 0.3 to 1.3 V |
| Source resistance | 10 kOhm |
| Load | 2 pF sampling capacitor (2.22 pF cap_cmim in every testbench, so that it stays above 2 pF at the bcs corner) |
| Reference | 10 uA into ibias, with no capacitance added on the ibias line |
| Corners verified | tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V, 125 C), ff_hot (3.6 V, 125 C), ff_cold (3.6 V, -40 C), with rppd and cap_cmim at wcs for ss and at bcs for ff |

## Use of en and the selects

In normal operation en is held high and exactly one select is high. The selects must be driven break
before make, with the old select falling at least 20 ns before the new one rises, because the IP does not
make the break itself. 20 ns is the gap used in every testbench. The settling times below, and the sample
500 ns after the break, hold for that gap. The settling is timed from the break, and the new channel
drives the bus only from its select edge, so a longer gap adds at least the extra gap to the settling
time, and more where out drifts away from the new input while the bus floats and moves towards its idle
level (table below). No testbench runs a longer gap, so with one the sample 500 ns after the break is not
assured. With the 20 ns gap the output settles to 1 mV within 211 ns of the break at the worst corner
(ss_hot), so the ADC can sample 500 ns after the break, one channel every 520 ns. With lp high it settles
within 653 ns (ss_hot), so the ADC waits 1 us.

The opening channel leaves its charge on the bus. With both inputs at the same level the output moves by
up to 209 mV during the break and is back within 1 mV 100 ns after it (kick bench below), well inside the
settling time of a full-range switch.

After en rises, the bias starts and the output follows the floating bus until the first select. The first
select after en settles within 282 ns of its edge at the worst corner (ff_hot, 0.3 V).

With en high and no select high, out follows the floating bus and is not in the 0.3 to 1.3 V range.
20 us after en rises, out rests at the levels below (out_before_v of `signoff sim signoff/lufmuxbuf.toml
first_select --corner CORNER --at vin=0.3,1.3 -j 1` at commit 3fa1f6d, extracted core, schematic channels,
with ch0's input at 0.3 V or 1.3 V and the others at 0.8 V). The idle range is 0.67 to 3.49 V, which at
ff_hot is 0.11 V below vdd.

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| out with no select, ch0 input 0.3 V (V) | 1.20 | 0.67 | 2.52 | 3.49 | 2.06 |
| out with no select, ch0 input 1.3 V (V) | 1.23 | 0.90 | 2.52 | 3.49 | 2.08 |

When en rises with a select already high, the output settles to 1 mV within 359 ns of the en edge at the
worst corner (ss_cold, 1.3 V). On the way it overshoots, to 0.81 V from an input at 0.3 V at ss_cold
(en_select bench at commit 3fa1f6d).

This time is for a reference with no capacitance on the ibias line beyond the pin's own. With en low the
IP opens the reference's only path (the series switch in the bias block), so the reference charges its
line to vdd. When en rises, that charge drains through the bias and holds every mirror above its current
until the line is back near its working level (ibias in the pin table). A capacitance on the line, such
as a pad for an off-chip reference or a filter capacitor, lengthens the wake-up. No testbench puts one
there, so with it out is not assured to be within 1 mV 500 ns after en.

With en low every channel is open, out is held at vss, and the whole IP draws under 10 nA (9.2 nA at
ff_hot).

Unless a paragraph names another run, these figures are from the table below (settling, first select,
en_select, powerdown) and from the kick bench under "Figures beyond the specification", all on the
extracted channels and core.

Two selects high at once short two inputs through two channels and 20 kOhm of source resistance. This
case was not simulated.

## Electrical characteristics

Every row of the specification, with the limit and the minimum, typical and maximum over the five
corners. "Binding" rows are the specification's, "stretch" rows are printed and gate nothing, and "own"
rows are those that the design review added or that the drawn cells made possible. The rows of
signoff/lufmuxbuf.toml simulate the channels and the core as extracted from their layouts, joined by the
schematic top level with the wire loads of bus and out from the macro's extraction. The channel's own row
simulates the extracted channel alone, and the rows whose source is "extracted IP" simulate the whole
extracted macro. The model rows compare the Verilog-A model with those transistors on eight channel
switches. Every row is met except the specification's model row at tt and ff_hot and its lp-high twin at
ss_cold, which stand in signoff/pending with their best figures (doc/model.md).

<!-- spec table: generated by measure/spec_table.py (make datasheet-table), edit the script -->
From `signoff run signoff/lufmuxbuf.toml` and `signoff run signoff/lufmuxbuf_channel.toml` and `signoff run signoff/lufmuxbuf_top.toml` on the sources of commit 01e63bf, over the five corners. Typical is the worse input end at tt, and the worst corner is where the limit is nearest.

| Row | Kind | Limit | Min | Typical | Max | Worst at | Source |
|---|---|---|---|---|---|---|---|
| Follower phase margin, Tian probe, both input ends | binding | at least 55 deg | 61.44 | 65.62 | 68.45 | ff_cold vin=1.3 | extracted channel, extracted core |
| Open-loop DC gain, both input ends | binding | at least 60 dB | 79.6 | 82.01 | 92.98 | ff_hot vin=0.3 | extracted channel, extracted core |
| Settling to 1 mV after a 0.3 to 1.3 V channel switch, each direction | binding | at most 500 ns | 116.3 | 185.6 | 210.8 | ss_hot | extracted channel, extracted core |
| Input-referred offset sigma, untrimmed, both input ends | binding | at most 3 mV | 1.287 | 1.344 | 1.352 | ss_hot vin=1.3, sigma of 30 samples | extracted channel, extracted core |
| Leakage into the buffer input from three off channels at the range ends | binding | at most 2 nA | 0.01777 | not run at tt | 0.03361 | ff_hot vin=0.3 | extracted channel |
| Supply current, reference included | binding | at most 300 uA | 110.4 | 110.4 | 110.4 | tt vin=0.3 | extracted channel, extracted core |
| Channel scan on transistors, worst output error at the end of each dwell, typical corner | binding | at most 10 mV | 0.019 | 0.019 | 0.019 | tt | extracted channel, extracted core |
| Channel scan on transistors, worst output error at the end of each dwell, every corner | binding | at most 10 mV | 0.019 | 0.019 | 0.031 | ff_hot | extracted channel, extracted core |
| Verilog-A model against transistors, 0.1% settling time error | binding | at most 15 % | 5.291 | 17.43 | 17.43 | tt | extracted channel, extracted core and the model |
| Phase-margin spread across corners | stretch | at most 10 deg | 7.008 | 7.008 | 7.008 | tt | extracted channel, extracted core |
| VDD rejection at 100 kHz, both input ends | stretch | at least 40 dB | 62.77 | 63.56 | 64.24 | ss_hot vin=1.3 | extracted channel, extracted core |
| Output with the selected input at 0 V, a rail that is off | own | at most 300 mV | 5.454 | 8.198 | 15.51 | ss_hot | extracted channel, extracted core |
| Settling to 1 mV of the first select after en rises with no channel selected, from the select edge | own | at most 500 ns | 66.06 | 91.24 | 281.9 | ff_hot vin=0.3 | extracted channel, extracted core |
| Settling to 1 mV after en rises with sel0 already high, from the en edge | own | at most 500 ns | 276.8 | 316.8 | 358.6 | ss_cold vin=1.3 | extracted channel, extracted core |
| Integrated output noise from 1 kHz to 100 MHz, ch0 selected at 0.8 V, one LSB of a 12-bit ADC over 1 V | own | at most 250 uV | 115.9 | 134.9 | 160.8 | ff_hot | extracted channel, extracted core |
| Supply current of the whole IP with en low, sel0 high and every input at 0.3 V, 1.3 V and vdd | own | at most 1 uA | 0.0006522 | not run at tt | 0.009162 | ff_hot | extracted channel, extracted core |
| Output error after a 100 us supply ramp with a reference that saturates at vdd | own | at most 10 mV | 0.0018 | 0.0072 | 0.018 | ff_hot | extracted channel, extracted core |
| Sampled voltage on the ADC capacitor behind a transistor switch, error at the end of each sample | own | at most 1 mV | 0.0071 | 0.019 | 0.031 | ff_hot vin=1.3 | extracted channel, extracted core |
| Verilog-A model against transistors, 0.1% settling time error, worst of eight switches, at the corners where the model meets the specification's limit | own | at most 15 % | 5.291 | not run at tt | 14.78 | ff_cold | extracted channel, extracted core and the model |
| Follower phase margin with lp high, Tian probe, both input ends | own | at least 55 deg | 67.42 | 70.34 | 72.65 | ff_cold lp=1 vin=1.3 | extracted channel, extracted core |
| Open-loop DC gain with lp high, both input ends | own | at least 60 dB | 86.53 | 87.63 | 95.78 | ff_cold lp=1 vin=0.3 | extracted channel, extracted core |
| Settling to 1 mV after a 0.3 to 1.3 V channel switch with lp high, each direction, from the break | own | at most 1000 ns | 361.3 | 558.8 | 653.4 | ss_hot lp=1 | extracted channel, extracted core |
| Input-referred offset sigma with lp high, both input ends | own | at most 3 mV | 1.347 | 1.396 | 1.427 | ss_hot lp=1 vin=1.3, sigma of 30 samples | extracted channel, extracted core |
| Supply current with lp high, reference included | own | at most 40 uA | 35.3 | 35.33 | 35.33 | tt lp=1 vin=0.3 | extracted channel, extracted core |
| Output back within 1 mV of its level after lp rises or falls, channel selected, from the lp edge | own | at most 1000 ns | 225.6 | 294.7 | 406.9 | ss_hot vin=1.3 | extracted channel, extracted core |
| Integrated output noise from 1 kHz to 100 MHz with lp high, ch0 selected at 0.8 V | own | at most 250 uV | 106.1 | 123 | 146.8 | ff_hot lp=1 | extracted channel, extracted core |
| Verilog-A model against transistors with lp high, 0.1% settling time error | own | at most 15 % | 7.789 | 8.259 | 15.01 | ss_cold lp=1 | extracted channel, extracted core and the model |
| Phase-margin spread across corners with lp high | own | at most 10 deg | 5.229 | 5.229 | 5.229 | tt lp=1 | extracted channel, extracted core |
| Channel on-resistance at 1.3 V, where the NMOS overdrive is smallest | own | at most 9300 Ohm | 144 | 245.4 | 807.8 | ss_hot | extracted channel |
| Settling to 1 mV after a 0.3 to 1.3 V channel switch, each direction, from the break, extracted macro | own | at most 500 ns | 116.6 | 185.5 | 210.5 | ss_hot | extracted IP |
| Channel scan, worst output error at the end of each dwell, extracted macro | own | at most 10 mV | 0.019 | 0.019 | 0.031 | ff_hot | extracted IP |
| Follower phase margin read from the closed loop of the extracted macro, both input ends | own | at least 58.2 deg | 64.59 | 67.87 | 70.31 | ff_cold vin=1.3 | extracted IP |
| Off-channel isolation at 100 kHz, out below a 1 V off input, ch0 selected at 0.8 V, worst off channel | own | at least 60 dB | 104.6 | 104.8 | 104.9 | ss_hot | extracted IP |
| Off-channel isolation at 1 MHz, out below a 1 V off input, ch0 selected at 0.8 V, worst off channel | own | at least 60 dB | 84.65 | 84.82 | 84.87 | ss_hot | extracted IP |
<!-- end of spec table -->

## Curves

Every curve is drawn by measure/plots.py from the runs named under it (`make datasheet-plots`, and
`make model-scan` for the scan).

![Loop gain at the five corners](loop_gain.png)

Loop gain of the follower at 0.8 V by Tian's double injection, on the extracted core at the five corners
(`signoff sim signoff/lufmuxbuf.toml stb --corner C --at vin=0.8`, run by `make datasheet-plots` on the circuits,
layout and benches of commit 6843568).

![Channel switches, transistors and model](model_switch.png)

The model bench's eight channel switches at tt with lp low, on the extracted core and channels, with the
Verilog-A model on the parameters fitted at the same corner laid over it (`signoff sim
signoff/lufmuxbuf.toml model --corner tt --at lp=0 -j 1` at commit 996c724, drawn by `measure/plots.py
model-switch` as `make datasheet-plots` does).

![Channel scan on the model](model_scan.png)

Settling times of 10,000 channel switches a corner on the model with lp low (`make -j 5 -o model-runs
model-scan` at commit af03ef8, on the model bench runs at commit 996c724). doc/model_scan.md has the table for both modes.
The model's falls with lp low settle up to 17% later than the transistors' at tt (doc/model.md), so the
longest of these times read long there.

![Phase margin, tracking and fixed nulling resistor](pm_tracking.png)

Phase margin at every corner and both input ends, in each mode, with the tracking triode device and with
a fixed rppd of its typical value in the nominal mode (3.0 kOhm), on the schematic (`make fixed-rz` on
the circuits of commit 16c2d64). With lp low the lowest margin is 61.6 deg (ff_cold) with tracking and
61.2 deg (ff_hot) with the fixed rppd, and the spread over the corners is 7.1 deg against 9.7 deg. With lp
high gm6 falls 2.5 to 2.7 times. The tracking device holds Rz*gm6 at 1.8 to 2.3 and 67.7 to 72.5 deg,
while the fixed rppd drops to 0.65 to 0.99 times 1/gm6 and 56.5 to 61.6 deg, 10 to 11 deg below the
tracking device at every corner.

## Low-power mode

lp high selects the low-power mode, in which every bias current is a quarter of nominal and the
reference into ibias stays 10 uA. It may be changed with a channel selected: out leaves its level and is
back within 1 mV 407 ns after the lp edge at the worst corner (ss_hot, 1.3 V). The figures are the rows
with lp high in the table above:

| Figure, lp high | Limit | tt | Worst |
|---|---|---|---|
| Follower phase margin | at least 55 deg | 70.3 deg | 67.4 deg (ff_cold, 1.3 V) |
| Open-loop DC gain | at least 60 dB | 87.6 dB | 86.5 dB (ff_cold, 0.3 V) |
| Settling to 1 mV after a 0.3 to 1.3 V switch, from the break | at most 1000 ns | 559 ns | 653 ns (ss_hot) |
| Offset sigma, 30 samples | at most 3 mV | 1.40 mV | 1.43 mV (ss_hot, 1.3 V) |
| Supply current, reference included | at most 40 uA | 35.3 uA | |
| Integrated output noise, 1 kHz to 100 MHz | at most 250 uV rms | 123 uV | 147 uV (ff_hot) |
| Output back within 1 mV after an lp edge | at most 1000 ns | 295 ns | 407 ns (ss_hot, 1.3 V) |
| Phase-margin spread over the corners | at most 10 deg | | 5.2 deg |
| Model against transistors, 0.1% settling, worst of eight switches | at most 15% | 8.3% | 15.0% (ss_cold), missed |

With lp high the model settles within 15% of the transistors on every switch of the model bench's set at
four corners, and 15.0% at ss_cold on the 50 mV fall (doc/model.md).

![On-resistance over the input range](ron.png)

On-resistance of one channel over the input range at the five corners, on the schematic channel (ron
bench, run by `make datasheet-plots` on the circuits, layout and benches of commit 6843568). The extracted
channel gives the same figures at 0.3, 0.7 and 1.3 V (table under "Figures beyond the specification"),
because the extraction adds no wire resistance.

![Core layout](layout_core.png)

The core layout from `make layout-png`. Its area is 12,698 um2 (73.5 x 172.8 um) in the core's
`signoff run` of the same `.ci/run` as the table. doc/layout.md gives the floorplan.

## Figures beyond the specification

From `make datasheet-figures` on the circuits, layout and benches of commit aaf93be, one `signoff sim` of
one bench at one corner at a time. The channels and the core are extracted from their layouts in every
run, and the top level around them is the schematic with the wire loads of bus and out extracted from
the macro.

On-resistance of a closed channel, with the bus 10 mV below the input (ron bench, extracted channel), in
Ohm:

| Input | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0.3 V | 152 | 146 | 273 | 183 | 106 |
| 0.7 V | 174 | 186 | 356 | 207 | 116 |
| 1.3 V | 245 | 460 | 808 | 269 | 144 |

The NMOS switch carries the range, so the resistance is largest at 1.3 V and the slow, hot corner. With
10 kOhm in front it adds under 10% to the source resistance. The extraction adds no wire resistance, so
these are the schematic's figures too.

Leakage into the bus from three off channels whose inputs sit at 0 V, a rail that is off (leak bench,
extracted channels): 1.24 nA with the bus at 0.3 V and 1.81 nA at 1.3 V at ff_hot, and 0.0006 and
0.001 nA at tt. An input at 0 V is outside the range. The off NMOS then has no reverse gate bias, which
is why this case leaks 30 to 100 times more than the range ends of the leakage row.

Kick when ch0 opens and ch1 closes 20 ns later, with both inputs at the same level (kick bench, extracted
channels and core):

| Figure | Input | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Peak movement of out (mV) | 0.3 V | 186 | 163 | 137 | 188 | 209 |
| Peak movement of out (mV) | 1.3 V | 101 | 56 | 45 | 151 | 160 |
| Peak movement of the bus (mV) | 0.3 V | 358 | 239 | 239 | 423 | 419 |
| Peak movement of the bus (mV) | 1.3 V | 132 | 71 | 70 | 213 | 193 |
| Back within 1 mV after the break (ns) | 0.3 V | 88 | 82 | 100 | 94 | 78 |
| Back within 1 mV after the break (ns) | 1.3 V | 75 | 66 | 74 | 86 | 70 |

The charge comes from the 10 um NMOS switch, so the kick is largest at a low input, where its gate
overdrive is largest, and at the fast corners. The bus moves more than on the schematic channels of
earlier runs, because the drawn top level puts 3.7 fF of wire on the bus where the schematic had an
estimate of 40 fF.

Settling to 1 mV of the first select after en rises (first_select bench, extracted channels and core), in
ns:

| Input | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0.3 V | 91 | 75 | 243 | 282 | 154 |
| 1.3 V | 66 | 77 | 182 | 205 | 81 |

Supply current of the whole IP with en low (powerdown bench, extracted channels and core): 0.65 nA at
ss_cold and 9.2 nA at ff_hot, the largest with every input at 0.3 V, 1.3 V and vdd through 10 kOhm, sel0
high and then low.

Start-up on a slow supply (startup bench, extracted channels and core): after a 100 us ramp of vdd with en
tied high and a reference that falls to zero as ibias nears vdd, the output is within 0.018 mV of its
final value at every corner, and the supply current is 110 to 111 uA.

Supply rejection at 100 kHz (psrr bench, extracted channels and core): 62.8 dB at the worst corner (ss_hot,
1.3 V) and 63.6 to 64.2 dB at tt.

The two figures below are from `signoff sim signoff/lufmuxbuf.toml BENCH --corner CORNER -j 2` (en_select
with `--at vin=0.3,1.3 -j 1`) at commit 3fa1f6d, on the extracted core with schematic channels, and were
not run again on the drawn channels.

Settling to 1 mV after en rises with sel0 already high, from the en edge (en_select bench), and the peak
of out on the way:

| Figure | Input | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Settling (ns) | 0.3 V | 274 | 313 | 308 | 285 | 259 |
| Settling (ns) | 1.3 V | 299 | 339 | 328 | 271 | 297 |
| Peak of out (V) | 0.3 V | 0.72 | 0.81 | 0.68 | 0.62 | 0.76 |
| Peak of out (V) | 1.3 V | 1.46 | 1.53 | 1.42 | 1.39 | 1.49 |

Output noise with ch0 selected at 0.8 V through 10 kOhm and the 2.22 pF load (noise bench, `.noise`
solved with Sparse), integrated from 1 kHz to 100 MHz, and the input-referred density at 100 kHz:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Integrated output noise (uV rms) | 135 | 116 | 146 | 161 | 128 |
| Input-referred density at 100 kHz (nV/rtHz) | 25.7 | 21.9 | 32.2 | 30.9 | 21.2 |
| Share of the rppd devices (%) | 0.46 | 0.47 | 0.48 | 0.44 | 0.46 |

The five largest contributors at tt are the 10 kOhm source resistor of the testbench (19.0%), the Rz
device XMZ (12.1%), two fingers of the mirror device XM4 (5.1% each) and one finger of XM3 (4.7%). The
extraction renumbers the devices, so they are named here by their nets.

## Model

A Verilog-A model of the whole IP (models/lufmuxbuf.va) carries two poles and one fitted zero, the first
stage's mirror as a state of its own with its cut-off, the slew rates, a second stage whose speed follows
M6's current, the offset, the on-resistance, the off channels' leakage and the charge that an opening
channel leaves on the bus. The model bench fits its parameters to the extracted core and channels at
each corner and compares the settling to 1 mV of eight channel switches (full range, both half ranges
and 50 mV at mid range, each way). The model meets 15% on 77 of the 80 switches over the corners and
modes, and misses on the lp-low falls at tt (17.4%), the 50 mV rise at ff_hot with lp low (16.3%) and
the 50 mV fall at ss_cold with lp high (15.0%), model bench at commit 996c724. The fitted zero is a
right-half-plane zero (fz = -142 MHz at tt with lp low), an effective value, while the nulling
resistor's own zero lies at +55.9 MHz there; the bench prints both. doc/model.md gives the equations,
the fits and the agreement, and doc/model_scan.md the long channel scans run on it in both modes.

## Not run

- Two selects high at once, and an input above the range or at vdd.
- Mismatch of the channels. The offset row runs mismatch of the core only.
- The rows of signoff/lufmuxbuf.toml on the whole extracted macro. They simulate the top level as a
  schematic around the extracted channels and core, with the bus and out wire loads that the macro's
  extraction gives. Only settling, the channel scan, the closed-loop margin and the isolation run on the
  whole extracted macro.
- Noise in a transient. The noise rows come from .noise at one operating point (ch0 at 0.8 V), and the
  offset and settling rows are noiseless transient and operating-point runs.
- Junction bias of the off channels in power-down.
