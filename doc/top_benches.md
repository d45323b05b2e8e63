# Benches on the whole IP

Two benches instantiate the top level, lufmuxbuf, and read figures that need the whole IP: the isolation
of the off channels and the follower's phase margin read from the closed loop. They serve the rows
pm_ip, isolation_100k and isolation_1m of signoff/lufmuxbuf_top.toml, which simulate the whole extracted
macro, where the loop can't be broken for a Tian probe. The figures below were taken while the macro was
being drawn, on the schematic top level of signoff/lufmuxbuf.toml around the extracted core and channels,
with the top level's former wire-load estimates (40 fF on the bus, 20 fF on out). Sources follow the other
decks: inputs through 10 kOhm, sel, en and lp through 1 kOhm, the same ibias reference, and out loaded by
the 2.22 pF cap_cmim.

| Bench | Deck | Post script | Figures |
|---|---|---|---|
| isolation | benches/isolation.sp | none | iso_100k_db, iso_1m_db, and iso_chN_100k_db, iso_chN_1m_db for each off channel |
| pm_cl | benches/pm_cl.sp | measure/pm_cl.py | pm_deg, ugf_mhz |

## Isolation

ch0 is selected at 0.8 V. A 1 V AC source drives one off channel's input through its 10 kOhm while the
other two sit at 0.8 V DC, once for each of ch1, ch2 and ch3. The bench prints the ratio of that input
pin to out in dB at 100 kHz and 1 MHz for each channel, and the lowest of the three.

On the schematic the figure is very large, because the schematic channel has no capacitance from its input
to the bus. What remains is the path through the switch gates' overlap capacitances and the gate drivers,
which falls with the square of frequency. From `signoff sim signoff/lufmuxbuf.toml isolation --corner
CORNER` at commit fa50cfa (extracted core, schematic channels and top level):

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| iso_100k_db (dB) | 206.7 | 207.9 | 201.6 | 204.5 | 210.3 |
| iso_1m_db (dB) | 163.6 | 164.3 | 159.7 | 161.9 | 165.9 |

The three channels give the same figure to 0.01 dB, since their schematics are equal. The extracted top
will be set by the wiring instead. The bus sees about 10.2 kOhm (source and on-resistance), so 60 dB at
1 MHz allows about 16 fF from one off input to the bus. A throw-away copy of the tt run with 16 fF added
from in2 to the bus gave 59.8 dB at 1 MHz and 79.8 dB at 100 kHz, and the bench reported ch2 as the worst.
The same capacitor on in1 and on in3 was picked out in the same way.

The drawn channel puts 0.89 fF from in to bus. With the extracted channels (`signoff sim
signoff/lufmuxbuf.toml isolation --corner CORNER` at commit 92b0d80) the figures are:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| iso_100k_db (dB) | 104.9 | 104.9 | 104.7 | 104.9 | 104.9 |
| iso_1m_db (dB) | 84.9 | 84.9 | 84.7 | 84.9 | 84.9 |

The three channels are again equal, and the worst corner is ss_hot. The bus wiring of the top level
comes on top of this.

## Closed-loop phase margin

The top level ties the core's inverting input to out inside the macro, so no probe can go into the loop.
pm_cl drives the selected input's source with AC 1 and writes v(out) and v(xdut.bus), the bus being an
inner net of the top that keeps its name in the extraction. With H = v(out)/v(xdut.bus) the loop gain of
a unity follower is T = H/(1 - H). The deck also writes the error v(xdut.bus) - v(out), taken in
double precision, because near DC it is 80 to 95 dB below the bus and wrdata prints only 8 to 10 digits.
measure/pm_cl.py checks that the error is bus minus out, forms T = out/error, and reads the margin and
crossover with the margin code of measure/tian.py. It does not print the DC gain (see below). The deck
solves its operating point at reltol 1e-4 (see below).

Small-step overshoot and closed-loop peaking were not used. Both read the same H, so they carry the same
bias as the reading below, and they add a two-pole model on top of it.

### Against the Tian probe

Runs: `signoff sim signoff/lufmuxbuf.toml stb --corner CORNER --at vin=0.3,1.3 --at lp=0,1 -j 2` and the
same for pm_cl, at commit fe1fe14, extracted core and extracted channels. Margins in degrees:

