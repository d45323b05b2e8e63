# lufmuxbuf

lufmuxbuf is a four-channel buffered analog multiplexer for the housekeeping ADC of a power-management
chip on IHP SG13G2. It takes scaled rail, current-sense and temperature-diode voltages (0.3 to 1.3 V from
10 kOhm) and drives the ADC's 2 pF sampling capacitor. Four sg13_hv transmission gates share one bus into
a two-stage Miller follower. The follower's nulling resistor is an sg13_hv NMOS in triode whose gate is set
by a scaled replica of the second stage, so Rz follows 1/gm6 over process, supply, temperature and the
two bias modes, and the phase margin holds wherever gm6 moves.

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

| Port | Direction | Level | Function |
|---|---|---|---|
| in0 to in3 | input | 0.3 to 1.3 V | channel inputs, from 10 kOhm |
| sel0 to sel3 | input | 0 or vdd | one-hot select, high closes the channel |
| en | input | 0 or vdd | high biases the buffer and lets sel act, low opens every channel and holds out at vss |
| lp | input | 0 or vdd | high selects the low-power mode, every bias current a quarter of nominal |
| ibias | input | about 1.2 V | 10 uA reference current into the chip |
| out | output | 0.3 to 1.3 V | buffer output, 2 pF load. With en high and no select, out follows the floating bus, 0.67 to 3.49 V over the corners (first_select bench, under the scan plot) |
| vdd, vss | supply | 2.7 to 3.6 V, 0 V | one supply |

## Results

doc/datasheet.md is the datasheet for an integrator: pins, the macro and its pin map, conditions, the use
of en, the selects and lp, every row with its minimum, typical and maximum, the curves, and the figures
beyond the rows. The short tables below are in step with it.

The whole IP is drawn: the buffer core (amplifier, Rz replica and bias), the channel cell, and the macro
that joins four channels to the core. Four configurations judge it:

| Configuration | Kind | What it simulates | Last line of `.ci/run` at commit 01e63bf |
|---|---|---|---|
| signoff/lufmuxbuf.toml | models | every locked row and most rows of our own, on the extracted channels and core joined by the schematic top level, with the bus and out wire loads extracted from the macro | `SIGNOFF OPEN lufmuxbuf (not signed off): 2 passed; open: spec` |
| signoff/lufmuxbuf_core.toml | analog | the core alone, drawn checks and its margin | `SIGNOFF PASS lufmuxbuf_core: 6 passed` |
| signoff/lufmuxbuf_channel.toml | analog | the channel alone, drawn checks and its on-resistance | `SIGNOFF PASS lufmuxbuf_channel: 6 passed` |
| signoff/lufmuxbuf_top.toml | analog | the whole extracted macro, its drawn checks, LEF, settling, scan, margin and isolation | `SIGNOFF PASS lufmuxbuf_top: 8 passed` |

The models configuration ends open because the model rows stand in signoff/pending (Status, below).
Unless a paragraph names another run, the figures are from `.ci/run` on a fresh clone of commit
2251ab1, and `.ci/run` at 01e63bf gave the same for every row but the model's, over the five corners of the limits: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V,
125 C), ff_hot (3.6 V, 125 C) and ff_cold (3.6 V, -40 C), with rppd and cap_cmim at wcs for ss and at
bcs for ff. Typical is the worse input end at tt, and the worst column gives the worst corner and input
end. "Extracted cells" means the extracted channels and core around the schematic top level, and
"extracted IP" the whole extracted macro.

### Nominal mode (lp low)

| Row | Limit | Typical | Worst | Source |
|---|---|---|---|---|
| Follower phase margin | at least 55 deg | 65.6 deg | 61.4 deg (ff_cold, 1.3 V) | extracted cells |
| Open-loop DC gain | at least 60 dB | 82.0 dB | 79.6 dB (ff_hot, 0.3 V) | extracted cells |
| Settling to 1 mV after a 0.3 to 1.3 V switch, from the break | at most 500 ns | 186 ns | 211 ns (ss_hot) | extracted cells |
| Offset sigma, 30 samples | at most 3 mV | 1.34 mV | 1.35 mV (ss_hot, 1.3 V) | extracted cells |
| Leakage from three off channels | at most 2 nA at ff_hot | | 0.034 nA (ff_hot, 0.3 V) | extracted cells |
| Supply current, reference included | at most 300 uA at tt | 110 uA | | extracted cells |
| Channel scan error | at most 10 mV | 0.019 mV | 0.031 mV (ff_hot) | extracted cells |
| Model against transistors, 0.1% settling, worst of eight switches | at most 15% | 17.4%, missed | 17.4% (tt, 1.3 to 0.8 V) | extracted cells and the model, model bench at 996c724 |
| Phase-margin spread (stretch) | at most 10 deg | | 7.0 deg | extracted cells |
| VDD rejection at 100 kHz (stretch) | at least 40 dB | 63.6 dB | 62.8 dB (ss_hot, 1.3 V) | extracted cells |

