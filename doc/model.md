# Verilog-A model

The model (models/lufmuxbuf.va, module `lufmuxbuf_va`) stands in for the transistor top level in the
long channel-scan records, where the transistors are too slow. It has the ports of `lufmuxbuf` in the
same order, and it is compiled with OpenVAF by `make model` into build/models/lufmuxbuf.osdi. The
configuration hands the compiled file to signoff (`[spice] osdi`), and scripts outside signoff load it
with `pre_osdi` inside `.control`. The instance is an N line.

## Equations

The follower closes unity feedback around

    A(s) = a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)) * (1 + s tmirror/2) / (1 + s tmirror),   w = 2 pi f

with its input at `V(bus) + vos`, so at DC the output is `A/(1 + A) (V(bus) + vos)`. The last factor is
the doublet of the first stage's mirror, which the model carries as a state of its own (below). A
negative fz is a right-half-plane zero. The fitted zero is one at every corner, also with the doublet
taken out of the loop (fz = -142 MHz at tt with lp low, against -106 MHz for the loop as a whole, in
the bench runs of attempt 10 and of commit 3f1a6bb under "Attempts"),
because the loop has more lag near the crossover than two poles and the doublet carry, and the fit
takes it up as a right-half-plane zero, which also lags. It is therefore not the left-half-plane zero
that the nulling resistor places to cancel the second pole.

The model is built as the Miller amplifier is. The first stage turns the error into a rate, `wp1 (a0
error - out)`, which is clipped by `x/(1 + x^4)^(1/4)` at sr_rise going up and sr_fall going down, as the
tail current clips the current into the Miller capacitor. The clip is written as its inverse on an
internal node, which keeps the DC solution linear. The second stage passes that rate to the output slope
through `(1 + s tz)/(1 + s tp2)`, written as `tz/tp2` times the rate plus `1 - tz/tp2` times a lag of the
rate, so no time derivative of the rate is taken. The output is the integral of the slope, behind 1 Ohm.
A large step therefore ramps the output at the slew rates, and a small one sees the linear A(s).

The first stage's current is the pair half on the bus side less the mirror's output side. The
mirror's current, over its rest value, is a state `mu` that follows the other pair half, which feeds
its diode, by the law of a diode in strong inversion:

    mu*          = 1 + rate/limit,   limit = (sr_rise + sr_fall)/2, floored at 0
    d(mu)/dt     = sqrt(mu) (mu* - mu) / tmirror
    rate into M6 = rate + limit/2 (mu - mu*)

where rate is the clipped rate of the first stage. In small signal this is the doublet above. A slew or
a channel's kick cuts the mirror off, and as the pair comes back to balance the mirror comes back
late and holds the M6 gate away from rest, so the output goes on in the direction it was moving. Both
`mu` and `mu*` have smooth floors near zero, and the node holds `mu - 1`, so the operating point's cold
start is the rest point.

The second stage is fast or slow with M6. M6's current is im6 at rest, and it gives up what the output
delivers to its load and what the capacitance inside the IP (the Miller capacitor, the output wiring and
junctions) takes as the output moves:

    I6  = im6 - I(out) - cmiller dV(out)/dt
    lag = tp2 + tm6 (sqrt(im6/I6) - 1)

The whole second stage, pole and zero, is scaled in time by `lag/tp2`, since both follow 1/gm6, and gm6
goes as the square root of M6's current. A rising output takes current from M6, so its second stage
turns slowly at the start of a slew and carries the slope past the end, where the transistors overshoot
by 28 mV at tt. A falling output gives M6 current, so it turns at once and lands with no ringing. The
share `I6/im6` is kept above about 0.05 and the lag above about a twentieth of tp2, both by smooth
floors. The 2.22 pF load of the benches is the load the parameters are taken with.

A channel conducts `on_k / ron(V(in_k))` between its input and the bus, where

    ron(v) = ron0 + ron1 v + ron2 v^2, floored at 1 Ohm
    on_k   = logistic((V(sel_k) - V(vdd)/2) / vlogic) * logistic((V(en) - V(vdd)/2) / vlogic)

A channel that opens leaves the charge `q(V(in_k))` on the bus, and takes it back as it closes:

    I(into bus) = -q(V(in_k)) d(on_k)/dt

where q(v) is the quadratic through qkick_low at 0.3 V, qkick_mid at 0.8 V and qkick_high at 1.3 V.

Every open channel, weighted by `1 - on_k`, puts into the bus a current that runs linearly from
ileak_low at 0.3 V to ileak_high at 1.3 V and beyond. The bus has cbus to vss and the simulator's gmin,
and the buffer input draws no current. With en high, iq flows from vdd to vss. With en low the output
is pulled to vss, the integrator decays to zero at wp2, and no supply current flows. The ibias pin is
rbias to vss. Every select and enable level is taken against vss.

The lp pin selects between two sets of follower parameters. With `low = logistic((V(lp) - V(vdd)/2) /
vlogic)`, a0, fp1, the slew rates, vos, iq, im6 and cmiller move linearly from their own value to their
`_lp` value, and the second pole, tm6 and the zero move as time constants, `tp2 = (1 - low)/wp2 + low/wp2_lp` and the same
for the zero. A zero whose sign differs between the two sets therefore never passes through an infinite
frequency. The channel, bus and kick parameters are the same in both modes, because the low-power mode
only scales the bias of the buffer.

## Parameters

The model bench (`model` in signoff/lufmuxbuf.toml, benches/model.py) takes every parameter at each
corner from simulations of the extracted core and channels at that corner.