| Corner | lp | Input | stb (Tian) | pm_cl | Difference | Crossover, stb / pm_cl (MHz) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.3 V | 66.09 | 68.41 | +2.31 | 11.79 / 11.78 |
| tt | 0 | 1.3 V | 65.53 | 67.75 | +2.21 | 11.95 / 11.95 |
| tt | 1 | 0.3 V | 70.46 | 71.19 | +0.73 | 4.46 / 4.44 |
| tt | 1 | 1.3 V | 70.23 | 70.90 | +0.67 | 4.43 / 4.41 |
| ss_cold | 0 | 0.3 V | 67.80 | 70.17 | +2.37 | 12.37 / 12.38 |
| ss_cold | 0 | 1.3 V | 67.02 | 69.28 | +2.26 | 12.52 / 12.53 |
| ss_cold | 1 | 0.3 V | 72.53 | 73.33 | +0.80 | 4.84 / 4.82 |
| ss_cold | 1 | 1.3 V | 72.09 | 72.81 | +0.72 | 4.78 / 4.76 |
| ss_hot | 0 | 0.3 V | 68.35 | 69.91 | +1.56 | 8.67 / 8.65 |
| ss_hot | 0 | 1.3 V | 68.15 | 69.64 | +1.49 | 8.68 / 8.67 |
| ss_hot | 1 | 0.3 V | 71.39 | 71.83 | +0.43 | 3.14 / 3.13 |
| ss_hot | 1 | 1.3 V | 71.55 | 71.94 | +0.39 | 3.06 / 3.06 |
| ff_hot | 0 | 0.3 V | 63.40 | 65.57 | +2.16 | 10.78 / 10.77 |
| ff_hot | 0 | 1.3 V | 62.96 | 65.05 | +2.09 | 10.95 / 10.94 |
| ff_hot | 1 | 0.3 V | 67.39 | 68.04 | +0.65 | 3.95 / 3.93 |
| ff_hot | 1 | 1.3 V | 67.33 | 67.94 | +0.61 | 3.92 / 3.91 |
| ff_cold | 0 | 0.3 V | 62.35 | 65.53 | +3.18 | 15.13 / 15.18 |
| ff_cold | 0 | 1.3 V | 61.39 | 64.46 | +3.08 | 15.46 / 15.51 |
| ff_cold | 1 | 0.3 V | 67.84 | 69.00 | +1.16 | 6.00 / 5.97 |
| ff_cold | 1 | 1.3 V | 67.31 | 68.39 | +1.08 | 6.01 / 5.99 |

The same runs at commit fa50cfa, on schematic channels, gave the same margins within 0.02 deg.

The crossover agrees within 0.5%, and the closed-loop reading is always higher, by 0.4 to 3.2 deg. The
difference grows with the crossover frequency, about 0.16 to 0.21 deg per MHz, and both readings put the
worst case at ff_cold, 1.3 V, lp low.

The closed loop moves both gates of the input pair with the bus, while the Tian probe at inn moves only
one. With a common-mode gain A_c the closed-loop reading is T_cl = (T + A_c)/(1 - A_c), which has the
same closed-loop poles as T but reads a higher phase near the crossover. The common mode reaches the
output through the tail's capacitance, which is why the gap scales with frequency. We checked this on
throw-away copies of the schematic runs at tt, 0.3 V, lp low (`signoff sim signoff/lufmuxbuf.toml stb
--schematic --corner tt --at vin=0.3`, and the same for pm_cl), with a capacitor added in the amplifier:

| Added capacitor | Tian (deg) | pm_cl (deg) | Difference (deg) |
|---|---|---|---|
| none | 66.33 | 68.82 | +2.50 |
| 0.3 pF from tail to vdd | 66.21 | 69.42 | +3.21 |
| 1 pF from tail to vdd | 65.84 | 70.67 | +4.82 |
| 0.2 pF from the mirror node nm to vss | 63.60 | 66.04 | +2.44 |
| 0.5 pF from the mirror node nm to vss | 60.55 | 62.89 | +2.34 |

Tail capacitance widens the gap and hardly moves the Tian figure. Mirror capacitance lowers both readings
together, so the mirror pole is seen by both and is not the cause. Near DC the same term moves the gain
read from the closed loop. From the data files of the runs above it is 1.3 to 3.0 dB above the Tian
figure at 1.3 V and within 0.2 dB at 0.3 V, which is why pm_cl prints no gain.

The common-mode term also makes the reading sensitive to the operating point. At tt, lp high, 1.3 V on
the drawn channels, the default reltol let ngspice settle by source stepping on a point 0.6 mV away on
ibias, and the loop gain read from the closed loop moved by 2% at every frequency, 0.33 deg of margin.
The Tian figure did not move. With reltol 1e-4 in the deck both paths give 70.90 deg.

