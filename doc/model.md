# Verilog-A model

The model (models/lufmuxbuf.va, module `lufmuxbuf_va`) stands in for the transistor top level in the
long channel-scan records, where the transistors are too slow. It has the ports of `lufmuxbuf` in the
same order, and it is compiled with OpenVAF by `make model` into build/models/lufmuxbuf.osdi. The
configuration hands the compiled file to signoff (`[spice] osdi`), and scripts outside signoff load it
with `pre_osdi` inside `.control`. The instance is an N line.

## Equations

The follower closes unity feedback around

    A(s) = a0 (1 + s/wz) (1 + s/(2 wp3)) / ((1 + s/wp1) (1 + s/wp2) (1 + s/wp3)),   w = 2 pi f

with its input at `V(bus) + vos`, so at DC the output is `A/(1 + A) (V(bus) + vos)`. fp3 is the pole of
the first stage's current mirror (XM3 and XM4, node nm). Half of the pair's signal current reaches n1
directly and half through the mirror, so the mirror gives a pole with a zero at twice its frequency. A
negative fz is a right-half-plane zero. The fitted zero is one in both modes at tt even with the mirror
taken out (fz = -145 MHz with lp low and -90 MHz with lp high), so it is not the left-half-plane zero
that the nulling resistor places. The section on the third pole and the nulling zero below gives the
comparison.

The model is built as the Miller amplifier is. The input pair turns the error into a rate, `pair =
clip(wp1 a0 error)`, where the clip `x/(1 + x^4)^(1/4)` acts at sr_rise going up and sr_fall going
down, as the tail current clips the current of either half. Half of the pair's current reaches n1
directly and half through the mirror, so the first stage gives `(pair + mirror)/2 - wp1 out`, where
`mirror` follows the pair:

    mu = 1 + mirror/sr,   d(mirror)/dt = sqrt(mu) (pair - mirror) / tp3,   tp3 = 1/wp3