| Name | Unit | Meaning | Taken from |
|---|---|---|---|
| a0, fp1, fz | V/V, Hz | loop gain A(s) | Tian loop gain of the follower at 0.8 V (benches/stb.sp) over the mirror's doublet, fitted |
| fp2 | Hz | second pole at rest | the same loop with the M6 probe and no load (benches/model/second_stage.sp), over the doublet, fitted to its closed loop up to twice the crossover with a0, fp1 and fz held |
| tmirror | s | recovery of the first stage's mirror, above 0 and at most 1 us | pair half and mirror output side in benches/model/mirror_cutoff.sp, which cuts the mirror off with a 200 mV, 20 ns pulse and with a 500 mV step at the input; least squares of the law above from 1 to 3 us |
| sr_rise, sr_fall | V/s | output slew rates | 20 to 80 % slope of a 0.3 to 1.3 V step at the selected input (benches/model/slew.sp) |
| vos | V | input offset | operating point at 0.8 V, `vout (1 + 1/a0) - vin` (benches/model/op.sp) |
| iq | A | supply current with en high | the same operating point, reference excluded |
| im6 | A | M6's current at rest, above 0 and at most 1 mA | sum of the drain currents of M6's fingers at the operating point of the second-stage deck with no load |
| tm6 | s | growth of the second stage's lag, 0 to 1 us | the second-stage deck with the output sourcing 1/3 and 2/3 of im6 and sinking the same; the lag of each, fitted to its closed loop with the second stage scaled as a whole, then the least-squares tm6 of the law through the rest point, all on the loop with the doublet left in |
| cmiller | F | capacitance that M6 charges inside the IP, 0 to 100 pF | slew deck: rest M6 current less M6's current and the output current, over the slope, from 20 to 80 % of each step, mean of the two |
| ron0, ron1, ron2 | Ohm, Ohm/V, Ohm/V^2 | on-resistance of a selected channel | quadratic through 0.3, 0.7 and 1.3 V of the ron bench |
| ileak_low, ileak_high | A | current into the bus from one open channel | leak bench at 0.3 V and 1.3 V, en high, a third of the three channels' current |
| cbus | F | bus capacitance | mean of Im(Y)/(2 pi f) from 1 to 3 MHz at the bus, follower closed (benches/model/cbus.sp) |
| qkick_low, qkick_mid, qkick_high | C | charge left on the bus by an opening channel | bus step 15 ns after ch0 opens at 0.3, 0.8 and 1.3 V, times cbus (benches/model/kick.sp, at a step of at most 0.05 ns) |
| a0_lp, fp1_lp, fp2_lp, fz_lp, sr_rise_lp, sr_fall_lp, vos_lp, iq_lp, im6_lp, tm6_lp, cmiller_lp, tmirror_lp | as above | the same with lp high | the same benches with lp high |
| rbias | Ohm | load of the ibias pin | default 100 kOhm, not fitted |
| vlogic | V | smoothing of the select and enable thresholds | default 0.05 V, not fitted |

Every parameter has a range, and a value outside it stops the run with "out of bounds".

`loop_fit` in measure/model_fit.py fits the rational form above to the complex loop gain by Levy's
linear least squares, followed by Sanathanan-Koerner reweighting, with each point weighted by 1/|T| so
that the error is relative. The band runs from the lowest frequency to where |T| falls to 0.1. The fit
stops with an error when the poles come out complex or in the right half plane.

M6's current is not seen at any pin, since the Miller capacitor's current returns inside the IP, so the
bench probes it. `sink_fingers` in measure/output_stage.py finds, in the netlist that signoff hands the
bench, the group of sg13_hv_nmos devices under one gate that joins the core's out to its vss with the
largest total width, in the flat extracted core or below the schematic's subcircuits, and the decks save
the kit's `ids` of each finger. `closed_loop_lag` fits tp2 with the zero held, by linear least squares on
1/T weighted by |T/(1 + T)|^4, which is the closed loop's own error. `scaled_closed_loop_lag` fits the lag
of a second stage whose zero keeps its ratio to the pole, by a scan and a golden section.
`second_stage_law` takes tm6 through the rest point and stops when the lag does not grow as M6's current
falls. `inner_capacitance` stops when M6 does not give current to the inside during a slew.
`mirror_time_constant` fits tmirror on the fingers that `mirror_fingers` in measure/output_stage.py
finds, and stops when the mirror never leaves its linear range or does not follow the pair.
`mirror_doublet` gives the doublet by which the loop and the rest point's closed loop are divided before
their fits. The growth tm6 is fitted on the whole loop, because with the doublet taken out the lag with
the output sinking 2/3 of im6 falls to the end of its scan (30 ps) with lp high at tt, while the growth
itself changes little. The lags of the four loads less the rest lag run from -2.89 to +8.58 ns with the
doublet out and from -3.39 to +8.59 ns with it in (tt, lp low, tmirror 2.64 ns; the loop records of
`signoff sim signoff/lufmuxbuf.toml model --corner tt --at lp=0 -j 1` at commit 3f1a6bb, extracted core,
refitted by a throw-away script).

Beside the fitted zero, the bench prints the zero that the nulling resistor places with Cc. With Rz
above 1/gm6 it lies in the left half plane at

    fz = gm6 / (2 pi Cc (Rz gm6 - 1))

and it is negative in the right half plane, as the model's fz is. `nulling_zero` in benches/model.py
reads the three from the operating point of the loop at 0.8 V (benches/model/zero.sp). gm6 is the sum
of the kit's gm over M6's fingers, Rz is 1/gds of the sg13_hv_nmos that joins the Miller capacitor's
other plate to M6's gate (XMZ, summed over its fingers), and Cc is the capacitance of the cap_cmim
between out and that plate. `nulling_parts` in measure/output_stage.py finds these devices in the
netlist that signoff hands the bench, and stops when one is missing or the capacitor on out reaches more
than one other net. The figures are nulling_gm6_us, nulling_rz_ohm, nulling_cc_pf and nulling_fz_mhz,
and the same with `_lp`. No row reads them. model_parameters.json keeps them under `nulling_zero`, with
the fitted zero of the same mode as fz_fitted.