A row on pm_cl therefore reads up to 3.2 deg optimistic on this core. To hold the specification's 55 deg,
its limit must be raised by at least the largest difference above, to 58.2 deg, or the core's Tian row
must stay beside it.

## Leakage and kick on the drawn channels

The datasheet's leak and kick figures now come from `make datasheet-figures` at commit aaf93be, with the
wire loads extracted from the macro (3.7 fF on the bus in place of 40 fF), which moves the bus more at
every corner. The comparison below isolates the channel itself. These two rows' benches were run on the
drawn channel cell as soon as it had its layout key, with the
extracted core and channels (`signoff sim signoff/lufmuxbuf.toml leak --corner ff_hot --at vin=0.3,1.3
-j 2` and `signoff sim signoff/lufmuxbuf.toml kick --corner CORNER --at vin=0.3,1.3 -j 2` at commit
92b0d80). For comparison, the same commands ran on the schematic channel at commit fa50cfa, and the
datasheet's kick table comes from `make datasheet-figures` at commit 6843568, also on the schematic
channel.

Leakage at ff_hot, in nA:

| Figure | Input | Schematic channel, fa50cfa | Drawn channel, 92b0d80 |
|---|---|---|---|
| leak.leak_na | 0.3 V | 0.0599 | 0.0336 |
| leak.leak_na | 1.3 V | 0.0222 | 0.0178 |
| leak.leak_zero_na | 0.3 V | 1.209 | 1.235 |
| leak.leak_zero_na | 1.3 V | 1.809 | 1.814 |

Kick when ch0 opens and ch1 closes 20 ns later:

| Figure | Input | Channel | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| kick_out_mv (mV) | 0.3 V | schematic, fa50cfa | 178 | 144 | 117 | 184 | 208 |
| kick_out_mv (mV) | 0.3 V | drawn, 92b0d80 | 176 | 138 | 115 | 183 | 207 |
| kick_out_mv (mV) | 1.3 V | schematic, fa50cfa | 108 | 50 | 45 | 143 | 176 |
| kick_out_mv (mV) | 1.3 V | drawn, 92b0d80 | 80 | 43 | 35 | 125 | 122 |
| kick_bus_mv (mV) | 0.3 V | schematic, fa50cfa | 294 | 196 | 191 | 356 | 369 |
| kick_bus_mv (mV) | 0.3 V | drawn, 92b0d80 | 281 | 186 | 187 | 344 | 367 |
| kick_bus_mv (mV) | 1.3 V | schematic, fa50cfa | 139 | 63 | 70 | 197 | 214 |
| kick_bus_mv (mV) | 1.3 V | drawn, 92b0d80 | 103 | 54 | 54 | 170 | 141 |
| kick_recover_ns (ns) | 0.3 V | schematic, fa50cfa | 86 | 79 | 97 | 94 | 77 |
| kick_recover_ns (ns) | 0.3 V | drawn, 92b0d80 | 86 | 78 | 97 | 93 | 77 |
| kick_recover_ns (ns) | 1.3 V | schematic, fa50cfa | 77 | 65 | 77 | 86 | 81 |
| kick_recover_ns (ns) | 1.3 V | drawn, 92b0d80 | 73 | 63 | 58 | 84 | 66 |

The schematic runs at fa50cfa agree with the datasheet's table within 3 mV and 1.3 ns except at 1.3 V at
ff_hot (datasheet 119 mV on out, 161 mV on the bus, 83 ns) and the recovery at 1.3 V at ff_cold
(datasheet 71 ns). Those figures predate the low-power mode and the later core changes.

The drawn channel leaks less at the range ends and kicks less at 1.3 V. Both come from the kit's device
model and not from the wiring. A schematic device has pre_layout=1, which adds 10 nm (NMOS) and 24 nm
(PMOS) of gate overlap and an outer fringe capacitance, while an extracted device has pre_layout=0 and
gets its fringe from the extracted wiring. The overlap sets part of the off switch's drain leakage and of
the gate charge that an edge couples into the bus. At 1.3 V the switch's channel charge is small, so the
overlap's share of the kick is large. We checked this on throw-away copies of the drawn-channel runs,
with pre_layout=1 put back on the extracted channel's devices and its wiring capacitors removed. The leak
run at ff_hot, 0.3 V then gave 0.0599 nA and 1.209 nA, equal to the schematic, and the kick run at tt,
1.3 V gave 105 mV on out, against 103 mV for the schematic channel without its wire loads (a copy of the
configuration without the channel's layout key). The channel's extracted wiring capacitors alone move
the kick at tt, 1.3 V by only 3 mV (80 mV with them, 83 mV without).
