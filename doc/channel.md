# Channel

Each channel is an sg13_hv transmission gate from `in` to `bus` with its own select logic. A NAND of `sel` and `en` drives the PMOS switch gate directly, and an inverter of the NAND output drives the NMOS switch gate. The channel is closed only while both pins are high. The NMOS bulk is vss and the PMOS bulk is vdd, so no junction on `in` or `bus` is forward biased anywhere in the 0.3 to 1.3 V range.

| Port | Direction | Function |
|---|---|---|
| in | analog | channel input, 0.3 to 1.3 V from a 10 kOhm source |
| bus | analog | shared bus into the buffer |
| sel | input | select, high closes the channel (0 or vdd) |
| en | input | enable, low opens the channel whatever `sel` does (0 or vdd) |
| vdd, vss | supply | 2.7 to 3.6 V, 0 V |

## Sizes

| Device | W / L (um) | Reason |
|---|---|---|
| XMN | 10 / 0.45, two fingers | carries the range, worst Ron at 1.3 V and ss_hot |
| XMP | 1 / 0.40 | its drain leakage sets the off current |
| XNAND_P1, XNAND_P2 | 0.6 / 0.40 | light load |
| XNAND_N1, XNAND_N2 | 1 / 0.45 | series pair |
| XINV_P, XINV_N | 2 / 0.40, 1 / 0.45 | drive the 10 um switch gate |

The channel is drawn (doc/layout.md, Channel cell), so its schematic carries no wire loads. Every row of signoff/lufmuxbuf.toml simulates the extracted cell, whose wiring capacitance replaces the estimates that the schematic carried before (3 fF on the bus stub, 2 fF on the input, 2 fF on the NMOS gate line and 1 fF on the PMOS gate).

The inputs sit low against vdd, so the NMOS does almost all of the work. At 1.3 V and 2.7 V its overdrive is smallest, and that point sets its width. The PMOS hardly helps inside the range. Doubling its width from 4 to 8 um lowered the worst Ron at ss_hot by only 10%, and it doubled the off leakage. Doubling the NMOS width left the leakage unchanged. The PMOS is therefore kept at 1 um, where it mainly serves inputs above the range. Its drain leakage comes mostly from the gate-induced part (gate at vdd, drain at the bus). A lone 1 um PMOS at ff_hot with its drain at 0.3 V leaks 0.020 nA with the gate at vdd and 0.007 nA with the gate at 0.3 V.

The NMOS is drawn as two 5 um fingers, so the shared middle diffusion is the drain on `bus`. This cut the capacitance of an off channel at `bus` from 9.9 to 8.0 fF and the Ron at 1.3 V and ss_cold from 514 to 460 Ohm.

## Sizing runs

The runs below used the same cell with first-cut logic sizes, which do not affect these static figures. Ron is the worst over 0.3 to 1.3 V, leakage is for three off channels at ff_hot, and the capacitance is for one channel at tt with `bus` at 0.8 V.

| NMOS W (fingers) | PMOS W | Ron ss_hot | Ron ss_cold | Leak at 0.3 V | Leak at 1.3 V | C off | C on |
|---|---|---|---|---|---|---|---|
| 4 (1) | 4 | 1785 Ohm | 1037 Ohm | 0.239 nA | 0.091 nA | 7.2 fF | 20.7 fF |
| 4 (1) | 8 | 1602 Ohm | 997 Ohm | 0.477 nA | 0.183 nA | 8.7 fF | 23.6 fF |
| 8 (1) | 4 | 974 Ohm | 614 Ohm | 0.238 nA | 0.091 nA | 9.7 fF | 34.2 fF |
| 10 (1) | 1 | 824 Ohm | 514 Ohm | 0.060 nA | 0.022 nA | 9.9 fF | 38.6 fF |
| 10 (1) | 2 | 813 Ohm | 511 Ohm | 0.119 nA | 0.045 nA | 10.3 fF | 39.4 fF |
| 10 (2) | 1 | 808 Ohm | 460 Ohm | 0.060 nA | 0.022 nA | 8.0 fF | 36.1 fF |
| 12 (2) | 1 | 680 Ohm | 399 Ohm | 0.060 nA | 0.022 nA | 8.9 fF | 42.3 fF |

We chose 10 um in two fingers, which keeps Ron under 1 kOhm with about 20% to spare and holds the bus capacitance down.

## Results

The figures in this section are from the schematic, taken before the channel was drawn. The sizing runs above, the capacitance and the gate timing came from scratch decks that loaded the PDK corner files directly and were not kept. The Ron and leakage tables are repeated by `make channel` (benches/ron.sp and benches/leak.sp through `signoff sim`).

Ron was taken from a DC sweep of the input with `sel` and `en` at vdd and `bus` held 10 mV below `in`.

| Corner | 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| ss_cold (2.7 V, -40 C) | 146 | 162 | 186 | 225 | 297 | 460 |
| ss_hot (2.7 V, 125 C) | 273 | 307 | 356 | 431 | 559 | 808 |
| tt (3.3 V, 27 C) | 152 | 162 | 174 | 190 | 213 | 245 |
| ff_hot (3.6 V, 125 C) | 183 | 194 | 207 | 223 | 243 | 269 |

Ron is in Ohm and is largest at 1.3 V at every corner. With 10 kOhm of source and about 0.25 pF of bus, the worst case adds under 3 ns to the bus time constant.