Rows of our own hold the design review's cases (doc/design_review.rst), in the same run:

| Row | Limit | Typical | Worst | Source |
|---|---|---|---|---|
| Output with the selected input at 0 V | at most 300 mV | 8.2 mV | 15.5 mV (ss_hot) | extracted cells |
| Settling of the first select after en rises with no channel selected | at most 500 ns | 91 ns | 282 ns (ff_hot, 0.3 V) | extracted cells |
| Settling after en rises with sel0 already high, from the en edge | at most 500 ns | 317 ns | 359 ns (ss_cold, 1.3 V) | extracted cells |
| Integrated output noise from 1 kHz to 100 MHz, ch0 at 0.8 V | at most 250 uV rms | 135 uV | 161 uV (ff_hot) | extracted cells |
| Supply current of the whole IP with en low, every input at 0.3 V, 1.3 V and vdd | at most 1 uA | | 9.2 nA (ff_hot) | extracted cells |
| Output error after a 100 us supply ramp | at most 10 mV | 0.0072 mV | 0.018 mV (ff_hot) | extracted cells |
| Sampled voltage on the ADC capacitor, error at the end of each sample | at most 1 mV | 0.019 mV | 0.031 mV (ff_hot, 1.3 V) | extracted cells |
| Model against transistors at ss_cold, ss_hot and ff_cold, lp low, worst of eight switches | at most 15% | | 14.8% (ff_cold, 0.85 to 0.8 V) | extracted cells and the model, model bench at 996c724 |

The offset sigma moved from 1.65 mV (`make signoff` on the sources of commit f318268) to 1.13 mV
(`signoff run` at commit 28f2112) when the mirror's and the pair's dummies were redrawn and listed in the
schematic, to 1.42 mV (`.ci/run` at commit 80ba26c) once the low-power units were added, and to 1.35 mV
in this run with the channels extracted, all on the extracted core. The extraction gives every finger its
own mismatch draws in netlist order, so new devices deal the fixed seed's numbers out afresh (doc/layout.md,
Notes on the extraction).

### Whole IP as drawn

These rows of our own simulate the whole extracted macro in signoff/lufmuxbuf_top.toml, and the channel's
row the extracted channel alone in signoff/lufmuxbuf_channel.toml, at every corner in the same run:

| Row | Limit | Typical | Worst | Source |
|---|---|---|---|---|
| Settling to 1 mV after a 0.3 to 1.3 V switch, from the break | at most 500 ns | 186 ns | 210.5 ns (ss_hot) | extracted IP |
| Channel scan error | at most 10 mV | 0.019 mV | 0.031 mV (ff_hot) | extracted IP |
| Phase margin read from the closed loop | at least 58.2 deg | 67.9 deg | 64.6 deg (ff_cold, 1.3 V) | extracted IP |
| Off-channel isolation at 100 kHz, out below a 1 V off input | at least 60 dB | 104.8 dB | 104.6 dB (ss_hot) | extracted IP |
| Off-channel isolation at 1 MHz | at least 60 dB | 84.8 dB | 84.6 dB (ss_hot) | extracted IP |
| Channel on-resistance at 1.3 V | at most 9.3 kOhm | 245 Ohm | 808 Ohm (ss_hot) | extracted channel |

inn is tied to out inside the macro, so its margin is read from the closed loop, as H/(1 - H) with H from
the bus to out (benches/pm_cl.sp). That reading also carries the input pair's common-mode path through the
tail node and reads 0.4 to 3.2 deg above the Tian probe on the same circuit (doc/top_benches.md), so the
row holds it to 55 deg plus that gap. The on-resistance limit is the most that keeps the bus RC within
its 40 ns share of the settling with 0.3 pF on the bus, so the row catches an open or grossly narrow
switch, not a small rise.

### Low-power mode (lp high)

With lp high the bias block divides the 10 uA reference by four before the mirrors. Three more reference
units share it with the first, and a switched rppd keeps the PMOS cascode drop at 0.45 V. The tail, the
M6 load, the cascodes and the Rz replica all run at a quarter, Cc is unchanged, and the tracking Rz follows
gm6 down. These rows of our own hold lp high at every corner, in the same run:

| Row | Limit | Typical | Worst | Source |
|---|---|---|---|---|
| Follower phase margin | at least 55 deg | 70.3 deg | 67.4 deg (ff_cold, 1.3 V) | extracted cells |
| Open-loop DC gain | at least 60 dB | 87.6 dB | 86.5 dB (ff_cold, 0.3 V) | extracted cells |
| Settling to 1 mV after a 0.3 to 1.3 V switch, from the break | at most 1000 ns | 559 ns | 653 ns (ss_hot) | extracted cells |
| Offset sigma, 30 samples | at most 3 mV | 1.40 mV | 1.43 mV (ss_hot, 1.3 V) | extracted cells |
| Supply current, reference included | at most 40 uA at tt | 35.3 uA | | extracted cells |
| Integrated output noise from 1 kHz to 100 MHz | at most 250 uV rms | 123 uV | 147 uV (ff_hot) | extracted cells |
| Output back within 1 mV after lp rises or falls, from the lp edge (lp toggled) | at most 1000 ns | 295 ns | 407 ns (ss_hot, 1.3 V) | extracted cells |
| Model against transistors, 0.1% settling, worst of eight switches | at most 15% | 8.3% | 15.0% (ss_cold, 0.85 to 0.8 V), missed | extracted cells and the model, model bench at 996c724 |
| Phase-margin spread (stretch) | at most 10 deg | | 5.2 deg | extracted cells |

The mode trades two thirds of the supply current (35.3 against 110.4 uA at tt) for about three times the
settling time.

### Faults, model and layout

Every planted fault is caught in the same run:
- the channel's NMOS gate driven by the wrong phase, in the schematic and the channel layout, fails the
  channel scan at tt (700 mV);
- the replica diode drawn 1 um wide instead of 4 um, in the schematic and the core layout, lowers Rz and
  fails the phase-margin row at the fast corners (53.9 deg at ff_hot, 1.3 V, `signoff sim` of stb on a
  patched copy of commit eadfd05);
- the low-power switch with its gate on the enable complement instead of lp never closes, so lp high
  leaves every bias current nominal and fails the low-power supply row at tt (110.2 uA against 40 uA);
- the via to the Rz gate left out of the core layout fails LVS in the core's configuration;
- the via from the inverter output to the gate_n line left out of the channel layout fails LVS in the
  channel's configuration;
- the via that ties inn to out left out of the macro fails LVS in the macro's configuration;
- in the model, M6's share of its rest current taking the output and inner-capacitance currents with the
  wrong sign, so rises turn fast and falls slowly, fails the row model_held (27.14% at ss_hot on the
  half-range fall 1.3 to 0.8 V and 34.23% at ff_cold on the fall 0.8 to 0.3 V, against 5.29% and 14.78%
  without it, model bench with lp low on a patched copy of commit af03ef8);
- the replica fault above fails the row model_held as well, in an entry of its own (below).

The specification's model row misses at tt and ff_hot without a fault (below), so the model's faults are
aimed at the row `model_held`, the same figure at the three corners where the model meets 15%. The
replica fault fails it too: the wrong replica puts Rz gm6 at 0.94 and the nulling zero in the right half
plane at ss_hot, and the model, fitted to that loop, misses the transistors by 17.37% against 5.29%
(model bench at ss_hot with lp low on a patched copy of commit af03ef8).

The Verilog-A model (doc/model.md) has the lp port and a second set of follower parameters. Its second
stage follows M6's current, which the output's slope and load move, so its rise rings and its fall lands as
the transistors' do, and it carries the first stage's mirror as a state of its own, which a switch's kick
cuts off during the break as on the transistors. Its parameters come from the extracted core and channels
at each corner. The model bench compares it with the transistors on eight channel switches (full range,
both half ranges and 50 mV at mid range, each way), timed to 1 mV from the break. It meets 15% on 77 of
the 80 switches over the five corners and both modes (model bench at commit 996c724). The three misses
are the lp-low falls at tt (17.4%), the 50 mV rise at ff_hot with lp low (16.3%) and the 50 mV fall at
ss_cold with lp high (15.0%), so the model row and its lp row stand in signoff/pending with these
figures after the attempts that doc/model.md records. The fitted fz is a right-half-plane zero, an
effective value, while the nulling resistor's own zero lies at 20 to 66 MHz in the left half plane; the
bench prints both. On the model, `make model-scan` runs 10,000 channel switches a corner in each mode
(doc/model_scan.md).

