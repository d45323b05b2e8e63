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
| ibias | input | about 1.2 V | 10 uA reference current into the chip |
| out | output | 0.3 to 1.3 V | buffer output, 2 pF load |
| vdd, vss | supply | 2.7 to 3.6 V, 0 V | one supply |

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff run signoff/lufmuxbuf.toml
--only spec` at the corners tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V, 125 C) and ff_hot
(3.6 V, 125 C). The worst column is the worst corner and input end.

| Row | Limit | Typical | Worst | Source |
|---|---|---|---|---|
| Follower phase margin | at least 55 deg, extracted | 65.8 deg | 63.3 deg (ff_hot, 1.3 V) | schematic |
| Open-loop DC gain | at least 60 dB | 82.0 dB | 79.6 dB (ff_hot, 0.3 V) | schematic |
| Settling to 1 mV, 0.3 to 1.3 V switch | at most 500 ns | 164 ns | 189 ns (ss_hot) | schematic |
| Offset sigma, 30 samples | at most 3 mV | 1.46 mV | 1.49 mV (ff_hot, 0.3 V) | schematic |
| Leakage from three off channels | at most 2 nA at ff_hot | | 0.060 nA (ff_hot, 0.3 V) | schematic |
| Supply current, reference included | at most 300 uA at tt | 110 uA | | schematic |
| Channel scan error | at most 10 mV | 0.020 mV | 0.029 mV (ff_hot) | schematic |
| Model against transistors | at most 15% | | | not built |
| Phase-margin spread (stretch) | at most 10 deg, extracted | | 5.4 deg | schematic |
| VDD rejection at 100 kHz (stretch) | at least 40 dB | 63.5 dB | 62.7 dB (ss_hot, 1.3 V) | schematic |

Rows of our own hold the design review's cases (doc/design_review.rst): out with 0 V in (8.2 mV at tt,
15.5 mV at ss_hot, limit 300 mV), power-down current (9.9 nA at ff_hot, limit 1 uA), start-up on a 100 us
supply ramp (0.016 mV error, limit 10 mV) and a sampled ADC capacitor (0.029 mV error, limit 1 mV).

A fixed rppd of the same typical value (`make fixed-rz`) gives 61.2 to 70.9 deg, so in this sizing
the tracking device narrows the spread from 9.7 to 5.4 deg and lifts ff_hot by 2 deg. The fixed resistor
does not collapse at ss_hot here, and doc/design_notes.md gives the reason.

![Channel scan at tt](doc/scan_tt.png)

The plot is from `make scan`. Note that out follows the floating bus between en rising and the first
select, which is harmless because the ADC samples only a selected channel.

## Getting started

On a fresh machine of this project's kind, as root:

| Command | What it does |
|---|---|
| `bash .ci/setup && make scan` | installs the packages, runs the channel scan at tt and writes doc/scan_tt.png |
| `bash .ci/run` | installs the packages and runs the tests as CI does (`make check`) |

`make check` builds the gm/ID tables, runs the sizing script and the unit tests, then `signoff run` on
every configuration in signoff/ and prints signoff/pending. Other targets: `make sizing`, `make channel`
(on-resistance and leakage of a channel) and `make review` (the design review runs).

The project needs these tools from the machine image: ngspice 45, the IHP SG13G2 PDK under $PDK_ROOT,
and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and that list is
printed at the end of every CI run.

lufmuxbuf has no synthesised logic. The only gates are each channel's NAND and inverter, drawn as
sg13_hv transistors in the channel cell. The OpenROAD flow, the Icarus reset test and the logic fault
therefore do not apply.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file: top level, channel, core, amp, rzbias, bias |
| benches/ | ngspice decks for every row, the pm_spread command and the scan plot |
| measure/ | Tian loop-gain and settling-time measurement, used as post scripts |
| sizing/ | gm/ID sweep of sg13_hv devices and the sizing script |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests, test decks under tests/cases/, planted faults under tests/faults/ |
| doc/ | design review, design notes and the channel's sizing |

## Status

The whole circuit works on transistors at every corner on the schematic, and every binding row is met
there. Not built yet, as signoff/pending lists: the Verilog-A model and its bench, the layout of the core
and its extracted runs, the layout and model faults, and the datasheet.