| Corner | lp | gm6 (uS) | Rz (Ohm) | Cc (pF) | Rz gm6 | fz expected (MHz) | fz fitted (MHz) | fp2 fitted (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | low | 714.0 | 2980 | 1.801 | 2.13 | +55.9 | -142.1 | 48.0 |
| tt | high | 277.5 | 7373 | 1.801 | 2.05 | +23.4 | -85.6 | 21.1 |
| ss_cold | low | 780.2 | 2860 | 1.980 | 2.23 | +50.9 | -148.3 | 56.0 |
| ss_cold | high | 314.7 | 7114 | 1.980 | 2.24 | +20.4 | -78.6 | 28.3 |
| ss_hot | low | 577.9 | 3473 | 1.982 | 2.01 | +46.1 | -134.8 | 37.2 |
| ss_hot | high | 218.1 | 8475 | 1.982 | 1.85 | +20.6 | -103.1 | 13.9 |
| ff_hot | low | 603.0 | 3300 | 1.622 | 1.99 | +59.8 | -127.4 | 38.0 |
| ff_hot | high | 225.4 | 8091 | 1.622 | 1.82 | +26.8 | -83.6 | 15.0 |
| ff_cold | low | 817.9 | 2706 | 1.621 | 2.21 | +66.2 | -146.8 | 53.9 |
| ff_cold | high | 327.5 | 6742 | 1.621 | 2.21 | +26.6 | -78.8 | 27.1 |

The operating points are those of the zero deck on the header and extracted netlist of each run of
`signoff sim signoff/lufmuxbuf.toml model --corner CORNER --at lp=N -j 1` at commit 996c724, through the
bench's own `nulling_zero` in a throw-away driver, and the fitted figures are those runs' own. The
nulling zero lies at 20 to 66 MHz in the left half plane, while the fit with the mirror's doublet taken
out still puts its zero at -79 to -148 MHz in the right half plane. The model's zero therefore does not
stand for the nulling resistor. Near the crossover the nulling zero nearly cancels the second stage's
own pole. We read what is left as lag from the pole that Rz makes with the capacitance at M6's gate and
from the second stage's parasitics, which a fit with one pole and one zero beside the doublet takes up as a
right-half-plane zero. We have not separated those two further. A fit with fz held at the nulling value gave 4.9% rms and 34% worst error on the
tt loop (the third-pole branch of the model, commit 4a5e876), so the zero stays a fitted, effective
value. Rz gm6 stays between 1.82 and 2.24 over the corners and modes, as the replica sets it.

Scripts that drive the model build their deck lines with measure/model_deck.py. ngspice only warns
about a misspelled `.model` parameter and runs an N line with a missing node, so `model_card` refuses
any name that the source does not declare, `instance_line` refuses anything but 14 nodes, and
`check_log` fails on the warnings and errors that ngspice lets through with exit code 0. A 1 mV
settling run of the model alone needs a step of at most 1 ns (tmax 1n), and a transistor record whose
switch edges matter needs 50 ps.

## Agreement with the transistors

The bench runs one record of channel switches (benches/model/switches.sp) on the transistors and on the
model, in the fixture of the settle bench: 10 kOhm sources, selects and en driven through 1 kOhm with 1 ns
edges, and the 2.22 pF cap_cmim load. The inputs sit at 0.3, 1.3, 0.8 and 0.85 V, and the selects walk
0, 1, 0, 2, 1, 2, 3, 2, 0 with a 20 ns break before make, which gives every switch of the set once in each
direction:

| Switch | Between | Step |
|---|---|---|
| full | 0.3 and 1.3 V | 1 V |
| half_low | 0.3 and 0.8 V | 0.5 V |
| half_high | 0.8 and 1.3 V | 0.5 V |
| mid | 0.8 and 0.85 V | 50 mV |

A channel stays selected for 500 ns with lp low and 1 us with lp high, since the slowest full switch on
the transistors takes 211 ns and 653 ns (ss_hot, in the tables below). Every switch is timed from the
break until out stays within 1 mV of its final value, which is 0.1% of the 1 V input range and the same
band for every switch. The error of a switch is |model - transistors| / transistors, and
`settle_error_pct` is the worst over the set. The bench prints the two times and the error of each switch
(for example `settle_transistor_mid_fall_ns`, `settle_model_mid_fall_ns` and `settle_error_mid_fall_pct`),
so a miss names its switch. The specification's limit on `settle_error_pct` is 15% at every corner.

The switch deck caps the time step at 50 ps, because the charge that a select edge leaves on the bus
depends on the order in which the channel's two devices turn off inside the 1 ns edge (see "The
break, on the transistors and on the model"). The transistor record of the set at ss_cold with lp high
gave the 50 mV fall in 88.7, 31.5, 42.3 and 48.1 ns at a step of at most 1, 0.2, 0.1 and 0.05 ns, and
every other switch within 1.6 ns between 0.1 and 0.05 ns (throw-away copies of the transistor switch
deck of the run below). That fall ends with a 1.4 mV undershoot, which the band cuts near its peak, so
its time still moves with the step and with any small change of the circuit. The transistor half of
the bench takes about 5 minutes with lp high at this step.

From `signoff sim signoff/lufmuxbuf.toml model --corner CORNER --at lp=N -j 1` at commit 996c724
(extracted core and channels, and the model), transistors / model in ns and the error of each switch:

| Switch, lp low | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| full_rise | 185.8 / 183.7 / 1.1% | 191.2 / 189.8 / 0.7% | 211.0 / 208.5 / 1.2% | 193.9 / 201.9 / 4.2% | 176.4 / 180.7 / 2.4% |
| full_fall | 118.5 / 134.2 / 13.2% | 138.4 / 134.5 / 2.8% | 151.0 / 149.3 / 1.2% | 131.6 / 132.8 / 0.9% | 111.0 / 116.6 / 5.1% |
| half_low_rise | 137.2 / 134.5 / 2.0% | 137.9 / 136.1 / 1.3% | 156.7 / 153.8 / 1.9% | 150.4 / 156.8 / 4.2% | 131.5 / 136.5 / 3.8% |
| half_low_fall | 73.9 / 86.2 / 16.6% | 85.6 / 79.5 / 7.1% | 99.5 / 94.2 / 5.3% | 91.6 / 91.0 / 0.7% | 72.1 / 76.0 / 5.3% |
| half_high_rise | 134.7 / 133.6 / 0.8% | 132.5 / 132.1 / 0.3% | 152.3 / 149.6 / 1.7% | 149.7 / 156.4 / 4.4% | 131.9 / 136.3 / 3.3% |
| half_high_fall | 75.6 / 88.8 / 17.4% | 89.1 / 85.0 / 4.6% | 103.0 / 99.3 / 3.6% | 93.7 / 92.3 / 1.5% | 73.9 / 76.6 / 3.5% |
| mid_rise | 90.0 / 87.9 / 2.3% | 82.7 / 81.4 / 1.6% | 101.6 / 97.8 / 3.8% | 95.8 / 111.3 / 16.3% | 91.4 / 94.6 / 3.5% |
| mid_fall | 79.6 / 77.4 / 2.9% | 68.6 / 67.4 / 1.8% | 80.6 / 79.6 / 1.2% | 87.8 / 84.7 / 3.5% | 72.0 / 82.7 / 14.8% |
| settle_error_pct | **17.43%** | 7.11% | 5.29% | **16.25%** | 14.78% |

| Switch, lp high | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| full_rise | 559.2 / 546.5 / 2.3% | 580.5 / 572.3 / 1.4% | 653.5 / 640.5 / 2.0% | 544.0 / 531.6 / 2.3% | 489.6 / 477.1 / 2.6% |
| full_fall | 429.6 / 437.7 / 1.9% | 473.6 / 477.2 / 0.8% | 515.8 / 526.4 / 2.1% | 382.5 / 397.4 / 3.9% | 361.3 / 369.5 / 2.3% |
| half_low_rise | 366.9 / 354.4 / 3.4% | 369.4 / 362.2 / 2.0% | 439.8 / 427.2 / 2.9% | 369.1 / 356.0 / 3.5% | 316.3 / 304.3 / 3.8% |
| half_low_fall | 258.1 / 257.5 / 0.3% | 278.7 / 276.5 / 0.8% | 321.2 / 321.6 / 0.1% | 234.0 / 235.1 / 0.4% | 210.5 / 208.4 / 1.0% |
| half_high_rise | 364.3 / 354.3 / 2.7% | 366.6 / 361.9 / 1.3% | 437.4 / 425.9 / 2.6% | 367.6 / 356.0 / 3.2% | 313.1 / 304.3 / 2.8% |
| half_high_fall | 256.7 / 257.7 / 0.4% | 280.9 / 279.2 / 0.6% | 327.4 / 326.9 / 0.2% | 233.0 / 235.2 / 0.9% | 207.1 / 208.4 / 0.6% |
| mid_rise | 179.5 / 164.7 / 8.3% | 161.7 / 151.4 / 6.4% | 217.6 / 202.5 / 6.9% | 205.1 / 189.2 / 7.8% | 152.2 / 139.3 / 8.5% |
| mid_fall | 96.4 / 90.1 / 6.5% | 48.1 / 55.3 / 15.0% | 62.8 / 69.4 / 10.5% | 118.7 / 116.3 / 2.0% | 79.8 / 77.7 / 2.7% |
| settle_error_pct | 8.26% | **15.01%** | 10.51% | 7.79% | 8.51% |

The model meets 15% on 77 of the 80 switches. The row misses at three of the ten corners and modes,
and both rows stand in signoff/pending with these figures:

- tt with lp low, the half-range falls (17.4% and 16.6%) and the full fall (13.2%). The model's falls
  end with 1.2 to 1.4 mV of undershoot against 0.6 to 0.7 mV on the transistors, so its half-range
  falls leave the band once more before they settle, and its full fall runs about 20 mV behind from 5
  ns after the new channel closes. This is the mirror's slow return after a fall, which the square-root
  law overstates with lp low.
- ff_hot with lp low, the 50 mV rise (16.3%). The break drops the output about 240 mV under its final
  value, and the model overshoots more on the way back (31.0 against 24.2 mV in attempt 10's run).
- ss_cold with lp high, the 50 mV fall (15.0%), whose transistor time depends on where the band cuts a
  1.4 mV undershoot, as above.

The row `model_held` of our own holds the same figure with lp low at ss_cold, ss_hot and ff_cold, where
the model meets 15%, so that a regression there fails CI and the planted faults in the model and in the
replica have a row that passes without them.

The same runs give tm6 from 10.0 ns (ff_cold) to 16.7 ns (ss_hot) with lp low and 27.0 to 54.7 ns with lp
high, tmirror from 2.42 to 3.14 ns with lp low and 5.25 to 7.35 ns with lp high, im6 of 60.1 to 60.2 uA,
and cmiller of 1.93 pF at the ff corners and 2.30 pF at the ss corners, which follows the corners of the
MIM capacitor.

### The asymmetry on the transistors

When the channels were drawn, the model row missed at tt (16.48%, `signoff sim signoff/lufmuxbuf.toml model
--at lp=0 -j 4` at commit aaf93be, extracted core and channels), with the fall 16% late. We read the inner
nodes of the transistors' settle deck of that run, with the fingers' drain currents saved (a throw-away
copy of the deck, tt). During the rising slew M6 carries 15.3 uA against 60.2 uA at rest and its gate sits
91 mV low. During the falling slew it carries 107.5 uA and its gate sits 57 mV high. The first stage is
symmetric, since at 50 mV of error it gives 37% of its tail current in either direction, and its
mirror lags more at the end of the fall, which would ring the fall, not damp it. The rise takes about 40
ns to reach its full slope after the turn, while the fall turns at once with a short excess over the slew
rate, so the difference lies in the second stage.

The Tian loop gain at 0.8 V with a DC current drawn from the output (throw-away copies of the stb deck,
tt, extracted core) shows it directly:

| M6 current (uA) | 100 | 80 | 60 | 40 | 20 |
|---|---|---|---|---|---|
| Phase margin (deg) | 82.3 | 74.0 | 65.6 | 53.4 | 33.1 |
| Closed-loop step overshoot from T | 0.0% | 0.0% | 2.6% | 13.3% | 37.1% |

The same happens to small steps: on the transistors a 30 mV step (slew deck with the input stepped by 30
mV) overshoots by 1.0 to 1.1 mV going up and 0.4 to 0.5 mV going down, where the old model gave 1.13 mV
both ways. The second pole and the zero that the bench now fits against M6's current follow this law
closely: at tt the fitted lags of the loaded runs lie within 0.3 ns of `t0 + tm6 (sqrt(im6/I6) - 1)`
from 20 to 100 uA. The two-pole fit of the loop at rest also gave 3.8% of step overshoot on the closed
loop against 2.6% of the transistors' own loop, because it matches the phase margin rather than the
closed loop, so fp2 is now fitted on the closed loop.

The long scan records switch between any two levels, so we also ran the set of switches below on the
transistors and on the model, each timed to 1 mV from the break as in the settle bench. The runs used a
throw-away copy of the settle deck with 0.3, 1.3, 0.8 and 0.85 V on the four inputs and eight switches
between them, 1 us apart with lp low and 2 us apart with lp high, on the header, extracted cells and
model_parameters.json of `signoff sim signoff/lufmuxbuf.toml model --corner CORNER --at lp=0 -j 1` at
commit e9a3004 (extracted core and channels, and the model of that commit). In ns at tt:

| Switch (V) | lp low, transistors | lp low, model | Error | lp high, transistors | lp high, model | Error |
|---|---|---|---|---|---|---|
| 0.3 to 1.3 | 185.6 | 184.2 | -0.8% | 558.8 | 549.1 | -1.7% |
| 1.3 to 0.3 | 121.0 | 126.9 | +4.9% | 430.1 | 446.9 | +3.9% |
| 0.3 to 0.8 | 137.1 | 135.0 | -1.5% | 366.4 | 356.9 | -2.6% |
| 0.8 to 0.3 | 77.5 | 76.0 | -1.9% | 258.7 | 265.6 | +2.7% |
| 0.8 to 1.3 | 130.9 | 133.2 | +1.7% | 361.9 | 356.8 | -1.4% |
| 1.3 to 0.8 | 80.3 | 81.6 | +1.7% | 259.6 | 266.8 | +2.8% |
| 0.8 to 0.85 | 86.1 | 87.0 | +1.0% | 176.5 | 165.2 | -6.4% |
| 0.85 to 0.8 | 74.0 | 75.6 | +2.2% | 84.6 | 70.4 | -16.8% |

At tt with lp low every switch is within 5%. At the other corners the same runs give, as the worst
switch of each mode and the 50 mV steps:

| Corner | lp low, worst | 0.85 to 0.8, lp low | lp high, worst | 0.85 to 0.8, lp high |
|---|---|---|---|---|
| tt | 4.9% (1.3 to 0.3) | +2.2% | 16.8% (0.85 to 0.8) | -16.8% |
| ss_cold | 12.4% (0.85 to 0.8) | +12.4% | 3.2% (0.8 to 0.85) | -2.8% |
| ss_hot | 4.5% (0.85 to 0.8) | -4.5% | 55.4% (0.85 to 0.8) | +55.4% |
| ff_hot | 16.5% (0.8 to 0.85) | -2.8% | 12.8% (0.85 to 0.8) | -12.8% |
| ff_cold | 16.6% (0.85 to 0.8) | +16.6% | 26.4% (0.85 to 0.8) | -26.4% |

Every full-range and half-range switch is within 8% at every corner in both modes. The 50 mV fall
misses at four of the ten, with either sign, and the 50 mV rise at ff_hot with lp low (94.6 ns on the
transistors, 110.2 ns on the model), which we did not look into.

The cause lies in the first stage's mirror, not in M6. As the old channel opens it leaves its charge on
the bus, which drops to 0.66 V for the 20 ns of the break at tt. That cuts the pair to one side, and the
mirror node (nm) falls by 78 mV as its diode discharges it. When the new channel closes the bus is back
at 0.8 V and the pair is balanced again, but 10 ns later the mirror carries 1.74 uA of its 2.55 uA rest
current and keeps the M6 gate high. The output goes on falling, at 2.2 V/us at first and still 0.4 V/us
15 ns later, and ends 4.1 mV under its final value. The model's output slows as soon as the bus is back
and comes in from above. At ss_hot the same fall brings the transistors into the band from above, 38 ns
before the model.

The mirror's diode moves its node with its own transconductance, which goes as the square root of its
current, so the mirror follows

    d(mu)/dt = sqrt(mu) (mu* - mu)/tmirror

with mu and mu* the currents of the mirror's output side and of the pair half that feeds it, each over
its rest value. `mirror_time_constant` in measure/model_fit.py fits tmirror on the fingers that
`mirror_fingers` in measure/output_stage.py finds, in the deck benches/model/mirror_cutoff.sp, which cuts the
mirror off with a 20 ns pulse and with a 500 mV step. Run by a throw-away driver on the tt run folder
above, it gives 2.64 ns with lp low and 5.92 ns with lp high, and the pulse and the step alone give 2.59
and 2.76 ns, and 5.94 and 5.87 ns. The four switches of the second half of the set with lp high give 5.9
to 6.2 ns. The law of a diode in weak inversion, with mu in place of sqrt(mu), leaves 1.5 to 2.8 times
the squared error on the same records, and its tmirror moves more between the pulse and the step.

Note that half of tmirror is close to the right-half-plane zero of the loop fit (1.32 against 1.50 ns
with lp low, 2.96 against 2.71 ns with lp high), because the mirror's doublet adds lag as such a zero
does below its pole. A model that carries the mirror must therefore take its doublet out of the loop
before the fit, or the lag is counted twice.

### The break, on the transistors and on the model

We saved the bus, the pair's tail, nm, n1 and x in throw-away copies of the transistor switch deck of
`signoff sim signoff/lufmuxbuf.toml model --corner tt --at lp=N -j 1` at commit 3f1a6bb (extracted core
and channels), and the model's own nodes in copies of its switch deck. In the 50 mV fall at tt with lp
high the opening channel drops the bus to 0.660 V on the transistors and to 0.624 V on the model, and
the output falls at the slew rate on both, to 16.1 and 18.0 mV above its final value at the end of the
break. nm falls from 0.613 V to 0.535 V during the break. Once the new channel has closed, the two
records part:

| Time from the break (ns) | 20 | 25 | 30 | 40 | 50 | 70 |
|---|---|---|---|---|---|---|
| Transistors, out less final (mV) | 16.1 | 5.9 | 0.4 | -3.8 | -3.9 | -2.1 |
| Model of commit 3f1a6bb (mV) | 18.0 | 11.8 | 9.4 | 5.9 | 3.5 | 1.1 |
| Transistors, nm (V) | 0.535 | 0.565 | 0.593 | 0.611 | 0.615 | 0.615 |

The transistors go on falling at 2.0 V/us for 5 ns after the bus is back, which is 75% of their slew
rate, while nm and with it the mirror's current is still low, and then they undershoot by 3.9 mV and
come back with the mirror. The model of commit 3f1a6bb slows at once. This is what moves the 1 mV
crossing of the 50 mV falls, by -17% at tt and +55% at ss_hot with lp high, where the undershoot stays
inside the band or crosses it.

The level dependence of the kick is the second mechanism. With the linear q(v) the model kicked the bus
by -226 mV at 0.85 V at tt, against -182 to -190 mV on the transistors, because the charge is strongly curved
in the input level. The kick deck, however, also depends on its time step, because the charge that the
switch edge leaves on the bus depends on the order in which the channel's two devices turn off within
the 1 ns select edge. At tt the deck gives the following bus steps, in mV (throw-away copies of the kick
deck of the run above, transistors):

| Input (V) | 0.3 | 0.8 | 1.3 |
|---|---|---|---|
| Step at most 1 ns | -350 | -197 | -125 |
| Step at most 0.2 ns | -357 | -264 | -203 |
| Step at most 0.05 ns | -368 | -272 | -197 |

The switch deck of the bench runs at a step of at most 1 ns too. In its full fall at tt with lp low the
1.3 V channel kicks the bus by -157 mV 15 ns after the break, and in the half-range fall, from the same
state to within 10 uV on every node, the same channel kicks it by -125 mV. With the switch deck at a
step of at most 0.2 ns (throw-away copies, transistors) the 50 mV fall takes 95.6 ns against 84.6 ns at
tt with lp high, 79.4 against 74.0 ns at tt with lp low and 62.5 against 67.9 ns at ss_hot with lp
high. The full-range and half-range switches move by at most 6.4%. The bench's transistor times of the
50 mV switches therefore carry an error of up to 13% of their own.

The kick deck now runs at a step of at most 0.05 ns, so the model takes the kick of the circuit. Against
the bench's transistor times neither step is the better one everywhere. With the mirror as below, tt
with lp low came to 12.0% with the resolved kick and 17.1% with the kick at 1 ns, and ss_cold with lp
low to 15.2% and 6.7% (attempts 10 and 11).

### Attempts

Each attempt was judged at tt first on the model's settle deck of the aaf93be run folder, then with the
bench at the five corners.

1. The second pole ahead of the slew clip, as in commit aaf93be, with its time constant scaled as a power
   of M6's current taken from the output slope (throw-away model, the slope at which M6 cuts off set to
   13.7 V/us from the probe above, powers 0.25 to 1). It did not help: 16.7 to 17.2% at tt, the rise
   moving and the fall staying at 141 to 142 ns, because a pole ahead of the clip does nothing while the
   first stage is clipped.
2. The second stage after the clip, as a lag on the slope, with tp2 following `t0 + tm6 (sqrt(im6/I6) -
   1)`, the three parameters fitted by the bench as above but with the zero held at the loop fit's value
   under load (`signoff sim signoff/lufmuxbuf.toml model --at lp=0 -j 2` on an uncommitted state after
   commit aaf93be). It met the row at every corner, from 2.5% (ss_cold) to 7.5% (tt). The model itself,
   however, scaled the zero with the pole, which the model's AC test with a load current showed, so model
   and fit disagreed.
3. The fit made to match the model, which scales the whole second stage in time. At the heaviest load
   (M6 at 20 uA) it fits the closed loop with an rms error of 0.012 against 0.10 for a held zero, and a
   little worse than the held zero at 100 uA (0.024 against 0.021). This is the model of the table above.

The mirror was then tried in the model after the slew clip, as a state mu with mu* = 1 + rate/limit,
adding `(sr_rise + sr_fall)/4 (mu - mu*)` to the rate that enters the second stage. Each form was judged
on the switch set at tt, with the parameters of the e9a3004 run and tmirror added (throw-away model
copies, not committed). Attempts 4 to 6 used the weak-inversion law with tmirror of 2.46 and 4.95 ns,
fitted as above, and 7 and 8 the square-root law.

4. The whole law. The lp-high 50 mV fall came to +21.6%, but with lp low every fall undershot by 9 to
   14 mV against 0.6 to 0.7 mV on the transistors, and the worst switch was the full fall at +31.9%. The
   small steps rang more too, since the doublet was now in the model twice, once as the zero.
5. Only the excess of the law over its own linear form, so that small steps keep the loop fit. The
   lp-high 50 mV fall then settled early (-34.4%), and the falls with lp low were 20 to 23% late.
6. The whole law with the mirror's half of tmirror taken off the zero. The rise's overshoot came close
   to the transistors' (22.5 against 28.5 mV with lp low, 12.0 against 14.3 mV with lp high), but the
   falls with lp low were still 20 to 24% late with 5 to 10 mV of undershoot, and the lp-high 50 mV
   fall was +19.9%.
7. As 6 with the square-root law. With lp high every full-range and half-range switch came within 4%,
   the falls ended 0.16 to 0.17 mV under as on the transistors, and the 50 mV fall undershot by 3.8 mV
   against 4.1 mV, but settled at +18.9%. With lp low the falls were still 18 to 22% late with 2.4 to
   2.6 mV of undershoot. On the full fall the model's mirror then followed the transistors' to within a
   few hundredths of its rest current once the model's record was shifted by 5 ns. What is left is the
   5 ns that the model loses at the start of the slew and 2 mV more undershoot at its end.
8. As 7, with the tail's charge added to the pair's current as the tail follows the lower of bus and
   out. A fit of the pair's current against the tail's slope on the switch-set records gives 55 fF with
   lp low and 35 fF with lp high, which puts 26 mV of a 1 V fall ahead at the start. With the ratio of
   that capacitance to the Miller capacitor set to 0.025 the falls with lp low moved by 2 ns at most,
   and with lp high two switches never entered the band.

None of 4 to 8 was kept. At the start of a 500 mV fall the transistors' output reaches the full slew
rate (10.6 V/us from 5 to 10 ns after the step, mirror deck at tt with lp low) while the mirror still
carries 30 to 13% of its rest current, and the model with the mirror does not.

Attempts 9 to 11 were each judged with the bench at tt in both modes first (`signoff sim
signoff/lufmuxbuf.toml model --corner CORNER --at lp=N -j 1`, extracted core and channels against the
model), and at the other corners when they met the row at tt.

9. The kick quadratic through 0.3, 0.8 and 1.3 V, the kick deck at its old step of at most 1 ns (commit
   56e88d2). The model's kick at 0.85 V came to -186 mV at tt against -182 mV on the transistors. It
   moved little, since with lp high the output only slews during the break, and gave 5.03% with lp low
   and 17.03% with lp high at tt.
10. The mirror as a state of the model with the square-root law, tmirror fitted on the mirror deck, its
    doublet taken out of the loop and of the rest point's closed loop before their fits, and the kick
    deck at a step of at most 0.05 ns (commit a5e104a). The doublet taken out moves the loop's zero from
    -106 to -142 MHz and fp2 from 36.6 to 48.0 MHz at tt with lp low, so the mirror is no longer counted
    twice, which was what made attempts 4 to 8 ring. The 50 mV falls with lp high now undershoot and
    come back as on the transistors (by 2.3 mV at tt against 3.9 mV on the transistors, at 60 and 50 ns
    from the break).
11. As 10 with the kick deck back at a step of at most 1 ns, to match the step of the bench's switch
    deck. It was judged on the model alone, with the parameters of the runs of 10 and the kick charges
    of the runs of 9, which are what the bench gives for it. It gave 17.07% with lp low (the half-range
    fall 1.3 to 0.8 V, 80.3 ns against 94.0 ns) and 7.01% with lp high at tt, so it was not run further.

The worst switch of each attempt that was run at every corner, in % with the switch and its two times
(transistors, model) in ns:

| Corner | lp | Before 9 (commit 3f1a6bb) | Attempt 9 | Attempt 10 |
|---|---|---|---|---|
| tt | low | 4.87 (full_fall, 121.0, 126.9) | 5.03 (full_fall, 121.0, 127.1) | 12.02 (half_low_fall, 77.5, 86.8) |
| tt | high | 16.82 (mid_fall, 84.6, 70.4) | 17.03 (mid_fall, 84.6, 70.2) | 6.84 (mid_rise, 176.5, 164.4) |
| ss_cold | low | 12.40 (mid_fall) | 3.94 (mid_fall, 57.9, 55.6) | 15.24 (mid_fall, 57.9, 66.7) |
| ss_cold | high | 3.23 (mid_rise) | 4.44 (mid_rise, 155.7, 148.8) | 35.91 (mid_fall, 88.7, 56.9) |
| ss_hot | low | 4.46 (mid_fall) | 2.48 (full_fall, 152.5, 156.2) | 4.87 (half_low_fall, 99.5, 94.6) |
| ss_hot | high | 55.44 (mid_fall, 67.9, 105.6) | 53.87 (mid_fall, 67.9, 104.5) | 7.60 (mid_fall, 67.9, 73.1) |
| ff_hot | low | 16.51 (mid_rise, 94.6, 110.2) | 16.93 (mid_rise, 94.6, 110.6) | 17.40 (mid_rise, 94.6, 111.1) |
| ff_hot | high | 12.82 (mid_fall) | 13.01 (mid_fall, 117.8, 102.5) | 7.42 (mid_rise, 203.9, 188.8) |
| ff_cold | low | 16.56 (mid_fall, 69.7, 81.2) | 14.63 (mid_fall, 69.7, 79.9) | 18.68 (mid_fall, 69.7, 82.7) |
| ff_cold | high | 26.39 (mid_fall, 76.3, 56.2) | 26.02 (mid_fall, 76.3, 56.5) | 7.32 (mid_rise, 150.0, 139.1) |

Attempt 10 is kept. It meets the row at tt in both modes and at ss_hot, ff_hot and ff_cold with lp
high, where the 50 mV fall was off by 12.8 to 55% before and is now within 8%. It misses at four of the
ten, every time on a 50 mV switch:

- ff_hot and ff_cold with lp low. The break drops the output 150 to 250 mV under its final value, and
  the model overshoots more on the way back (31.0 against 24.2 mV at ff_hot, 20.3 against 14.2 mV at
  ff_cold), so it ends 1.0 to 1.2 mV under, just outside the band, where the transistors end 0.3 to 0.9
  mV under. This is the overshoot after a rise under "Left out".
- ss_cold with lp low. The model's bus drops by the resolved kick, and its output dips to 69.9 mV under
  its final value against 32.9 mV on the transistors, whose switch deck runs at the 1 ns step.
- ss_cold with lp high (35.9%). The bench's transistors come in from above with a slow tail (5.0 mV at
  50 ns, 1.6 mV at 80 ns) and take 88.7 ns, the model 56.9 ns. The same switch deck at a step of at most
  0.2 ns (throw-away copy, transistors) undershoots by 0.7 mV at 40 ns and takes 31.5 ns, so here the
  bench's transistor time is 2.8 times its resolved value, and the model lies between the two.

