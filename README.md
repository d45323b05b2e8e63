# lufmuxbuf

lufmuxbuf is a four-channel buffered analog multiplexer for the housekeeping ADC of a power-management
chip on IHP SG13G2. It takes scaled rail, current-sense and temperature-diode voltages (0.3 to 1.3 V from
10 kOhm) and drives the ADC's 2 pF sampling capacitor. Four sg13_hv transmission gates share one bus into
a two-stage Miller follower. The follower's nulling resistor is an sg13_hv NMOS in triode whose gate is set
by a scaled replica of the second stage, so Rz follows 1/gm6 over process, supply and temperature and the
phase margin holds at the hot, slow corner.

```
 in0 --[ch0]--+
 in1 --[ch1]--+-- bus --(+)\
 in2 --[ch2]--+            amp >--+-- out --> ADC 2 pF
 in3 --[ch3]--+     inn --(-)/    |
 sel0..3, en         |  Cc + Rz (triode NMOS)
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

doc/datasheet.md is the datasheet for an integrator: pins, conditions, the use of en and the selects,
every row of the specification with its minimum, typical and maximum, the curves, and the figures beyond
the rows. The short table below is in step with it.

The buffer core (amplifier, Rz replica and bias) is drawn and extracted, and every row simulates its
extracted netlist. The channels and the top level are still schematic, with their estimated wire loads.
The figures below are from `signoff run signoff/lufmuxbuf.toml -j 2` on the sources of commit 28f2112,
over the five corners of the limits: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V, 125 C),
ff_hot (3.6 V, 125 C) and ff_cold (3.6 V, -40 C), with rppd and cap_cmim at wcs for ss and at bcs for ff.
Typical is the worse input end at tt, and the worst column gives the worst corner and input end.

| Row | Limit | Typical | Worst | Source |
|---|---|---|---|---|
| Follower phase margin | at least 55 deg | 65.6 deg | 61.4 deg (ff_cold, 1.3 V) | extracted core |
| Open-loop DC gain | at least 60 dB | 82.0 dB | 79.6 dB (ff_hot, 0.3 V) | extracted core |
| Settling to 1 mV after a 0.3 to 1.3 V switch, from the break | at most 500 ns | 185 ns | 209 ns (ss_hot) | extracted core |
| Offset sigma, 30 samples | at most 3 mV | 1.12 mV | 1.13 mV (ss_hot, 1.3 V) | extracted core |
| Leakage from three off channels | at most 2 nA at ff_hot | | 0.060 nA (ff_hot, 0.3 V) | schematic channels |
| Supply current, reference included | at most 300 uA at tt | 110 uA | | extracted core |
| Channel scan error | at most 10 mV | 0.019 mV | 0.031 mV (ff_hot) | extracted core |
| Model against transistors, 0.1% settling | at most 15% | 14.7% | 14.7% (tt) | extracted core and the model |
| Phase-margin spread (stretch) | at most 10 deg | | 6.9 deg | extracted core |
| VDD rejection at 100 kHz (stretch) | at least 40 dB | 63.6 dB | 62.8 dB (ss_hot, 1.3 V) | extracted core |

"Extracted core" means the extracted core with the schematic channels around it, which signoff reports
as "met on the schematic" because one cell is still a schematic.

Rows of our own hold the design review's cases (doc/design_review.rst), in the same run:

| Row | Limit | Typical | Worst |
|---|---|---|---|
| Output with the selected input at 0 V | at most 300 mV | 8.2 mV | 15.5 mV (ss_hot) |
| Settling of the first select after en rises with no channel selected | at most 500 ns | 105 ns | 283 ns (ff_hot, 0.3 V) |
| Settling after en rises with sel0 already high, from the en edge | at most 500 ns | 299 ns | 339 ns (ss_cold, 1.3 V) |
| Integrated output noise from 1 kHz to 100 MHz, ch0 at 0.8 V | at most 250 uV rms | 135 uV | 161 uV (ff_hot) |
| Supply current of the whole IP with en low, every input at 0.3 V, 1.3 V and vdd | at most 1 uA | | 9.2 nA (ff_hot) |
| Output error after a 100 us supply ramp | at most 10 mV | 0.0074 mV | 0.018 mV (ff_hot) |
| Sampled voltage on the ADC capacitor, error at the end of each sample | at most 1 mV | 0.019 mV | 0.031 mV (ff_hot, 1.3 V) |

The offset sigma moved from 1.65 to 1.13 mV when the mirror's and the pair's dummies were redrawn and
listed in the schematic. The extraction gives every finger its own mismatch draws in netlist order, so
new devices deal the fixed seed's numbers out afresh (doc/layout.md, Notes on the extraction).

### Low-power mode

With lp high the bias block divides the 10 uA reference by four before the mirrors: three more reference
units share it with the first, and a switched rppd keeps the PMOS cascode drop at 0.45 V. The tail, the
M6 load, the cascodes and the Rz replica all run at a quarter, Cc is unchanged, and the tracking Rz follows
gm6 down. These rows of our own hold lp high at every corner, from `signoff run signoff/lufmuxbuf.toml` on
the sources of commit aee36f3, extracted core with schematic channels:

| Row | Limit | Typical (tt) | Worst |
|---|---|---|---|
| Follower phase margin, lp high | at least 55 deg | 70.3 deg | 67.4 deg (ff_cold, 1.3 V) |
| Open-loop DC gain, lp high | at least 60 dB | 87.6 dB | 86.5 dB (ff_cold, 0.3 V) |
| Settling to 1 mV after a 0.3 to 1.3 V switch, lp high, from the break | at most 1000 ns | 557 ns | 652 ns (ss_hot) |
| Offset sigma, 30 samples, lp high | at most 3 mV | 1.84 mV | 1.89 mV (ss_hot, 1.3 V) |
| Supply current, reference included, lp high | at most 40 uA at tt | 35.3 uA | |
| Output back within 1 mV after lp rises or falls, from the lp edge | at most 1000 ns | 295 ns | 407 ns (ss_hot, 1.3 V) |
| Phase-margin spread, lp high (stretch) | at most 10 deg | | 5.2 deg |

The mode trades about a third of the supply current (35.3 against 110.4 uA at tt in the same run) for
about three times the settling time. `make fixed-rz` shows what the tracking device buys here: with lp
high a fixed rppd of the nominal mode's typical 3.0 kOhm sits at 0.65 to 0.99 times 1/gm6 and gives 56.8
to 62.8 deg on the schematic, against 68.0 to 73.2 deg with tracking (doc/design_notes.md).

Every planted circuit fault is caught in the same run. The channel's NMOS gate driven by the wrong
phase fails the channel scan at tt (700 mV). The replica diode drawn 1 um wide instead of 4 um, in the
schematic and the layout, moves the fitted zero and second pole towards the crossover (fz from -109 to
-74.5 MHz and fp2 from 33 to 22.3 MHz at tt, model bench on patched copies of the sources of commits bae0ade
and 3633ff7, extracted core) and fails the model row (17.5% at ff_hot and 15.7% at ss_cold in the same run).
A negative fz is a right-half-plane zero in the model's convention. The two-pole fit absorbs the lag of
the mirror pole into it, so the fitted zero is not the nulling resistor's own left-half-plane zero.
schematic and the layout, moves the fitted zero and second pole down (fz from -109 to -74 MHz and fp2
from 33 to 22 MHz, model bench at tt on a patched copy of the sources of commit bae0ade) and fails the
model row (21.5% at ss_hot). The low-power switch with its gate on the enable complement instead of lp
never closes, so lp high leaves every bias current nominal and fails the low-power supply row at tt
(110.2 uA against 40 uA, run of commit aee36f3).

The Verilog-A model (doc/model.md) takes its parameters from the extracted core and the channels at
each corner and settles within 8.0 to 14.7% of the transistors (the run of the first table). On it, `make model-scan` runs 10,000
channel switches a corner (doc/model_scan.md).

The core's own configuration, `signoff run signoff/lufmuxbuf_core.toml -j 2` at commit 8f7b871 with the
redrawn dummies, ends in SIGNOFF PASS: zero DRC errors, an LVS match, core_pm at least 61.4 deg
(ff_cold, 1.3 V, limit 55 deg) on the core alone closed as a follower, and the planted layout fault
caught by LVS. Every matched group ends in a dummy on its own active, which layout/matching.py checks
in the GDS (doc/layout.md). `make crossings` runs
the shortest bench of each block at the pairings of process, supply, temperature and passives that the
locked corners leave out (doc/crossings.md).

The worst margin is at fast process and cold, where the unity-gain frequency is highest. On the schematic,
`make fixed-rz` (run by `make datasheet-plots` on the circuits, layout and benches of commit 6843568) compares the tracking
device with a fixed rppd of its typical 3.0 kOhm. The lowest margin is 61.8 deg (ff_cold) with tracking
and 61.4 deg (ff_hot) with the fixed rppd, and the spread over the five corners is 7.1 deg against
9.7 deg. In this sizing the fixed resistor does not collapse at the hot, slow corner, so what tracking
buys is the narrower spread and 2.1 deg at ff_hot. doc/design_notes.md gives the reason.

![Core layout](doc/layout_core.png)

The core layout, 73.5 x 141.5 um (10,402 um2) with 564.3 fF of extracted wiring capacitance, from
`signoff run signoff/lufmuxbuf_core.toml -j 2` at commit 8f7b871. The plot is made by `make layout-png` (layout/png.py). doc/layout.md
gives the floorplan and the matching.
The core layout, 73.5 x 172.8 um (12,698 um2) with 652.7 fF of extracted wiring capacitance, from
`signoff run signoff/lufmuxbuf_core.toml` on commit aee36f3 (doc/layout.md). The plot is made by
`make layout-png` (layout/png.py). doc/layout.md gives the floorplan and the matching.

![Channel scan at tt](doc/scan_tt.png)

The scan plot is from `make scan` on the schematic of the time before the core was drawn. Note that out
follows the floating bus between en rising and the first select, which is harmless because the ADC
samples only a selected channel.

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
keeps the venv. Every target that simulates the configuration draws the core first.

`make check` builds the gm/ID tables, runs the sizing script, draws the core
(build/gds/lufmuxbuf_core.gds), runs the unit tests, which read that GDS too, runs our own layout rules on it, then `signoff run` on every configuration
in signoff/, and prints signoff/pending. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core with KLayout from the kit's PCells |
| `make rules` | LU.b and wide-metal spacing on the core's GDS (layout/rules.py) |
| `make layout-png` | writes doc/layout_core.png from the GDS |
| `make op` | operating point of the follower's devices at the five corners, on the schematic |
| `make fixed-rz` | phase margin with the tracking device and with a fixed rppd, on the schematic |
| `make rz-sweep` | the Rz device's width from 7 to 16 um at the five corners in both modes, on the schematic, into doc/rz_sweep.md |
| `make crossings` | the shortest bench of each block at the pairings outside the locked corners, into doc/crossings.md |
| `make channel` | on-resistance and leakage of a channel |
| `make review` | the design review runs |
| `make model` | compiles the Verilog-A model with OpenVAF into build/models/lufmuxbuf.osdi |
| `make model-runs` | the model bench at the five corners, each into its own folder |
| `make model-scan` | 10,000 channel switches a corner on the model, into doc/model_scan.md and doc/model_scan.png |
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
| circuits/ | hand-written SPICE, one block a file: top level, channel, core, amp, rzbias, bias |
| layout/ | the core's layout scripts (join, amplifier region, bias region), the plot, our own rule check and the dummy check of the matched groups |
| benches/ | ngspice decks for every row and for the kick, the pm_spread and model commands, the crossings run, the scan plot, and the long channel scan on the model with its table |
| models/ | the Verilog-A model of the top level, compiled by `make model` |
| measure/ | Tian loop-gain, settling-time, kick and noise measurement, used as post scripts, the model's deck helpers and fits, the datasheet curves (`make datasheet-plots`) and the collection of the datasheet figures (`make datasheet-figures`) |
| sizing/ | gm/ID sweep of sg13_hv devices and the sizing script |
| signoff/ | the locked limits, the two configurations (whole circuit, drawn core) and the pending list |
| tests/ | unit tests, test decks under tests/cases/, planted faults under tests/faults/ |
| doc/ | design review, design notes, the Rz width sweep, the channel's sizing, the core layout, the crossings, the model, the channel scan on the model and the generated datasheet curves |

## Status

Every row of the specification is met at the five corners, on the extracted core with schematic
channels, and both configurations end in SIGNOFF PASS (`signoff run ... -j 2` of each on the sources of
commit 28f2112).
signoff/pending is empty. Three faults are planted and caught: one in the channel circuit, one in the
core layout, and the replica diode off its ratio, which the model row catches.

The model row has the least margin: 14.7% at tt against 15%. doc/model.md describes the large-signal
asymmetry at the end of a slew that the model does not carry.

Known misses of the unit tests, kept and marked as expected failures: the four cases of
tests/test_model_fit.py in which a third pole at ten times the crossover moves the fitted fp2 and fz by
more than 10%.