The core's own configuration ends in SIGNOFF PASS in the same run: zero DRC errors, an LVS match, core_pm
at least 61.4 deg (ff_cold, 1.3 V, limit 55 deg) on the core alone closed as a follower, and the planted
layout fault caught. Every matched group ends in a dummy on its own active, which layout/matching.py
checks in the GDS (doc/layout.md). `make crossings` runs the shortest bench of each block at the pairings
of process, supply, temperature and passives that the locked corners leave out (doc/crossings.md, last run
at commit eed4733, before the low-power mode).

![Macro layout](doc/layout.png)

The macro is 101.9 x 172.8 um (17,605 um2) with 773.3 fF of extracted wiring capacitance, in the same
run. The core fills its west side, a vdd and a vss strap of 4 um Metal4 run beside it, and the four
channel cells (8.4 x 13.7 um each) stand in a column east of them, with the bus down the column's west
side into the core's input. Every pin is a labelled box on an edge:

| Edge | Pins | Layer |
|---|---|---|
| east | in0 to in3 | Metal2 |
| north | en, sel0 to sel3 | Metal3 |
| north | lp | Metal4 |
| west | out | Metal3 |
| west | ibias | Metal4 |
| south | vdd, vss | Metal4 |

lef/lufmuxbuf.lef is the macro's abstract, written from the GDS by `make lef` (layout/lef.py), and the
macro's configuration fails when the committed file differs from the one built. The datasheet and
doc/layout.md give each pin's position. The plot is made by `make layout-png`, which also draws the core
alone into doc/layout_core.png. The core is 73.5 x 172.8 um (12,698 um2) with 652.9 fF of wiring.

The extracted wire loads of the macro are 3.68 fF on the bus and 3.14 fF on out (`make wire-loads` at
commit 36238c8), in place of the 40 fF and 20 fF that the schematic used to estimate. The models
configuration takes them from circuits/lufmuxbuf_wires.spice, and the macro's LVS reads the empty wire
cell of circuits/lufmuxbuf_wires_drawn.spice, because there the metal is drawn.

![Channel scan at tt](doc/scan_tt.png)

The scan plot is from `make scan` at commit 2251ab1, the first command of that `.ci/run`, on the extracted
cells. Note that out follows the floating bus between en rising and the first select, which is harmless
because the ADC samples only a selected channel.