Against the switch deck at a step of at most 0.2 ns the model of attempt 10 is off by at most 18.9% at
tt with lp low (the half-range fall 1.3 to 0.8 V, 75.2 ns against 89.5 ns), 8.2% at tt with lp high,
16.9% at ss_hot with lp high and 80% at ss_cold with lp high (throw-away copies of the transistor
switch deck of the runs above, against the model records of the same runs). The worst switches of both
records are the 50 mV switches and the ends of the falls with lp low.

A second route kept the mirror's doublet as a third pole of the loop, with fp3 from the mirror node's
own response in the loop deck and held in every fit (the branch of commit 4a5e876, not kept). With the
doublet held the lp-high second-stage fit stopped at four corners, because with M6 at 25 uA the loop
gains phase that a second stage scaled as a whole cannot give. Attempts 12 and 13 were judged with the
bench against the switch deck at its old 1 ns step, attempt 14 against the deck at 50 ps, worst switch
in % with lp low / lp high:

| Attempt | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 12. The second stage's zero moves with M6's current by its own law, Cc (Rz - 1/gm6) with Rz held | 3.38 / 19.00 | 6.73 / 50.88 | 4.11 / 8.13 | 14.44 / 5.56 | 12.35 / 7.32 |
| 13. As 12, with the doublet's state given the square-root law of the mirror and the pair clipped at the tail current | 15.69 / 7.13 | 6.77 / 22.54 | 6.14 / 11.30 | 14.68 / 7.04 | 11.67 / 11.31 |
| 14. As 13, with the quadratic kick from the kick deck at 0.05 ns | 17.55 / 8.62 | not run / 33.91 | not run | 14.54 / not run | not run |

