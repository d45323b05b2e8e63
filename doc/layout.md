# Layout

lufmuxbuf_core (amplifier, Rz replica and bias) is drawn by layout/lufmuxbuf_core.py from the kit's
SG13_dev PCells. `make layout` writes build/gds/lufmuxbuf_core.gds, which is never committed. The script
joins two regions, each drawn by a script of its own:

- layout/core_amp.py, the amplifier region at the bottom (73.5 x 55.5 um)
- layout/core_bias.py, the bias region on top (73.5 x 96.3 um)

Both regions take the kit's layer numbers and their via stacks from layout/kit.py.

Between them runs a channel of Metal3 tracks, one a shared net (tail, out, rzg, enb, vdd, vss, with 4 um
for the supplies). Amplifier stubs rise to the tracks on Metal2 and bias stubs fall to them on Metal4, so
stubs of the two regions never meet whatever their x. The pins out, vdd and vss are on their tracks, and
inp, inn, ibias, en and lp on their Metal2 stubs, all labelled in the top cell.

![Core layout](layout_core.png)

The plot is made by `make layout-png` (layout/png.py) from the GDS of the same commit.

## Floorplan and matching

| Region | Devices | Matching |
|---|---|---|
| amplifier, NMOS row | M6 (12 fingers), M6R (2 fingers), mirror M3 and M4 | dummy, M6, M6R, dummy as one finger array, so M6R is cut from M6's row at the same current density and orientation. M3 and M4 interdigitated ABBA on an active of their own, with a one-finger dummy abutted at each end |
| amplifier, centre | Cc, XMZ, XMR | Cc is one cap_cmim, top plate on node x, bottom plate facing M6. XMZ sits beside Cc next to the M6 gate, XMR beside it in the same orientation |
| amplifier, top | input pair XM1 and XM2 | AABBBBAA over BBAAAABB in one n-well tied to vdd, so both halves share one centroid. Each row ends in a one-finger dummy abutted at each end |
| bias, bottom | XRB and XRP, NMOS reference, enable and power-down switches | each resistor as 8 series rppd segments of 1 x 21.625 um, snaking with Metal1 jumpers |
| bias, above the NMOS reference | low-power units XMN1A to XMN1C on their own substrate tie | one row of 12 fingers of 4/2 um, as XMN1, with a one-finger dummy at each end, gates to vss |
| bias, NMOS band | low-power switch XMLP beside the power-down switches | |
| bias, PMOS well | cascodes XMPC, XM8C, XM7C, then the current-source array | see below |
| bias, top | XRPL and its switch XMRS | XRPL as 12 series rppd segments of 0.5 x 21.625 um above the well, XMRS in the top of the well under it |

The PMOS current sources are one array of twelve equal slots of 30/2 um with 6 fingers, all in one
orientation, each row ending in a one-finger dummy:

```
row C:  M7    tail  M7    M7
row B:  dummy XMP1  M8    dummy
row A:  M7    M7    tail  M7
```

M7 and the tail share the array's centroid, and the bias unit XMP1 and the replica's M8 sit in the middle
row. The two dummy units have every terminal at vdd, so LVS drops them.

Every NMOS lies within 20 um of a substrate tie (LU.b) and every n-well has its own tie.

### Dummies

Every matched group ends in a one-finger dummy at each side, on the group's own active and at its finger
pitch, so the outer fingers of the group see the same active edge and stress as the inner ones. The
kit's HV model has its stress parameters off and the extraction writes no sa or sb, so no simulation
shows an offset from a missing dummy. The drawing is checked instead.

| Group | Fingers, dummies included | Dummy terminals |
|---|---|---|
| dummy, M6, M6R, dummy | 16 of 12/2 um | every terminal on vss, dropped by LVS |
| mirror XM3 and XM4 | 6 of 12/2 um | gate, source and bulk on vss, drain on the XM3 drain strip (nm) |
| input pair, each of the two rows | 10 of 8/1 um | gate, source and bulk on vdd, drain on the end tail strip |
| NMOS reference XMN1 and XMN2 | 10 of 4/2 um | every terminal on vss, dropped by LVS |
| low-power units XMN1A to XMN1C | 14 of 4/2 um | every terminal on vss, dropped by LVS |
| PMOS current-source array, each of the three rows | 26 of 5/2 um | every terminal on vdd, dropped by LVS |

A dummy abutted at the end of the mirror or the pair shares its inner strip with a drain of the group,
because ABBA puts XM3's drain and the pair's tail on the outer strips. Those six dummies are therefore
in the schematic (XMDN1, XMDN2 and XMDP1 to XMDP4 in circuits/lufmuxbuf_amp.spice), held off by their
gates, and LVS matches them.

