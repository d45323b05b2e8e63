# Verilog-A model

The model (models/lufmuxbuf.va, module `lufmuxbuf_va`) stands in for the transistor top level in the
long channel-scan records, where the transistors are too slow. It has the ports of `lufmuxbuf` in the
same order, and it is compiled with OpenVAF by `make model` into build/models/lufmuxbuf.osdi. ngspice
loads it with `pre_osdi` inside `.control`, and the instance is an N line.

## Equations

The follower closes unity feedback around

    A(s) = a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)),   w = 2 pi f

with its input at `V(bus) + vos`, so at DC the output is `A/(1 + A) (V(bus) + vos)`. A negative fz is
a right-half-plane zero. The first stage is a state whose rate is clipped by `x/(1 + x^4)^(1/4)` at
sr_rise going up and sr_fall going down, so a large step ramps the output at those rates and a small
step sees the linear A(s). The clip is written as its inverse on an internal rate node, which keeps the
DC solution linear. The output is a source behind 1 Ohm, so the 2.22 pF load of the benches does not
move the response.

A channel conducts `on_k / ron(V(in_k))` between its input and the bus, where

    ron(v) = ron0 + ron1 v + ron2 v^2, floored at 1 Ohm
    on_k   = logistic((V(sel_k) - V(vdd)/2) / vlogic) * logistic((V(en) - V(vdd)/2) / vlogic)

Every open channel, weighted by `1 - on_k`, puts into the bus a current that runs linearly from
ileak_low at 0.3 V to ileak_high at 1.3 V and beyond. The bus has cbus to vss and the simulator's gmin,
and the buffer input draws no current. With en high, iq flows from vdd to vss. With en low the output
is pulled to vss, the states decay to zero at wp2, and no supply current flows. The ibias pin is rbias
to vss. Every select and enable level is taken against vss.

## Parameters

| Name | Unit | Meaning | Taken from |
|---|---|---|---|
| a0, fp1, fp2, fz | V/V, Hz | loop gain A(s) | Tian loop gain of the follower, fitted |
| sr_rise, sr_fall | V/s | output slew rates | 20 to 80 % slope of a 0.3 to 1.3 V step |
| vos | V | input offset | DC output, `vout (1 + 1/a0) - vin` |
| ron0, ron1, ron2 | Ohm, Ohm/V, Ohm/V^2 | on-resistance of a selected channel | least-squares quadratic over the input range |
| ileak_low, ileak_high | A | current into the bus from one open channel | leak bench at 0.3 V and 1.3 V |
| cbus | F | bus capacitance | mean of Im(Y)/(2 pi f) at the bus |
| iq | A | supply current with en high | supply bench |
| rbias | Ohm | load of the ibias pin | default 100 kOhm, not fitted |
| vlogic | V | smoothing of the select and enable thresholds | default 0.05 V, not fitted |

Every parameter has a range, and a value outside it stops the run with "out of bounds".

We take the loop parameters with `loop_fit` in measure/model_fit.py. It fits the rational form above
to the complex loop gain by Levy's linear least squares, followed by Sanathanan-Koerner reweighting,
with each point weighted by 1/|T| so that the error is relative. The band runs from the lowest
frequency to where |T| falls to 0.1, which holds the unity-gain crossover that sets settling. The fit
stops with an error when the poles come out complex or in the right half plane. The other fits in the
same file take the slew rates, offset, on-resistance and bus capacitance, and `settle_error_pct`
compares the worst settling direction of the model with that of the transistors.

Scripts that drive the model build their deck lines with measure/model_deck.py. ngspice only warns
about a misspelled `.model` parameter and runs an N line with a missing node, so `model_card` refuses
any name that the source does not declare, `instance_line` refuses anything but 13 nodes, and
`check_log` fails on the warnings and errors that ngspice lets through with exit code 0. A 1 mV
settling run needs a step of at most 1 ns (tmax 1n).

## Left out

- Charge injection and clock feedthrough at a channel's edges. The model's channel switches without
  a kick, so the settling window of the model has no kick at the break.
- The bias start-up. The model's follower is ready as soon as en is high.
- Poles and zeros beyond fp2 and fz. A third pole within a decade of the crossover is absorbed into
  the fitted fp2 and fz, which are then effective values and not the circuit's own. The fitted loop
  still follows the true one near the crossover, which is what settling depends on.
- Mismatch and noise. vos is one number for the corner, not a distribution.
- A bus that floats. With every channel open the bus drifts to where the leakage line crosses zero,
  which can lie outside the supplies because the line is not clamped by junctions.