The route of attempts 12 to 14 misses at tt with lp low on the same falls as attempt 10, and further
with lp high at ss_cold, so attempt 10 stays.

Last, the bench's own transistor records were made to resolve the switch edges (commit 996c724, 50 ps
step), and attempt 10 was judged against them at every corner in both modes. That is the model of the
tables under "Agreement with the transistors": it meets 7 of the 10 corners and modes, and its worst
switches are the lp-low falls at tt (17.43%), the 50 mV rise at ff_hot with lp low (16.25%) and the
50 mV fall at ss_cold with lp high (15.01%).

The earlier form came from three steps on the schematic channels (commits 28dd725 to bae0ade): the
kick charge of the switch edges (24% to 15.9%), the kick taken at the channel's input level (16.4%), and
the zero and second pole moved ahead of the integrator (14.1%). Changes of the loop fit's band, of the
level the loop is fitted at, and of the clip's sharpness moved the fall by only a few nanoseconds then.

## Low-power mode

The bench fits both parameter sets in every run, so the model card is whole in either mode, and compares
the set of switches in the mode of its row: the specification's model row with lp low, and the row `model_lp` of our
own with lp high (`SIGNOFF_LP`, which signoff sets from the row). The second stage is fitted in each mode on
its own, with the loads taken as shares of that mode's im6.