layout/matching.py reads the GDS and, for each group in its table, finds the fingers in the group's
window, checks their count, size and pitch, and checks that they all lie on one continuous active that
ends one source or drain strip past the end fingers. The bias region's groups are in the same table.
tests/test_layout_matching.py runs it on build/gds/lufmuxbuf_core.gds (`make test` draws the core
first) and on small layouts of its own, one of which puts a dummy on an island of its own and must fail.

## Results

From `signoff run signoff/lufmuxbuf_core.toml` in `.ci/run` on a fresh clone of commit 80ba26c, on the
extracted core with lp low:

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | match |
| Area | 12,698 um2 (73.5 x 172.8 um) |
| Wiring capacitance | 652.9 fF |
| core_pm, lowest of five corners and both input ends | 61.4 deg at ff_cold, 1.3 V (limit 55 deg) |
| Planted layout fault (via to the Rz gate left out) | caught by LVS |

| Corner | core_pm at 0.3 V (deg) | core_pm at 1.3 V (deg) |
|---|---|---|
| tt | 66.2 | 65.6 |
| ss_cold | 67.9 | 67.1 |
| ss_hot | 68.5 | 68.3 |
| ff_hot | 63.5 | 63.1 |
| ff_cold | 62.3 | 61.4 |

The low-power mode added 2,296 um2, most of it XRPL above the well and the row of XMN1A to XMN1C.
The margins above are within 0.2 deg of those before the mode (commit b96f741), so the new devices
load no node of the loop.

`make rules` in the same run: no LU.b or wide-metal spacing violation, and the farthest N+ point is
7.15 um from a substrate tie.

## Rules of our own

layout/rules.py measures LU.b and the wide-line spacing rules (Metal1 to Metal5 and TopMetal2) on the
GDS, beside the kit's deck, and reports the worst distance or gap for each rule. A missing, garbled or
truncated GDS, a missing cell, or a layout with no Activ or no metal stops it with exit code 2, and a
violation gives exit code 1. tests/test_rules.py builds a small GDS for each rule, one that breaks it and
one that keeps it.

## Problems met while drawing

### First floorplan twice as wide as needed

The first bias region put the resistors, the NMOS reference and the PMOS array side by side in one band,
167.5 um wide over a 73.5 um amplifier, so the core measured 167.5 x 105.1 um (17,605 um2 in
`signoff run signoff/lufmuxbuf_core.toml` at commit 51b5ab9) and was mostly empty.

- Cause: the PMOS array was laid as two rows of seven 14.3 um slots.
- Fix: three rows of four slots with one-finger end dummies, the cascodes in a row beneath, and the
  resistors and the NMOS reference side by side under them. The core is now 10,402 um2 (run named under
  Results).

### A failed script still exits 0

`klayout -zz -r` returns 0 when the script ends through SystemExit, so a script that stops with
`sys.exit(1)` lets make carry on with an old GDS.

- Fix: the scripts raise an exception (LayoutError), which makes KLayout exit non-zero, and `make layout`
  always redraws.

### No DC solution at 0 V in on the extracted core

With the extracted core, input_low's DC sweep from 0.4 V down to 0 V failed at its last point at ff_cold.
Dynamic and true gmin stepping and source stepping all failed there, and ngspice took the point from its
transient fallback. The singular-matrix warnings named the nodes between the series rppd segments,
which the schematic does not have.

- Fix: input_low walks the input from 0.4 V to 0 V in a 40 us transient ramp and holds it for 10 us, and
  the figure is read at the end. At ff_cold it gives 5.45 mV (`signoff run signoff/lufmuxbuf.toml` at
  commit b98997a), against 5.67 mV from the fallback in the same run at commit 51b5ab9, both on the
  extracted core.

### Mirror and pair dummies on islands of their own

The first drawing placed the mirror's only dummy 0.7 um to the right of the mirror on an active of its
own, with the M6 row 1.0 um to its left, so the mirror's active ended at XM3's outer drains and XM3 alone
had the active edge. The input pair's dummies sat 0.62 um off each row in the same way. The doc claimed
dummies at both ends.

- Cause: the dummies were drawn with every terminal on the rail, so LVS would drop them, and an
  abutted dummy must share a strip with a drain of the group.
- Fix: one-finger dummies abutted at the pitch on each group's own active, listed in the schematic
  with their gates off, and layout/matching.py to check every group in the GDS.

## Notes on the extraction