sr is sr_rise for a positive mirror rate and sr_fall for a negative one, so mu is the mirror's current
over its rest value, and it is floored smoothly just above zero. The mirror's diode moves its node with
a transconductance that goes as the square root of its current, which gives the square root. At rest
this is the lag of time constant tp3 of the doublet above. When a large error cuts the mirror's half of
the pair off, the mirror empties slowly and comes back in a few tp3, as on the transistors (see "The
asymmetry on the transistors"). The pair's clip is written as its inverse on an internal node, which
keeps the DC solution linear. The second stage passes the first stage's rate to the output slope
through `(1 + s tz)/(1 + s tp2)`, written as `tz/tp2` times the rate plus `1 - tz/tp2` times a lag of
the rate, so no time derivative of the rate is taken. The output is the integral of the slope, behind
1 Ohm. A large step therefore ramps the output at the slew rates, and a small one sees the linear A(s).

The second stage is fast or slow with M6. M6's current is im6 at rest, and it gives up what the output
delivers to its load and what the capacitance inside the IP (the Miller capacitor, the output wiring and
junctions) takes as the output moves:

    I6   = im6 - I(out) - cmiller dV(out)/dt
    lag  = tp2 + tm6 (sqrt(im6/I6) - 1)
    lead = tz + tzm6 (sqrt(im6/I6) - 1),   tz = 1/wz

and the second stage is `(1 + s lead)/(1 + s lag)`. The second pole follows 1/gm6, and gm6 goes as the
square root of M6's current. The zero moves by a law of its own. The nulling resistor places it at the
time constant Cc (Rz - 1/gm6), and Rz comes from the replica, not from M6, so only the 1/gm6 part moves
and tzm6 = -Cc/gm6 at rest. As M6's current grows, the zero therefore leads more, while the pole moves
up. A rising output takes current from M6, so its second stage turns slowly at the start of a slew
and carries the slope past the end, where the transistors overshoot by 28 mV at tt. A falling output
gives M6 current, so it turns at once and lands with no ringing. dV(out)/dt in I6 is taken as the
slope of the second stage at rest, `tz/tp2` times the rate plus `1 - tz/tp2` times its lag, which keeps
the share free of the lead that it sets. The share `I6/im6` is kept above about 0.05 and the lag above
about a twentieth of tp2, both by smooth floors. The 2.22 pF load of the benches is the load the
parameters are taken with.

A channel conducts `on_k / ron(V(in_k))` between its input and the bus, where

    ron(v) = ron0 + ron1 v + ron2 v^2, floored at 1 Ohm
    on_k   = logistic((V(sel_k) - V(vdd)/2) / vlogic) * logistic((V(en) - V(vdd)/2) / vlogic)

A channel that opens leaves the charge `q(V(in_k))` on the bus, and takes it back as it closes:

    I(into bus) = -q(V(in_k)) d(on_k)/dt,   q(v) = qkick_low + (qkick_high - qkick_low) (v - 0.3)

Every open channel, weighted by `1 - on_k`, puts into the bus a current that runs linearly from
ileak_low at 0.3 V to ileak_high at 1.3 V and beyond. The bus has cbus to vss and the simulator's gmin,
and the buffer input draws no current. With en high, iq flows from vdd to vss. With en low the output
is pulled to vss, the integrator decays to zero at wp2, and no supply current flows. The ibias pin is
rbias to vss. Every select and enable level is taken against vss.

The lp pin selects between two sets of follower parameters. With `low = logistic((V(lp) - V(vdd)/2) /
vlogic)`, a0, fp1, the slew rates, vos, iq, im6 and cmiller move linearly from their own value to their
`_lp` value, and the second pole, tm6, tzm6, the zero and the third pole move as time constants, `tp2 = (1 -
low)/wp2 + low/wp2_lp` and the same for the zero and fp3. A zero whose sign differs between the two sets
therefore never passes through an infinite frequency. The channel, bus and kick parameters are the same in both modes, because the low-power mode
only scales the bias of the buffer.

## Parameters

The model bench (`model` in signoff/lufmuxbuf.toml, benches/model.py) takes every parameter at each
corner from simulations of the extracted core and channels at that corner.

| Name | Unit | Meaning | Taken from |
|---|---|---|---|
| a0, fp1, fz | V/V, Hz | loop gain A(s) | Tian loop gain of the follower at 0.8 V (benches/stb.sp), fitted with fp3 held |
| fp3 | Hz | pole of the first stage's mirror, its zero at 2 fp3 | the same loop driven at inn (benches/model/mirror.sp): one pole fitted to the magnitude of the mirror node over the drive of its side of the pair, `v(nm)/(v(inn) - v(tail))`, from the crossover to five times it |
| fp2 | Hz | second pole at rest | the same loop with the M6 probe and no load (benches/model/second_stage.sp), fitted to the closed loop T/(1 + T) up to twice the crossover with a0, fp1, fz and fp3 held |
| sr_rise, sr_fall | V/s | output slew rates | 20 to 80 % slope of a 0.3 to 1.3 V step at the selected input (benches/model/slew.sp) |
| vos | V | input offset | operating point at 0.8 V, `vout (1 + 1/a0) - vin` (benches/model/op.sp) |
| iq | A | supply current with en high | the same operating point, reference excluded |
| im6 | A | M6's current at rest, above 0 and at most 1 mA | sum of the drain currents of M6's fingers at the operating point of the second-stage deck with no load |
| tm6 | s | growth of the second stage's lag, 0 to 1 us | the second-stage deck with the output sourcing 1/3 and 2/3 of im6 and sinking the same; the lag of each, fitted to its closed loop with the zero held at its law, then the least-squares tm6 of the law through the rest point |
| tzm6 | s | growth of the zero's time constant, -1 to 1 us | -Cc/gm6, with gm6 the sum of the kit's gm over M6's fingers and Cc the capacitance of the Miller cap_cmim, at the operating point of the loop at 0.8 V (benches/model/zero.sp) |
| cmiller | F | capacitance that M6 charges inside the IP, 0 to 100 pF | slew deck: rest M6 current less M6's current and the output current, over the slope, from 20 to 80 % of each step, mean of the two |
| ron0, ron1, ron2 | Ohm, Ohm/V, Ohm/V^2 | on-resistance of a selected channel | quadratic through 0.3, 0.7 and 1.3 V of the ron bench |
| ileak_low, ileak_high | A | current into the bus from one open channel | leak bench at 0.3 V and 1.3 V, en high, a third of the three channels' current |
| cbus | F | bus capacitance | mean of Im(Y)/(2 pi f) from 1 to 3 MHz at the bus, follower closed (benches/model/cbus.sp) |
| qkick_low, qkick_high | C | charge left on the bus by an opening channel | bus step 15 ns after ch0 opens at 0.3 V and 1.3 V, times cbus (benches/model/kick.sp) |
| a0_lp, fp1_lp, fp2_lp, fz_lp, fp3_lp, sr_rise_lp, sr_fall_lp, vos_lp, iq_lp, im6_lp, tm6_lp, tzm6_lp, cmiller_lp | as above | the same with lp high | the same benches with lp high |
| rbias | Ohm | load of the ibias pin | default 100 kOhm, not fitted |
| vlogic | V | smoothing of the select and enable thresholds | default 0.05 V, not fitted |

Every parameter has a range, and a value outside it stops the run with "out of bounds".

`loop_fit` in measure/model_fit.py fits the rational form above to the complex loop gain by Levy's
linear least squares, followed by Sanathanan-Koerner reweighting, with each point weighted by 1/|T| so
that the error is relative. The band runs from the lowest frequency to where |T| falls to 0.1. The fit
stops with an error when the poles come out complex or in the right half plane. `three_pole_loop_fit`
divides the mirror's doublet at the measured fp3 out of the loop and fits the rest with `loop_fit` on the
loop's own band. It stops when the fitted zero lands on fp3 or the fitted fp2 on 2 fp3 (within 5%), since
such a fit has taken the doublet out again. A loop without a third pole is otherwise fitted with fp2 and
fz moved, and follows the true loop to within a few percent up to twice the crossover (tests of
tests/test_model_fit.py), because fp3 comes from the mirror and not from the loop.

`mirror_pole` fits `1/|H|^2 = (1 + (f/fp3)^2)/k^2` by linear least squares from the crossover to five
times it, where H is the mirror node over the drive of its side of the pair. Below that band the drive
is the small error of the closed loop, so coupling from the output spoils the ratio, and above it the
pair's capacitances and the tail add their own roll-off. The fit stops when the node does not fall, when
fp3 lies beyond ten times the band, or when one pole misses by more than 1% rms. `mirror_nets` in
measure/output_stage.py finds the nodes in the netlist: the diode-connected gate whose device joins M6's
gate to vss is the mirror node (the power-down device there has no diode on its gate), and the pmos
under inn on that node leads to the tail.

M6's current is not seen at any pin, since the Miller capacitor's current returns inside the IP, so the
bench probes it. `sink_fingers` in measure/output_stage.py finds, in the netlist that signoff hands the
bench, the group of sg13_hv_nmos devices under one gate that joins the core's out to its vss with the
largest total width, in the flat extracted core or below the schematic's subcircuits, and the decks save
the kit's `ids` of each finger. `held_zero_lag` fits the lag with the zero's time constant and fp3
held, by linear least squares on 1/T weighted by |T/(1 + T)|^4, which is the closed loop's own error,
and `closed_loop_lag` is the same fit with the zero given as fz. Under load the zero is held at
`tz + tzm6 (sqrt(im6/I6) - 1)`, with I6 the probed M6 current of that load. `second_stage_law` takes
tm6 through the rest point and stops when the lag does not grow as M6's current falls. A loaded lag
may come out below zero (M6 at 25 uA with lp high), which the law takes as it is, and the model's
floor keeps the lag positive. `inner_capacitance` stops when M6 does not give current to the inside during a slew.

Scripts that drive the model build their deck lines with measure/model_deck.py. ngspice only warns
about a misspelled `.model` parameter and runs an N line with a missing node, so `model_card` refuses
any name that the source does not declare, `instance_line` refuses anything but 14 nodes, and
`check_log` fails on the warnings and errors that ngspice lets through with exit code 0. A 1 mV
settling run needs a step of at most 1 ns (tmax 1n).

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

The tables of this section were made before the set, with the full switch alone.

From `signoff sim signoff/lufmuxbuf.toml model --at lp=0 -j 2` on the sources of commit 981582a
(extracted core and channels, and the model), in ns:

| Corner | Rise, transistors | Rise, model | Fall, transistors | Fall, model | settle_error_pct |
|---|---|---|---|---|---|
| tt | 185.6 | 184.2 | 121.0 | 126.9 | 4.9% |
| ss_cold | 190.9 | 189.5 | 140.1 | 141.0 | 0.7% |
| ss_hot | 210.8 | 209.7 | 152.5 | 156.2 | 2.5% |
| ff_hot | 194.1 | 203.2 | 136.4 | 140.3 | 4.7% |
| ff_cold | 176.6 | 181.0 | 116.3 | 122.9 | 5.6% |

The same run gives tm6 from 10.0 ns (ff_cold) to 16.7 ns (ss_hot), im6 of 60.1 to 60.2 uA, and cmiller of
1.93 pF at the ff corners and 2.30 pF at the ss corners, which follows the corners of the MIM capacitor.
At tt the transistors' rise ends with a 28.5 mV overshoot and the model's with 44.6 mV, and their fall
undershoots by 0.63 mV and the model's by 0.84 mV.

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
does below its pole. The two-pole model's zero therefore stood for the mirror in small steps.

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

None was kept, and the model is unchanged. At the start of a 500 mV fall the transistors' output reaches
the full slew rate (10.6 V/us from 5 to 10 ns after the step, mirror deck at tt with lp low) while the
mirror still carries 30 to 13% of its rest current, and the model with the mirror does not.

With the third pole (see "Third pole and the nulling zero") the model was then taken over the whole
switch set in three more attempts. Each was judged with the bench at tt in both modes, then at the four
other corners (`signoff sim signoff/lufmuxbuf.toml model --corner CORNER --at lp=N -j 1`, extracted core
and channels against the model). The worst switch of each case, with lp low and lp high:

| Attempt | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 9 | 3.4% / 19.0% | 6.7% / 50.9% | 4.1% / 8.1% | 14.4% / 5.6% | 12.4% / 7.3% |
| 10 | 15.7% / 7.1% | 6.8% / 22.5% | 6.1% / 11.3% | 14.7% / 7.0% | 11.7% / 11.3% |
| 11 | 16.0% / 7.3% | 12.2% / 27.5% | 5.2% / 6.5% | 12.6% / 6.7% | 4.8% / 9.0% |

9. The zero of the second stage on its own law and the lag fitted with that zero held (commit 97c352d,
   whose sources the tt runs had before it was committed, the mirror still the linear doublet). The bench
   now ran at every corner in both modes. The lp-high 50 mV fall went from +55% to -8.1% at ss_hot and
   from -26% to +7.3% at ff_cold, but missed at tt (84.6 ns on the transistors, 100.7 ns on the model)
   and at ss_cold (88.7 against 43.6 ns). The lp-low 50 mV rise at ff_hot (94.6 against 108.3 ns) and
   fall at ff_cold (69.7 against 78.3 ns) came to 14.4% and 12.3%, from 16.5% and 16.6% with the two-pole
   model.
10. As 9, with the input pair clipped at the tail current ahead of the mirror and the mirror on the
    square-root law with tp3 (commit a090aba, the form now in the model, run at 4e57bc8, which changes
    only the planted fault). The lp-high 50 mV fall came to -0.3% at tt and -22.5% at ss_cold (88.7
    against 68.7 ns). With lp low the falls at tt came 13 to 16% late (121.0 against 138.3 ns for the
    full fall, 80.3 against 92.9 ns from 1.3 to 0.8 V), because the model's full fall undershoots by 1.24
    mV against 0.63 mV on the transistors and comes back into the band only at 138 ns. At the other
    corners the undershoot stays inside the band, every lp-low fall of 0.5 V or more is within 7%, the
    lp-low 50 mV fall at ff_cold is at 11.7%, and the lp-low 50 mV rise at ff_hot is at 14.7%.
11. As 10, with M6's share taking the lagged rate as the output slope, since the part of the rate that
    passes the right-half-plane zero flows through Cc and not through M6 (uncommitted state after commit
    4e57bc8, the bench at tt, and at the other corners the bench's own functions on the model deck of the
    attempt-9 runs, because no fit changes). The lp-low falls at tt moved by less than 1%, and ss_cold
    went to 12.2% and 27.5%.

Attempt 10 is kept, as the best over the ten cases. It misses at tt with lp low (15.7%, the fall from
1.3 to 0.8 V) and at ss_cold with lp high (22.5%, the 50 mV fall). The mirror's time constant is tp3
and not the cut-off fit's tmirror. At tt the two agree within 7% with lp low and 10% with lp high (2.47
against 2.64 ns, 5.40 against 5.92 ns), tp3 keeps the fitted doublet of the loop exact, and it costs
no deck of its own. With the mirror's time constant at 1.1 tp3 instead (a throw-away model on the
model decks of the attempt-9 runs), four of the ten cases passed 15%, the worst 25.2% at ss_cold with
lp high.