The agreement with lp high is the second table under "Agreement with the transistors".

The row was at 16 to 19% with the two-pole form, where the model's rise settled early because it turned
at once after the break and came in without the transistors' overshoot. In this mode M6 rests at 15.2 uA,
so a slew takes a larger share of its current, and tm6_lp is 27 to 55 ns over the corners against 10 to
17 ns with lp low. cmiller_lp agrees with cmiller within 0.3% at every corner, as it should, since the
capacitance does not depend on the bias.

## Problems met

- The first slew clip acted on the rate directly. Every operating point then failed dynamic and true gmin
  stepping and converged only by source stepping. The clip is now written as its inverse on an internal
  rate node, so the DC solution is linear.
- ngspice's wrdata prints 9 significant digits by default. In a long scan record two time points below
  1 ps apart printed the same, and the settling measurement stopped on a time that did not increase. The
  scan decks set numdgt to 12 (signoff's own runs use 10, which is enough for their few microseconds).
- The extracted bias resistor is split into rppd segments, and the first operating-point iteration warns
  of a singular matrix on a node between two of them before gmin stepping converges. The model bench
  accepts such a warning only when a completed stepping attempt follows it. Its first version compared
  counts of warnings and completions, which passed a warning after the last completion, and a test now
  holds the order. With the drawn channels the transistors' settle deck at tt failed dynamic and true
  gmin stepping and converged by source stepping (`signoff sim signoff/lufmuxbuf.toml model --corner tt`
  at commit 862fc74), so a completed source stepping now resolves a warning too, and a warning inside a
  stepping attempt belongs to that attempt.
- With the drawn channels the model's settle deck at tt, lp low, stalled at 3.66 us on time steps below
  1 ps while the output stood still (the same run). The zero was written as `tz ddt(error)`, and once
  the output had settled that derivative was rounding noise divided by the time step, so the step
  control chased it down. Fix: the zero and the second pole are a gain and a lag of the error, with no
  time derivative of the error, which is the same transfer function.
- With the replica diode four times too wide on the schematic (a variant we tried for the fault and
  did not keep), the nulling resistor grows and the phase margin rises to 76 to 86 deg (stb at tt and
  ss_hot). The loop fit then returned an a0 of 2.4 that still matched the band's upper end, and the bench
  stopped only on vos out of bounds. The fit now also has to hold the gain at its lowest frequency within
  a factor of 2. A first bound of 20% stopped the bench on the planted replica fault at ff_hot, where the
  fit lands 20.2% under (CI on a fresh clone at 9ae33ab), so that fault no longer reached the model row.
- After the configuration began handing the compiled model to signoff, `make fixed-rz` failed in its
  patched copy of the tree, which had no compiled model. The copy now runs `make model`, and every target
  that calls `signoff sim` depends on `model`.

- The slew and operating-point decks first tied lp low, so the lp-high set took the nominal slew rates
  and supply current (sr_rise_lp 10.2 V/us, iq_lp 100 uA) and the model rose in 239 ns against 558 ns on
  the transistors at tt. Cause: only the decks that serve both modes had the lp source. Fix: both decks
  take `.param lp=0` and the lp source, and the bench sets lp for each set.
- With the second stage after the clip, the model's settle deck stalled at 2.39 us at tt, after the rise
  had settled, on time steps of a few femtoseconds. A looser vntol let it through, which pointed at a
  node rather than at the charges: OpenVAF adds an implicit equation for a ddt whose factor varies, and
  the factor of the lag's ddt varied with the lp pin through tp2. That equation held a derivative of
  1.8e-3 in its units while the output stood still, and its Newton steps stayed above the 1 uV tolerance.
  Fix: every ddt in the follower takes a constant factor, and the varying time constant divides the
  other term.
- M6's current cannot be read at the pins, because the Miller capacitor's current returns inside the
  IP: the vss current during a slew is the supply current less the load's current, whatever M6 carries.
  The bench therefore reads it from the fingers of M6 that it finds in the netlist, and the slew deck
  reads the load's current through a 0 V source.
- The second attempt fitted each loaded lag with the loop fit's zero held, while the model scales the
  zero with the lag. The model's AC test with a DC load current (tests/test_model.py) failed by 4 to 10%
  near the crossover against the held-zero loop, which showed the mismatch. The fit now scales the zero
  as the model does.
- The planted replica-diode fault (tests/faults/replica_diode_narrow.patch) failed the model row at
  ff_hot only with the full switch alone, where the loop fit stopped on its low-gain check, and at the
  other corners the model followed the faulty circuit (8.2% at tt, 2.4 to 2.9% elsewhere, `signoff sim
  signoff/lufmuxbuf.toml model --at lp=0 --corner CORNER -j 1` in a patched copy of the sources of commit
  981582a after `make model layout`, extracted core and channels). On the set of switches it fails at
  ss_hot with lp low, 17.37% against 5.29% without the fault (the same command in a patched copy of commit
  af03ef8). There the wrong replica puts Rz gm6 at 0.94, and the bench's nulling check prints the zero at
  -790 MHz, in the right half plane. The fault is aimed at the row `model_held`, the model's figure at
  ss_cold, ss_hot and ff_cold, where the model meets 15% without a fault.

- The 50 mV fall from 0.85 to 0.8 V missed by -16.8% at tt and +55% at ss_hot with lp high, and by up to
  26% at ff_cold, on the set of switches beyond the settle bench's (throw-away decks on the e9a3004 run
  folders). Cause: the kick of the opening channel cuts off the first stage's mirror during the break,
  and its slow return moves the output after the bus is back. The five forms of the mirror in attempts
  4 to 8 each moved another switch past 15%, because the loop fit still carried the mirror's lag as
  its zero. Fix: the mirror's doublet is taken out of the loop before the fit (attempt 10). The 50 mV
  switches still miss at four corners and modes of ten, listed under "Attempts".