- The offset row's sigma of 30 samples moves with the drawing even where the amplifier region is not
  touched: 1.39 to 1.49 mV on the schematic at the four corners of the time (`signoff run --only spec`
  before the core was drawn), then 1.05 to 1.11 mV on the extraction of the first bias region and 1.58
  to 1.65 mV on the present one (`signoff run signoff/lufmuxbuf.toml` at commits 51b5ab9 and b98997a). The
  extraction splits every finger into a device of its own, and each device takes its own draws in
  netlist order, so a new drawing deals the fixed seed's numbers out to other devices. A 30-sample
  estimate of a sigma has a spread of about 13%. A hand estimate from the kit's mismatch parameters
  (delvto of the pair and the mirror, with the length mismatch averaged over the split fingers) gives
  about 1.3 mV, so we read the moves as sampling. We have not run a larger sample to confirm it. Every
  figure is under the 3 mV limit. With the six dummies of the mirror and the pair added to the schematic
and the layout, the same row gives 1.07 to 1.13 mV (`signoff run signoff/lufmuxbuf.toml -j 2` on the
sources of commit 28f2112), and with the low-power units added 1.36 to 1.42 mV (`.ci/run` at commit
80ba26c), which we read the same way.

## Channel cell

lufmuxbuf_channel is drawn by layout/lufmuxbuf_channel.py from the same SG13_dev PCells, with the Sheet
helper of layout/kit.py. `make layout` writes build/gds/lufmuxbuf_channel.gds. The script's
`draw(layout)` returns the cell, with its origin at the lower left corner, and its port boxes, so the top
level can place four of them. Run alone, it wraps the cell in a top cell lufmuxbuf_channel and labels the
ports there.

```
 y 13.74 +---+--------------------------------------+
         |   |  vdd rail, ntap1                     |
         |   |  XMP      XINV_P   XNAND_P1 XNAND_P2 |
         | b |  gate_p line (Metal2)                |
         | u |                          en -------->|
         | s |  gate_n line             sel ------->|
         |   |  XMN      XINV_N   XNAND_N1 XNAND_N2 |
         |   |  2 x 5 um                            |
         |   |  in -------------------------------->|
         |   |  vss rail, ptap1                     |
 y 0     +---+--------------------------------------+
         x 0                                     x 8.4
```

The cell is 8.4 x 13.74 um (115.4 um2). We placed the devices as follows:

- XMN sits at the west end as two 5 um fingers with the shared middle drain on bus. XMP sits over XMN's
  east strip, which carries in straight up on Metal1 to XMP's source.
- The NMOS band (XMN, XINV_N and the NAND pull-downs, which share their stack strip) faces the PMOS row
  in the n-well across a 2.4 um gap. Each NMOS and PMOS gate pair of the NAND and the inverter is joined
  by one straight poly line across the gap, and sel, en and the inverter input are contacted on it.
- The switch gate bars face each other across the gap, and their contacts sit one above the other over
  XMN's west finger, so the gate_n and gate_p lines run on Metal2 at two heights.
- One ThickGateOx rectangle covers both rows, and one pSD rectangle covers the PMOS row.

### Ties

A ptap1 along the bottom edge ties the substrate under the vss rail (1.3 um of Metal1), and an ntap1 1 um
wide along the top edge ties the n-well under the vdd rail. Both run the full width. The farthest N+
point is 6.01 um from the substrate tie (`make rules` on commit d7c9e9e).

### Ports

| Port | Layer | Box in the cell (um) |
|---|---|---|
| bus | Metal3 | x 0 to 0.8, the whole height along the west edge |
| in | Metal2 | y 3.35 to 3.65, from x 1.15 to the east edge |
| sel | Metal2 | y 7.55 to 7.85, from x 5.965 to the east edge |
| en | Metal2 | y 8.25 to 8.55, from x 6.795 to the east edge |
| vss | Metal1 | y 0 to 1.3, the full width |
| vdd | Metal1 | y 12.5 to 13.74, the full width |

`draw()` gives these boxes in database units, and layout/lufmuxbuf_channel.py names each port's metal
in PORT_LAYERS. tests/test_channel_ports.py checks the labelled GDS against this table.

The cells stack in a column at a pitch of 13.74 um, every second one mirrored about x, so two neighbours
share a vdd or a vss rail and the bus bars join into one Metal3 line down the west side. The ties are
placed for this. The ntap1's n-well and buried layer end at the top edge and merge with the neighbour's,
and the ptap1's pSD stops 0.16 um inside the bottom edge, so two mirrored cells leave 0.32 um between
their pSD (pSD.b asks 0.31 um). A cell must never abut another unmirrored, which would join vdd to vss.

