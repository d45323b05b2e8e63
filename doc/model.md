# Verilog-A model

The model (models/lufmuxbuf.va, module `lufmuxbuf_va`) stands in for the transistor top level in the
long channel-scan records, where the transistors are too slow. It has the ports of `lufmuxbuf` in the
same order, and it is compiled with OpenVAF by `make model` into build/models/lufmuxbuf.osdi. The
configuration hands the compiled file to signoff (`[spice] osdi`), and scripts outside signoff load it
with `pre_osdi` inside `.control`. The instance is an N line.

## Equations

The follower closes unity feedback around

    A(s) = a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)),   w = 2 pi f

with its input at `V(bus) + vos`, so at DC the output is `A/(1 + A) (V(bus) + vos)`. A negative fz is
a right-half-plane zero. The fit at tt gives fz = -109 MHz (model bench at tt on the sources of commit
bae0ade, extracted core), a right-half-plane zero. The loop's third pole, from the mirror, adds lag near
the crossover that two poles cannot carry, and the fit takes it up as a right-half-plane zero, which also
lags. The fitted zero is therefore not the left-half-plane zero that the nulling resistor places to
cancel the second pole. A third pole in the model is later work. The error first passes the zero and the second pole, and then an integrator
with the dominant pole and the DC gain. The zero and the second pole are written as `tz/tp2` times the error plus `1 - tz/tp2` times a
first-order lag of the error at wp2, which is the same `(1 + s tz)/(1 + s tp2)` with no time derivative
of the error (see Problems met). The integrator's rate is clipped by `x/(1 + x^4)^(1/4)` at
sr_rise going up and sr_fall going down, and the output is the integrator itself, behind 1 Ohm. A large
step therefore ramps the output at those rates, as the Miller capacitor makes the real output ramp, and a
small step sees the linear A(s). The clip is written as its inverse on an internal rate node, which keeps
the DC solution linear. The 2.22 pF load of the benches does not move the response, because the
parameters are taken with that load on the transistors.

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
vlogic)`, a0, fp1, the slew rates, vos and iq move linearly from their own value to their `_lp` value,
and the second pole and the zero move as time constants, `tp2 = (1 - low)/wp2 + low/wp2_lp` and the same
for the zero. A zero whose sign differs between the two sets therefore never passes through an infinite
frequency. The channel, bus and kick parameters are the same in both modes, because the low-power mode
only scales the bias of the buffer.

## Parameters

The model bench (`model` in signoff/lufmuxbuf.toml, benches/model.py) takes every parameter at each
corner from simulations of the extracted core and the schematic channels at that corner.

| Name | Unit | Meaning | Taken from |
|---|---|---|---|
| a0, fp1, fp2, fz | V/V, Hz | loop gain A(s) | Tian loop gain of the follower at 0.8 V (benches/stb.sp), fitted |
| sr_rise, sr_fall | V/s | output slew rates | 20 to 80 % slope of a 0.3 to 1.3 V step at the selected input (benches/model/slew.sp) |
| vos | V | input offset | operating point at 0.8 V, `vout (1 + 1/a0) - vin` (benches/model/op.sp) |
| iq | A | supply current with en high | the same operating point, reference excluded |
| ron0, ron1, ron2 | Ohm, Ohm/V, Ohm/V^2 | on-resistance of a selected channel | quadratic through 0.3, 0.7 and 1.3 V of the ron bench |
| ileak_low, ileak_high | A | current into the bus from one open channel | leak bench at 0.3 V and 1.3 V, en high, a third of the three channels' current |
| cbus | F | bus capacitance | mean of Im(Y)/(2 pi f) from 1 to 3 MHz at the bus, follower closed (benches/model/cbus.sp) |
| qkick_low, qkick_high | C | charge left on the bus by an opening channel | bus step 15 ns after ch0 opens at 0.3 V and 1.3 V, times cbus (benches/model/kick.sp) |
| a0_lp, fp1_lp, fp2_lp, fz_lp, sr_rise_lp, sr_fall_lp, vos_lp, iq_lp | as above | the same with lp high | the same benches with lp high |
| rbias | Ohm | load of the ibias pin | default 100 kOhm, not fitted |
| vlogic | V | smoothing of the select and enable thresholds | default 0.05 V, not fitted |

Every parameter has a range, and a value outside it stops the run with "out of bounds".

`loop_fit` in measure/model_fit.py fits the rational form above to the complex loop gain by Levy's
linear least squares, followed by Sanathanan-Koerner reweighting, with each point weighted by 1/|T| so
that the error is relative. The band runs from the lowest frequency to where |T| falls to 0.1. The fit
stops with an error when the poles come out complex or in the right half plane.

Scripts that drive the model build their deck lines with measure/model_deck.py. ngspice only warns
about a misspelled `.model` parameter and runs an N line with a missing node, so `model_card` refuses
any name that the source does not declare, `instance_line` refuses anything but 14 nodes, and
`check_log` fails on the warnings and errors that ngspice lets through with exit code 0. A 1 mV
settling run needs a step of at most 1 ns (tmax 1n).

## Agreement with the transistors

The bench runs the switch of the settle bench (0.3 to 1.3 V and back, 20 ns break before make) on the
transistors and on the model, and times both to 1 mV, the 0.1% of the 1 V step, from the break. The
specification's limit on the difference is 15% at every corner.

From `make model-runs` on the sources of commit 6843568 (extracted core, schematic channels, and
the model), in ns:

| Corner | Rise, transistors | Rise, model | Fall, transistors | Fall, model | settle_error_pct |
|---|---|---|---|---|---|
| tt | 184.5 | 176.6 | 124.8 | 142.4 | 14.1% |
| ss_cold | 188.7 | 179.7 | 140.6 | 151.4 | 7.6% |
| ss_hot | 208.5 | 194.9 | 152.0 | 169.7 | 11.6% |
| ff_hot | 193.8 | 173.6 | 137.8 | 136.8 | 10.5% |
| ff_cold | 176.1 | 160.2 | 119.0 | 133.6 | 12.2% |

We reached this form in three steps, each run at tt with `signoff sim signoff/lufmuxbuf.toml model` on the
extracted core. Steps 1 and 2 ran on uncommitted states of the model after commit 28dd725, and step 3 is
the model of commit bae0ade.

1. The first model had no charge from the switch edges. On the transistors the opening channel pulls
   the bus down by about 0.28 V at 0.3 V (tt, the bench's kick deck), so the rise starts lower and the fall starts early. The
   rise settled 13% early and the fall 24% late, and settle_error_pct was 24%.
2. With the kick charge taken at the bus level, the model's switch followed the transistors' within a
   few nanoseconds to the end of the slew. The error fell to 15.9%, with the fall still late. Taking the
   charge at the channel's own input level instead gave 16.4%.
3. With the zero and the second pole moved ahead of the integrator, the output no longer lags the
   slewing node by sr/wp2 at the end of a slew. The error at tt fell to 14.1%.

The model's rise settles early at every corner, and its fall settles late at four of them. At tt the
transistors' rise ends with a 29.0 mV overshoot and their fall with 0.7 mV of undershoot, while the
model ends them with 7.4 mV and 7.9 mV. The slew rates of the two switches agree within 1%. The asymmetry is a large-signal effect of the
first stage, which the two-pole form cannot carry. With the earlier form of step 2, these changes at tt
did not remove it. Each was a throw-away run of the model's settle deck from the tt run folder, with
the model or its parameters changed by hand, and none was kept:

- ending the loop fit's band at |T| of 0.5, 0.3 or 0.03 (fitted phase margin 65.6, 65.2 and 71.6 deg
  against 65.8 deg on the transistors, fall 143.7 to 144.7 ns);
- fitting the loop at 0.3 V or 1.3 V instead of 0.8 V (fall 145.5 and 145.2 ns);
- a softer or sharper slew clip, alone or different in each direction (fall 142 to 168 ns, and 140 to
  157 ns after step 3);
- a second pole and zero that move with the second-stage current during a slew (fall 143 to 146 ns).

Weighting the whole loop fit by the closed-loop error brought the fall to 132 ns, but only by loosening
a0 and fp1. On a synthetic loop with a third pole it returned an a0 of 3 instead of 5000, so we did not
keep it.

## Low-power mode

The bench fits both parameter sets in every run, so the model card is whole in either mode, and compares
the switch in the mode of its row: the specification's model row with lp low, and the row `model_lp` of our
own with lp high (`SIGNOFF_LP`, which signoff sets from the row). At tt, from `signoff sim
signoff/lufmuxbuf.toml model --corner tt --at lp=0,1 -j 2` on the sources of commit ff89fc3 with the slew
and operating-point decks taking lp (extracted core, schematic channels), the lp-high set is a0_lp = 45,251,
fp1_lp = 102 Hz, fp2_lp = 15.4 MHz, fz_lp = -59.2 MHz, sr_rise_lp = 2.59 V/us, sr_fall_lp = 2.76 V/us and
iq_lp = 25.3 uA. The fall agrees (439 ns on the model against 433 ns), but the rise settles early (465
against 558 ns), which gives 16.5% against the 15% of the row.

The waveforms show where the rise is lost. The channel that opens pulls the bus down, and the output
falls by about 50 mV during the 20 ns break on both. The model then turns round at once and ramps at
sr_rise_lp, while the transistors take about 50 ns to reach their full slew rate after the turn, which
costs about 25 ns. After the slew the transistors overshoot by 12 mV and ring back into the band, where
the model comes in at 0.9 mV. Neither the turn nor the overshoot is in the two-pole form.

Three changes were tried on the model deck of that run, each with ngspice on the same transistor times:

| Attempt | Rise / fall on the model (ns) | Error |
|---|---|---|
| The fitted lp-high set | 465.4 / 439.5 | 16.54% |
| Loop refitted at vin 1.3 V, the end level of the rise (a0_lp 57,526, fp1_lp 80 Hz, fp2_lp 15.2 MHz, fz_lp -60.4 MHz) | 465.6 / 441.2 | 16.51% |
| sr_rise_lp taken from the transistors' own settle step, 2.58 V/us | 467.2 / 439.6 | 16.22% |

None reaches 15%, because the loss is large-signal. The row stands in signoff/pending with its figure. The
turn-round after a slew and the ringing after a rising slew need a large-signal mechanism in the model and
the mirror pole as a third pole, which are later work.

## Problems met

- The first slew clip acted on the rate directly. Every operating point then failed dynamic and true gmin
  stepping and converged only by source stepping. The clip is now written as its inverse on an internal
  rate node, so the DC solution is linear.
- ngspice's wrdata prints 9 significant digits by default. In a long scan record two time points below
  1 ps apart printed the same, and the settling measurement stopped on a time that did not increase. The
  scan decks set numdgt to 12 (signoff's own runs use 10, which is enough for their few microseconds).
- The extracted bias resistor is split into rppd segments, and the first operating-point iteration warns
  of a singular matrix on a node between two of them before gmin stepping converges. The model bench
  accepts such a warning only when a completed gmin stepping follows it. Its first version compared
  counts of warnings and completions, which passed a warning after the last completion, and a test now
  holds the order.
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

## Left out

- The bias start-up. The model's follower is ready as soon as en is high.
- The asymmetric end of a large slew described above.
- Poles and zeros beyond fp2 and fz. The fitted fp2 and fz are effective values that follow the loop up
  to the crossover. On a synthetic loop with a third pole at ten times the crossover they move by more
  than 10% (the four listed misses of tests/test_model_fit.py).
- Mismatch and noise. vos is one number for the corner, not a distribution.
- A bus that floats. With every channel open the bus drifts to where the leakage line crosses zero,
  which can lie outside the supplies because the line is not clamped by junctions.