- With the mirror's node at `mu` itself, the model's operating point at ss_cold and ss_hot with lp low
  converged only by dynamic gmin stepping (the model decks of attempt 10), since the cold start at zero
  lies where the square-root law has no slope. Fix: the node holds `mu - 1`. The settling times of the
  ten model records of attempt 10 moved by at most 0.07 ns, and no record needs gmin stepping (the
  model decks of those runs, rerun with the fixed model). The bench at commit 9f3504a gives 12.03% with
  lp low and 6.842% with lp high at tt.
- The kick deck gave the bus step at a step of at most 1 ns, and the charge that the switch edge leaves
  depends on the order in which the channel's devices turn off within the 1 ns select edge. At tt the
  kick at 1.3 V came out -125 mV against -197 mV at 0.05 ns, and at 0.8 V -197 against -272 mV (throw-away
  copies of the kick deck, transistors). Fix: the kick deck runs at a step of at most 0.05 ns. The
  bench's switch deck first kept its step of at most 1 ns, so its transistor records carried the same
  error, up to a factor of 2.8 on the 50 mV fall at ss_cold with lp high (see "The break, on the
  transistors and on the model"). Fix: the switch deck runs at a step of at most 50 ps as well.

- With the switch set the model rows miss at some corners, and `signoff sim` then exits with 1, so `make
  model-runs` stopped at its first corner and `make model-scan` never ran (the model bench at tt with lp
  high, commit 0924dbd). Fix: model-runs runs both modes of a corner and stops only when a run leaves no
  model_parameters.json, which a bench that fails does not write. The scan of doc/model_scan.md (`make -j
  5 -o model-runs model-scan` at commit af03ef8) took its parameters from the model bench runs at commit
  996c724, whose model source is the same, rather than from a fresh `make model-runs`.

## Left out

- The bias start-up. The model's follower is ready as soon as en is high.
- The mirror's weak inversion. The square-root law holds while the mirror's diode is in strong
  inversion. After a long cut-off the transistors' mirror node sits up to 0.23 V low (full fall at tt
  with lp low) and starts back before the pair is balanced, so at the end of a large fall with lp low
  the transistors slow earlier and undershoot less than the model does (0.4 to 0.6 mV against 1.2 to
  1.4 mV on the half-range falls at tt, attempt 10).
- The size of the overshoot after a rising slew. The model overshoots by 38 to 59 mV against 23 to 40 mV
  on the transistors over the five corners of the agreement run, but is back within 1 mV at about the
  same time.
- Poles and zeros beyond fp2 and fz. The fitted fp2 and fz are effective values that follow the loop up
  to the crossover. On a synthetic loop with a third pole at ten times the crossover they move by more
  than 10% (the four listed misses of tests/test_model_fit.py).
- Mismatch and noise. vos is one number for the corner, not a distribution.
- A bus that floats. With every channel open the bus drifts to where the leakage line crosses zero,
  which can lie outside the supplies because the line is not clamped by junctions.