What is left is at the start of a fall. In the full fall at tt with lp low the transistors' output
already falls at 6.8 V/us in the second half of the break and at 10 to 12 V/us from 5 ns after the new
channel closes, while the model of attempt 10 falls at 5.5 and 7.4 V/us there and stays 4.4 ns behind
for the rest of the slew. The transistors' lp-high 50 mV fall at ss_cold ends on a tail with a time
constant of about 26 ns, close to the closed loop's 32 ns, which the model's returning mirror shortens
to about 15 ns.

The earlier form came from three steps on the schematic channels (commits 28dd725 to bae0ade): the
kick charge of the switch edges (24% to 15.9%), the kick taken at the channel's input level (16.4%), and
the zero and second pole moved ahead of the integrator (14.1%). Changes of the loop fit's band, of the
level the loop is fitted at, and of the clip's sharpness moved the fall by only a few nanoseconds then.

## Low-power mode

The bench fits both parameter sets in every run, so the model card is whole in either mode, and compares
the switch in the mode of its row: the specification's model row with lp low, and the row `model_lp` of our
own with lp high (`SIGNOFF_LP`, which signoff sets from the row). The second stage is fitted in each mode on
its own, with the loads taken as shares of that mode's im6.

From `signoff sim signoff/lufmuxbuf.toml model --at lp=1 -j 2` on the sources of commit 981582a
(extracted core and channels, and the model), in ns:

| Corner | Rise, transistors | Rise, model | Fall, transistors | Fall, model | settle_error_pct |
|---|---|---|---|---|---|
| tt | 558.8 | 549.1 | 430.1 | 446.9 | 3.9% |
| ss_cold | 580.4 | 572.2 | 476.3 | 485.6 | 2.0% |
| ss_hot | 653.4 | 646.5 | 518.1 | 537.2 | 3.7% |
| ff_hot | 543.8 | 535.6 | 384.1 | 411.0 | 7.0% |
| ff_cold | 489.3 | 477.7 | 361.3 | 378.8 | 4.8% |

The row was at 16 to 19% with the two-pole form, where the model's rise settled early because it turned
at once after the break and came in without the transistors' overshoot. In this mode M6 rests at 15.2 uA,
so a slew takes a larger share of its current, and tm6_lp is 27 to 55 ns over the corners against 10 to
17 ns with lp low. cmiller_lp agrees with cmiller within 0.3% at every corner, as it should, since the
capacitance does not depend on the bias.

## Third pole and the nulling zero

We added the mirror's pole to find out whether the right-half-plane zero of the two-pole fit was the
mirror's lag. It is only partly so. With the mirror's doublet taken out at its own frequency, the fitted
zero stays in the right half plane at every corner and in both modes, and the left-half-plane zero that
the nulling resistor and Cc place does not show in the loop's band.