With en high and no select high, out follows the floating bus and is not in the 0.3 to 1.3 V range.
20 us after en rises, out rests at the levels below (out_before_v of `signoff sim signoff/lufmuxbuf.toml
first_select --corner CORNER --at vin=0.3,1.3 -j 1` at commit 3fa1f6d, extracted core, schematic channels,
with ch0's input at 0.3 V or 1.3 V and the others at 0.8 V). The idle range is 0.67 to 3.49 V, which at
ff_hot is 0.11 V below vdd.

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| out with no select, ch0 input 0.3 V (V) | 1.20 | 0.67 | 2.52 | 3.49 | 2.06 |
| out with no select, ch0 input 1.3 V (V) | 1.23 | 0.90 | 2.52 | 3.49 | 2.08 |

## Getting started

On a fresh machine of this project's kind, as root, with the system's own PATH
(/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin) or any PATH that holds it:

| Command | What it does |
|---|---|
| `bash .ci/setup && make scan` | installs the packages, runs the channel scan at tt and writes doc/scan_tt.png |
| `bash .ci/run` | installs the packages and runs the tests as CI does (the command above, then `make check`) |

.ci/setup installs make, patch and python3-venv with apt, makes a venv from the distribution's python3
in build/venv and installs requirements.txt into it, because the distribution's pip refuses a
system-wide install (externally-managed-environment). The Makefile puts build/venv/bin first on PATH
when it exists, so make and the post scripts that signoff runs as `python3` use the venv. `make clean`
keeps the venv. Every target that simulates the configuration draws the layout first.

`make check` builds the gm/ID tables, runs the sizing script, draws the core, the channel cell and the
macro (build/gds/), runs the unit tests, which read the core's GDS too, runs our own layout rules on all
three, writes the macro's abstract into build/lef, then `signoff run` on every configuration
in signoff/, and prints signoff/pending. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core, the channel cell and the macro with KLayout from the kit's PCells |
| `make rules` | LU.b and wide-metal spacing on the core's, the channel's and the macro's GDS (layout/rules.py) |
| `make layout-png` | writes doc/layout_core.png and doc/layout.png from the GDS |
| `make lef` | writes the macro's LEF abstract, lef/lufmuxbuf.lef, from its GDS (`make abstract` writes build/lef only) |
| `make wire-loads` | extracts the macro and its leaves and prints the wire loads of bus and out |
| `make op` | operating point of the follower's devices at the five corners, on the schematic |
| `make fixed-rz` | phase margin with the tracking device and with a fixed rppd, on the schematic |
| `make rz-sweep` | the Rz device's width from 7 to 16 um at the five corners in both modes, on the schematic, into doc/rz_sweep.md |
| `make crossings` | the shortest bench of each block at the pairings outside the locked corners, into doc/crossings.md |
| `make channel` | on-resistance and leakage of a channel |
| `make review` | the design review runs |
| `make model` | compiles the Verilog-A model with OpenVAF into build/models/lufmuxbuf.osdi |
| `make model-runs` | the model bench at the five corners in both modes, each into its own folder |
| `make model-scan` | 10,000 channel switches a corner in each mode on the model, into doc/model_scan.md and doc/model_scan.png |
| `make datasheet-plots` | the datasheet's loop-gain, phase-margin, on-resistance and model-switch curves |
| `make datasheet-figures` | the figures beyond the rows, into build/datasheet/figures.md |
| `make datasheet-table` | the datasheet's table of every row, from the last `make signoff` |

The project needs these tools from the machine image: ngspice 45, OpenVAF, KLayout 0.30, the IHP SG13G2 PDK
under $PDK_ROOT (/opt/pdk by default), and `signoff`, the project's sign-off command, which also runs the
kit's DRC deck, Magic and Netgen. ngspice, openvaf, klayout, signoff, magic and netgen are all in
/usr/local/bin, on the system PATH, and .ci/setup stops with the name of any that is missing. The klayout Python package for the rule check comes from requirements.txt. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, and that list is printed at the end of every CI run.

lufmuxbuf has no synthesised logic. The only gates are each channel's NAND and inverter, built from
sg13_hv transistors in the channel cell. The OpenROAD flow, the Icarus reset test and the logic fault
therefore do not apply.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file: top level, channel, core, amp, rzbias, bias, and the top level's wire loads (as loads for the schematic runs, empty for LVS of the macro) |
| layout/ | the core's layout scripts (join, amplifier region, bias region), the channel cell, the macro, its LEF writer, the plot, our own rule check and the dummy check of the matched groups |
| lef/ | the macro's LEF abstract, written by `make lef` |
| benches/ | ngspice decks for every row and for the kick, the pm_spread and model commands, the crossings run, the scan plot, and the long channel scan on the model with its table |
| models/ | the Verilog-A model of the top level, compiled by `make model` |
| measure/ | Tian loop-gain, settling-time, kick and noise measurement, used as post scripts, the model's deck helpers and fits, the datasheet curves (`make datasheet-plots`) and the collection of the datasheet figures (`make datasheet-figures`), and the macro's wire loads from its extraction |
| sizing/ | gm/ID sweep of sg13_hv devices and the sizing script |
| signoff/ | the locked limits, the four configurations (whole circuit, drawn core, drawn channel, drawn macro) and the pending list |
| tests/ | unit tests, test decks under tests/cases/, planted faults under tests/faults/ |
| doc/ | design review, design notes, the Rz width sweep, the channel's sizing, the layout of the core, the channel and the macro, the whole-IP benches, the crossings, the model, the channel scan on the model and the generated datasheet curves |

## Status

Every row of the specification except the model's agreement, and every row of our own except its lp
twin, is met at the five corners. The model rows `model` and `model_lp` stand in signoff/pending after
the attempts that doc/model.md records, with their best figures: 17.43% at tt and 16.25% at ff_hot with
lp low, and 15.01% at ss_cold with lp high, on the model bench's set of eight switches (model bench at
commit 996c724). The models configuration therefore ends in SIGNOFF OPEN and the three drawn ones in
SIGNOFF PASS (`.ci/run` at commit 01e63bf). Eight fault entries, from seven patches, are planted and
caught.

`.ci/run` took 60 min at commit 01e63bf, twice the 30 min that CI aims at. The models configuration's
rows took 26 min and its faults 31 min, most of it in the model bench, whose transistor records of the
switch set run at a 50 ps step, and which each model fault reruns at three corners.

Rows with the least margin: the closed-loop margin of the macro (64.6 deg against 58.2 deg) and the
follower's Tian margin (61.4 deg against 55 deg), both at ff_cold, 1.3 V.

Known misses of the unit tests, kept and marked as expected failures: the four cases of
tests/test_model_fit.py in which a third pole at ten times the crossover moves the fitted fp2 and fz by
more than 10%.