### Results

From `signoff run signoff/lufmuxbuf_channel.toml -j 2` on commit d7c9e9e, on the extracted channel:

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | match, 8 devices and 6 ports |
| Area | 115.4 um2 (8.4 x 13.74 um) |
| Wiring capacitance | 9.75 fF |
| ron_13, worst of five corners | 807.8 Ohm at ss_hot (limit 9300 Ohm) |
| Planted layout fault (via from the inverter output to the gate_n line left out) | caught by LVS |

The wiring capacitance of each signal net, summed over the netlist's coupling capacitors, against the wire
loads that the schematic carried before:

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| bus | 2.64 | 3 |
| in | 2.57 | 2 |
| gate_n | 2.39 | 2 |
| gate_p | 2.60 | 1 |

`make rules` on the same commit found no LU.b or wide-metal spacing violation in the channel.

## Macro

The whole IP is one hard macro, lufmuxbuf, drawn by layout/lufmuxbuf.py. The script takes the core and the
channel cell from their own scripts' `draw(layout)`, which return each cell without labels and its port
boxes, and places them as below. `make layout` writes build/gds/lufmuxbuf.gds after the core's and the
channel's own GDS. The macro is 101.9 x 172.765 um (17,605 um2), set by the core's height.

```
 north edge:   lp                         en, sel0 to sel3
         +----------------------+--------+-------+--------+
         |                      |        |       |        |
         |  core                | supply |  ch3  | select |--- in3
 west    |  ibias, en, lp stubs | lane   |  ch2  | tracks |--- in2   east
 edge:   |  out track, inn      |        |  ch1  |        |--- in1   edge
 out,    |  inp <--- bus tap ---|--------|- bus  |        |--- in0
 ibias   |                      | vdd    |  ch0  |        |
         |                      | vss    +-------+        |
         +----------------------+--------+----------------+
 south edge:                      vdd vss
          x 0                73.5     84.5    92.9     101.9
```

### Floorplan

- The core sits at the origin. Its inputs, inp and inn, end at its east edge, so the channels stand in a
  column on that side, with the bus down the column's west side.
- Between the core and the column runs the supply lane: the vdd strap (x 74.5 to 78.5) and the vss strap
  (x 79.5 to 83.5), both 4 um of Metal4 from the south edge up to the column's last rail of their net.
- The column (x 84.5 to 92.9, y 34.19 to 89.15) holds ch0 at the bottom to ch3 at the top. ch1 and ch3 are
  mirrored about x, so each pair of neighbours shares a rail.
- East of the column, five Metal3 tracks 0.6 um wide on a 1.6 um pitch (en, then sel0 to sel3) rise to the
  north edge. The in tracks continue on Metal2 under them to the east edge.
- The column's height is fixed at y 34.19 so that the bus tap to inp meets ch1 between its rails, and the
  core's supply tracks meet the straps where no rail of the column needs a via stack.

We kept the column on the core's east side. A column north of the core would need a bus of about 100 um
down to inp, and one west of it would cross the amplifier region.

### Bus and output

The four cells' Metal3 bars (0.8 um) join into one bus 55 um long. A single Metal3 tap, 1 um wide and
15.8 um long, runs west from it at y 54.13 to 55.13, under both straps, onto the core's inp stub through a
2 x 2 Via2. The tap sits 0.9 um below the top of the stub, so that its cuts keep 0.22 um from the Via2 where
the core's inp trunk lands.

inn is tied to out inside the macro: inn's Metal2 stub rises to the core's out track (y 59.53 to 60.53),
which continues on Metal3 to the core's east edge, and a 2 x 2 Via2 joins them. The out track also
continues 1.5 um west to the pin. The macro therefore has no sense pin.

The wire loads that these routes add are 3.68 fF on bus and 3.14 fF on out, on the extracted layout
(`make wire-loads` at commit 36238c8). Each is the macro's extracted capacitance on the net, coupling
included, less what the leaves' own extractions put on it (four channels' bus and the core's inp, or the
core's out and inn together). The schematic's former estimates were 40 fF and 20 fF. The figures go into
circuits/lufmuxbuf_wires.spice, which the configuration of kind models includes for its schematic top
level. LVS of the macro reads an empty lufmuxbuf_wires instead (circuits/lufmuxbuf_wires_drawn.spice),
since there the extraction holds the metal's capacitance.
With these loads, the schematic top level around the extracted leaves settles in 210.8 ns at ss_hot
(rising step, `signoff sim signoff/lufmuxbuf.toml settle --corner ss_hot -j 2` at commit e7d77f5), and
the extracted macro in 210.5 ns (Results below).