The leakage bench (benches/leak.sp) holds `bus` at `vin` and puts three off channels with their inputs at the other end of the range (1.6 V minus `vin`), each through 10 kOhm. The figure is the average current into `bus` late in a transient, first with `en` low and then with `en` high, and the larger magnitude is printed. Both windows gave the same current at every point below. The specification's limit is 2 nA at ff_hot, and our target is 0.2 nA.

| Corner | vin | leak_na |
|---|---|---|
| ff_hot | 0.3 V | 0.0599 |
| ff_hot | 1.3 V | 0.0222 |
| tt | 0.3 V | 0.000225 |
| tt | 1.3 V | 0.000013 |

The capacitance that one channel adds at `bus` came from an AC run at 1 MHz with `in` held through 10 kOhm at the same voltage as `bus`. It includes the 3 fF bus stub. A closed channel also adds the capacitance of its input side.

| Corner | Off, 0.3 V | Off, 1.3 V | On, 0.3 V | On, 1.3 V |
|---|---|---|---|---|
| tt | 8.3 fF | 7.7 fF | 37.3 fF | 36.3 fF |
| ss_cold | 8.6 fF | 8.1 fF | 37.0 fF | 35.0 fF |
| ff_hot | 8.0 fF | 7.4 fF | 37.6 fF | 36.7 fF |

A bus with one closed and three open channels therefore carries about 60 fF from the channels.

The switch gate settles within 0.5 ns of a 1 ns `sel` edge through 1 kOhm on closing and within 1.8 ns on opening. Those times were measured at tt, ss_cold and ss_hot with the input at 1.3 V and 0.25 pF on `bus`.

## Drawn channel

signoff/lufmuxbuf_channel.toml checks the drawn cell alone: DRC, LVS, extraction, one row of our own at the five corners of signoff/drawn.limits.toml, and a planted layout fault.

The row holds the on-resistance at 1.3 V (ron_13_ohm of benches/ron.sp), where the NMOS overdrive is smallest. Its limit comes from the settling budget, in which the bus RC has 40 ns of the 500 ns. A 1 V step settles to 1 mV in ln(1000) = 6.9 time constants, so (10 kOhm + Ron) times the largest bus of 0.3 pF may reach 5.8 ns. That leaves 9.3 kOhm for Ron, against the budget's 0.6 kOhm. The row is therefore a bar against an open or a far too narrow switch, and the measured figures below stay the design's own check.

From `signoff run signoff/lufmuxbuf_channel.toml -j 2` on commit d7c9e9e, on the extracted channel:

| Corner | ron_13 (Ohm) |
|---|---|
| tt | 245.4 |
| ss_cold | 459.9 |
| ss_hot | 807.8 |
| ff_hot | 268.7 |
| ff_cold | 144.0 |

These equal the schematic's figures above, because the extraction gives capacitance only and no wire resistance.

The leakage row moved when the drawn channel replaced the schematic. `signoff sim signoff/lufmuxbuf.toml leak --corner ff_hot` on commit b7d12de gave 0.0336 nA at 0.3 V and 0.0178 nA at 1.3 V on the extracted channels, against 0.0599 and 0.0222 nA with `--schematic` in the same tree. Extracted devices carry pre_layout=0, which shortens the kit's gate overlap length by 10 nm, and with it the PMOS gate-induced drain leakage. The schematic with pre_layout=0 on XMP alone gave 0.0336 nA at 0.3 V, the same as the extraction (the same command with `--schematic` in a scratch copy of commit b7d12de).

The scan and settling rows on the extracted core and channels, in the same tree:

| Command | Result |
|---|---|
| `signoff sim signoff/lufmuxbuf.toml scan --corner tt` (commit d7c9e9e) | err_mv 0.019 mV (func_tt, limit 10 mV) |
| `signoff sim signoff/lufmuxbuf.toml settle --corner ss_hot` (commit b7d12de) | 208.1 ns rising and 153.3 ns falling (limit 500 ns), 651.8 and 519.5 ns with lp high (limit 1000 ns) |

## Planted faults

tests/faults/channel_nmos_gate_complement.patch wires the NMOS switch gate to the NAND output instead of the inverter output, in both the schematic and the layout script. In the drawing, the NMOS gate bar is strapped on Metal1 to XMP's gate contact above it, in place of its via to the gate_n line, so the patched drawing still matches the patched schematic. It is built with `make layout`. With it, the channel scan at tt reads 699.98 mV against the func_tt limit of 10 mV (`signoff sim signoff/lufmuxbuf.toml scan --corner tt` in a scratch copy of commit d7c9e9e with the patch applied, on the extracted channels, after `signoff run signoff/lufmuxbuf_channel.toml --only drawn` gave DRC 0 and an LVS match there). Earlier, on the schematic, an off channel conducted through the NMOS and the leakage bench read about 2.9e5 nA at ff_hot at both ends of the range. A selected channel was left with only the narrow PMOS, and its Ron at tt rose from 162 Ohm to about 7e12 Ohm at 0.5 V.

tests/faults/channel_gate_n_via.patch leaves out the via from the inverter's output strip to the gate_n line, so the NMOS switch gate floats. signoff/lufmuxbuf_channel.toml catches it by LVS (the run named above).

## Not run

- Crossings outside the four corners (fast and hot at low supply, for example) were not run on the channel.
- Mismatch was not run, since the channel has no matched devices.