### The form of the third pole

A fit of the Tian loop gain at tt with lp low from 1 Hz to 1 GHz with four zeros and five poles (maximum
error 0.3%) gives poles at 0.41 kHz, 46.8 MHz, 70.5 MHz and 249 MHz, and zeros at 138 MHz in the left
half plane, 236 MHz in the right half plane and two above 500 MHz. The pole at 70.5 MHz with its zero at
1.96 times its frequency is the mirror's doublet. This comes from `signoff sim signoff/lufmuxbuf.toml stb
--corner tt --at vin=0.8 -j 2` at commit e9a3004 (extracted core and channels), fitted by a throw-away
script. The mirror node's own response gives fp3 in the bench (benches/model/mirror.sp), because a
doublet fitted freely with the loop does not stay on the mirror. In that loop it lands at 68.4 MHz with
lp low but at 48.4 MHz with lp high, where the mirror node gives 29.5 MHz, and with lp low it falls from
68 to 55 and 38 MHz as the output sources 0, 1/3 and 2/3 of im6, which the mirror cannot do (the loops
of the second-stage deck in the tt bench runs below, fitted by a throw-away script).

With fp3 held at the mirror's pole, the doublet also fits the loop's band better than a plain pole at
the same frequency or two poles alone (rms and worst relative error over the band of `loop_fit`, the same
stb run):

| Form | lp low, rms | lp low, worst | lp high, rms | lp high, worst |
|---|---|---|---|---|
| two poles and a zero | 1.67% | 14.3% | 0.82% | 7.1% |
| with a plain pole at fp3 | 0.50% | 3.9% | 0.77% | 5.7% |
| with the doublet at fp3 | 0.44% | 4.0% | 0.31% | 1.7% |

### The zero of the nulling resistor

With Rz above 1/gm6 the nulling resistor puts a left-half-plane zero at

    fz = gm6 / (2 pi Cc (Rz gm6 - 1))

The bench takes gm6 as the sum of the kit's gm over M6's fingers, Rz as 1/gds of XMZ (the triode
device between the Miller capacitor's plate and M6's gate, found by `nulling_parts` in
measure/output_stage.py), and Cc as the capacitance of the cap_cmim from out, which follows the corner's
cap corner. All three come from the operating point of the loop at 0.8 V (benches/model/zero.sp). The
bench prints them with the expected zero (nulling_gm6_us, nulling_rz_ohm, nulling_cc_pf, nulling_fz_mhz
and the same with `_lp`), and no row reads them. gm6 and Cc also set tzm6.

The expected figures are from the bench runs `signoff sim signoff/lufmuxbuf.toml model --corner CORNER
--at lp=0 -j 1` at commit 4a5e876 (extracted core and channels). The fitted fz, fp2 and fp3 are from the
same sources, and at every corner but ff_hot from the diagnostic runs described below, because the bench
stopped before it printed them. Frequencies are in MHz, and a negative zero lies in the right half plane.

| Corner | lp | gm6 (uS) | Rz (Ohm) | Cc (pF) | Rz gm6 | fz expected | fz fitted | fp2 | fp3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | low | 714.0 | 2980 | 1.801 | 2.13 | +55.9 | -145.0 | 46.5 | 64.4 |
| tt | high | 277.5 | 7373 | 1.801 | 2.05 | +23.4 | -90.4 | 20.1 | 29.5 |
| ss_cold | low | 780.2 | 2860 | 1.980 | 2.23 | +50.9 | -149.4 | 54.9 | 68.8 |
| ss_cold | high | 314.7 | 7114 | 1.980 | 2.24 | +20.4 | -80.5 | 27.1 | 32.5 |
| ss_hot | low | 577.9 | 3473 | 1.982 | 2.01 | +46.1 | -139.5 | 35.9 | 54.8 |
| ss_hot | high | 218.1 | 8475 | 1.982 | 1.85 | +20.6 | -113.8 | 13.3 | 24.1 |
| ff_hot | low | 603.0 | 3300 | 1.622 | 1.99 | +59.8 | -131.4 | 36.5 | 55.6 |
| ff_hot | high | 225.4 | 8091 | 1.622 | 1.82 | +26.9 | -90.5 | 14.2 | 24.4 |
| ff_cold | low | 817.9 | 2706 | 1.621 | 2.21 | +66.2 | -148.4 | 52.4 | 70.1 |
| ff_cold | high | 327.5 | 6742 | 1.621 | 2.21 | +26.6 | -81.0 | 26.0 | 32.9 |

The circuit does have the left-half-plane zero. A throw-away copy of the stb deck at tt with lp low, with a
current driven into n1 and out held by 1 F, gives a transconductance from n1 to out that falls from 714 uS
at 100 kHz to 486 uS at 100 MHz and rises above. That is the dip of gm6 - s Cc/(1 + s Rz Cc) with its zero
in the left half plane. In the loop the zero sits between the second pole and the pole of Rz with the
capacitance on n1 (0.73 pF of M6's gate alone), and the three act as one pole in the band. Holding fz at
+55.9 MHz and fp3 at the mirror's pole with a fourth pole free fits the tt loop with lp low at 4.9% rms and
34% worst, against 0.44% and 4.0% with fz free (throw-away fit of the stb run above). The fitted zero
is therefore an effective one, which carries the lag that the rest of the loop adds near the crossover
beyond the two poles and the mirror.

### The second-stage fits with lp high

With the second stage scaled as a whole in time, the bench stopped at tt, ss_cold, ss_hot and ff_cold with
"second-stage lag is at the end of its range" on the loop with lp high and the output sinking 2/3 of im6
(M6 at 25 uA). Against the loop at rest, that loop gains 13.6 deg of phase and 6% of magnitude at 3 MHz
(tt), so it carries less lag near its crossover than the mirror's doublet alone, and the scaled second
stage can only add lag. Rz is set by the replica and does not follow M6's current, so as M6 takes more
current Rz gm6 grows and the nulling zero moves down and leads more, while the model scaled its zero with
the second pole. With the two-pole form the fitted zero took the mirror's lag too, and the same point then
fitted with a lag of 1.0 ns. The lp-low loops fitted at every corner, and ff_hot in both modes.

Attempts, each on the tt loops first:

1. The doublet fitted freely with the loop, fp3 found by a scan and a golden section (`signoff sim
   signoff/lufmuxbuf.toml model --corner tt --at lp=0 -j 1`, and lp=1, on an uncommitted state after commit
   e9a3004). The bench stopped at the same point.
2. The doublet held at the mirror node's pole, as committed (commit 4a5e876, the runs of the table above).
   The bench stopped at the same point at four corners and ran at ff_hot.
3. Other held third poles on the loops of the tt run, by a throw-away script: a plain pole fitted with
   the loop (78 MHz with lp high) stops at the same point, and so does any doublet held below about 70 MHz
   with lp high.
4. Lag and zero fitted together at each load by linear least squares on the closed loop (throw-away
   script on the loops of the tt run at commit 74ec086). Not kept: with a right-half-plane zero and a
   pole both near the crossover the loop sets little more than their difference, and with lp low the
   loads of 80 and 100 uA gave lags of -0.3 and -5.0 ns with zeros of -58 and -23 MHz.
5. The zero moved by its own law, `tz + tzm6 (sqrt(im6/I6) - 1)` with tzm6 = -Cc/gm6 from the
   operating point, and the lag of each load fitted with that zero held, as the model now has it
   (`signoff sim signoff/lufmuxbuf.toml model --corner CORNER --at lp=N -j 1` at commit 97c352d,
   extracted core and channels). The bench runs at every corner in both modes. The loaded lags lie
   within 0.35 ns of `tp2 + tm6 (sqrt(im6/I6) - 1)` with lp low and within 0.93 ns with lp high, from
   5 to 100 uA. With lp high and M6 at 25 uA the lag comes out at -1.3 to 0.5 ns over the corners, and
   the model's floor takes it up. tm6 runs from 10.6 to 17.1 ns with lp low and from 28.7 to 52.7 ns
   with lp high, and tzm6 from -2.0 to -3.4 ns and from -5.0 to -9.1 ns.

To see what the third pole does to the agreement, we ran the bench's own functions with that one load
point left out of the second-stage law and printed as left out (a throw-away driver on the header and
netlist of each bench run above, at commit 4a5e876). The lp-high parameters do not act with lp low, so
the lp-low figures are the ones the bench gives once the lp-high fit runs. The ff_hot figures are the
bench's own, with `--at lp=0` and `--at lp=1`. In ns:

| Corner | lp | Rise, transistors | Rise, model | Fall, transistors | Fall, model | settle_error_pct |
|---|---|---|---|---|---|---|
| tt | low | 185.6 | 181.7 | 121.0 | 125.0 | 3.3% |
| tt | high | 558.8 | 544.5 | 430.1 | 443.3 | 3.1% |
| ss_cold | low | 190.9 | 186.8 | 140.1 | 139.2 | 2.1% |
| ss_cold | high | 580.4 | 567.2 | 476.3 | 482.6 | 2.3% |
| ss_hot | low | 210.8 | 206.5 | 152.5 | 154.4 | 2.0% |
| ss_hot | high | 653.4 | 640.2 | 518.1 | 533.6 | 3.0% |
| ff_hot | low | 194.1 | 199.6 | 136.4 | 137.5 | 2.8% |
| ff_hot | high | 543.8 | 530.7 | 384.1 | 406.4 | 5.8% |
| ff_cold | low | 176.6 | 178.3 | 116.3 | 120.7 | 3.8% |
| ff_cold | high | 489.3 | 473.7 | 361.3 | 374.5 | 3.6% |

Against the two-pole model of the agreement tables above, the third pole brings the lp-low row from 0.7
to 5.6% to 2.0 to 3.8%, and the lp-high row from 2.0 to 7.0% to 2.3 to 5.8%.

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
- The planted replica-diode fault (tests/faults/replica_diode_narrow.patch) now fails the model row at
  ff_hot only. There the loop fit stops on its low-gain check, 1.41e4 at 1 Hz against 2.86e4 on the
  transistors, before the second-stage fits run. At the other corners the model follows the faulty
  circuit: 8.2% at tt, 2.9% at ss_hot, 2.6% at ss_cold and 2.4% at ff_cold (`signoff sim
  signoff/lufmuxbuf.toml model --at lp=0 --corner CORNER -j 1` in a patched copy of the sources of commit
  981582a after `make model layout`, extracted core and channels).

- The 50 mV fall from 0.85 to 0.8 V missed by -16.8% at tt and +55% at ss_hot with lp high, and by up to
  26% at ff_cold, on the set of switches beyond the settle bench's (throw-away decks on the e9a3004 run
  folders). Cause: the kick of the opening channel cuts off the first stage's mirror during the break,
  and its slow return moves the output after the bus is back. Partly fixed: the pair is clipped ahead
  of the mirror, and the mirror follows the square-root law (attempt 10 under "Attempts"), which brings
  that fall within 11.3% at four corners with lp high. It still misses at ss_cold with lp high
  (-22.5%).
- With the mirror's doublet held, the bench stopped at four corners on the lp-high second-stage fit
  with M6 at 25 uA ("second-stage lag is at the end of its range"). Cause: the model scaled the zero with
  the second pole, while the nulling resistor's zero follows Cc (Rz - 1/gm6) with Rz from the replica,
  so that loop has more lead than any scaled second stage. Fix: the zero moves by its own law with
  tzm6 = -Cc/gm6, and the lag is fitted with that zero held (see "The second-stage fits with lp high").

## Left out

- The bias start-up. The model's follower is ready as soon as en is high.
- The size of the undershoot after a falling slew. The model's mirror comes back from cut-off as the
  transistors' does, but at tt with lp low the model ends 1.24 mV under against 0.63 mV, so its falls
  there come back into the band 13 to 16% late (see "Attempts").
- The speed of the output at the start of a fall. The transistors reach the full slew rate within 5 ns
  of the new channel closing, and the model is about 4 ns behind.
- The size of the overshoot after a rising slew. The model overshoots by 38 to 59 mV against 23 to 40 mV
  on the transistors over the five corners of the agreement run, but is back within 1 mV at about the
  same time.
- Poles and zeros beyond fp2 and fz. The fitted fp2 and fz are effective values that follow the loop up
  to the crossover. On a synthetic loop with a third pole at ten times the crossover they move by more
  than 10% (the four listed misses of tests/test_model_fit.py).
- Mismatch and noise. vos is one number for the corner, not a distribution.
- A bus that floats. With every channel open the bus drifts to where the leakage line crosses zero,
  which can lie outside the supplies because the line is not clamped by junctions.