### Supplies and ties

- The vdd strap lies west of the vss strap, so that no vss rail of the column passes under it.
- The core's vdd track (Metal3, 4 um, y 65.53 to 69.53) already ends at the core's east edge and runs on
  for 1 um to the vdd strap. The core's vss track (y 70.53 to 74.53) is only 4 um long, over its stubs, so
  it is extended on Metal3 through the free part of the core's channel, from x 39.5 to the vss strap,
  under the vdd strap. Both join their strap through a Via3 array at 0.29 um spacing (V3.b1).
- The channels' Metal1 rails continue west to their strap and rise through an 8 x 2 via stack. The column
  has three vss rails (its bottom, between ch1 and ch2, its top) and two vdd rails.
- Every channel ties the substrate under its vss rail (ptap1) and its n-well under its vdd rail (ntap1),
  and the core has its own ties. Below the column, from y 2 to 30, a ptap1 runs under the vss strap and an
  ntap1 with its n-well under the vdd strap, each joined to its strap by seven via stacks, so that the
  supply pins have a tie of their own at the south edge.
- The pins are the straps' ends at the south edge.

The core is not changed. ibias, en and lp are Metal2 stubs at the foot of the bias region (y 76.5 to 84.6),
and the macro reaches them from above:

- ibias rises through a via stack to Metal4 and runs west at y 80.1 to 81.1 to the west edge. Metal4 is
  free in the bias region below y 95.7.
- lp rises to Metal4 and runs straight north, 0.7 um wide, to the north edge. On its way it meets the bias
  region's own lp line (Metal4 at y 106.1), the only Metal4 line there that reaches x 62.
- en rises to Metal5 and runs east at y 77.5 to 78.5 to the en track. Metal5 is free everywhere above the
  amplifier's compensation capacitor (y 53.8).

### Pins

Each pin is labelled in the top cell only: a metal box, the same box on the pin datatype and the text on
datatype 25. No inner net carries a label. The positions below are those of lef/lufmuxbuf.lef, which
`make lef` has written unchanged since commit 1e577a8, and tests/test_macro_pins.py checks each pin's edge
and metal in the GDS.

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

Each pin box is 1 um long, from the edge inwards. The inputs face the sources, the selects and controls
face the ADC's controller on the north side, and out, ibias and the supplies face the rest of the chip.

### Results

From `signoff run signoff/lufmuxbuf_top.toml -j 2` at commit a1aed27, on the extracted macro with lp low:

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | match, 77 devices and 14 ports |
| LEF | size, 14 pins on their own nets' metal, no metal outside a PIN or OBS |
| Rebuilt LEF | the committed abstract equals the one built from the GDS |
| Area | 17,605 um2 (101.9 x 172.765 um) |
| Wiring capacitance | 773.3 fF |
| Planted layout fault (Via2 from inn to the out track left out) | caught by LVS |

The rows of our own simulate the whole extracted macro, channels and core together:

| Corner | settle_ip, rise (ns) | settle_ip, fall (ns) | func_ip (mV) |
|---|---|---|---|
| tt | 185.5 | 122.6 | 0.019 |
| ss_cold | 190.9 | 140.0 | 0.020 |
| ss_hot | 210.5 | 151.3 | 0.019 |
| ff_hot | 194.1 | 136.1 | 0.031 |
| ff_cold | 176.5 | 116.6 | 0.021 |

settle_ip is read from the break before the new select, with a limit of 500 ns, and func_ip is the worst
error of the four-channel scan at the end of each dwell, with a limit of 10 mV. The closed-loop margin and
the isolation of the extracted macro get rows of their own in the same configuration.

`make rules` on the same commit found no LU.b or wide-metal spacing violation in the macro. The farthest
N+ point is 7.15 um from a substrate tie, in the core.

### LEF abstract

layout/lef.py reads the drawn GDS and writes MACRO lufmuxbuf, CLASS BLOCK, with its SIZE from the outline,
each pin with its labelled pin box on its own layer, and OBS over all other metal of every layer. The
obstruction is the drawn metal less the pin boxes, with gaps under the layer's minimum spacing closed and
cut into rectangles. `make lef` writes lef/lufmuxbuf.lef, which is committed, and `make abstract` writes
build/lef/lufmuxbuf.lef. The [[rebuilt]] item of signoff/lufmuxbuf_top.toml fails when the two differ, so
a layout change must be followed by `make lef`.

![Macro layout](layout.png)

`make layout-png` writes the plot from the GDS of the same commit.
