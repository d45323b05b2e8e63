# Design notes

These are the failures met while sizing the first circuit, with their cause and fix. The early figures
come from scratch open-loop runs of the core (inn tied to out through 1 GOhm and 1 F, AC into inp) that
were not kept. The later ones come from `signoff sim` of the stb bench and from `make sizing`. All of them
are schematic figures. Those in the sizing sections were taken at the four corners of the time, before
ff_cold was added and before the core's wire loads were dropped, so they differ slightly from a run today.

## Input pair in strong inversion

The first pair (W 24 um, L 2 um) ran at gm/ID 7.5 at 10 uA, while the mirror had to run at gm/ID 10 to 11
to match the density of M6. With gm3/gm1 near 1.6 the mirror dominates the offset, and the Pelgrom
estimate from the kit's mismatch parameters (4.5 mV um PMOS, 7 mV um NMOS) came to about 3 mV sigma.

- Cause: the pair was sized for area, not for gm/ID.
- Fix: W 64 um, L 1 um, gm/ID 14.6 at tt. Cc grew to 1.8 pF to hold the unity-gain frequency near
  12 MHz, which still slews at 11 V/us. The offset row now gives 1.39 to 1.49 mV sigma.

## M6 too deep in inversion at ss_hot

With M6 at W 96 um, L 2 um, the model's vdsat at ss_hot was 0.21 V, so out at 0.3 V left 0.09 V above
vdsat against the 0.1 V budget.

- Cause: beta falls faster with temperature than U_T rises, so the density chosen at tt was too high.
- Fix: M6 at W 144 um with the mirror and replica at 24 um, which keeps the density match. The stb_op
  bench (`make op`) prints 0.106 V at ss_hot.

## Nulling resistor too large

With the Rz device at W 4 um, Rz*gm6 was 4.1 to 4.6, above the pole-cancelling bound (CL+Cc)/Cc of about
2.2, so the zero fell below p2.

- Cause: the strong-inversion law sqrt(n beta6 betaR)/betaZ was used with MR in moderate inversion, where
  it reads about 1.5 times high.
- Fix: W 14 um, which gives Rz*gm6 of 2.0 to 2.3 over the corners, and margins of 63 to 69 deg. The
  sizing script now sets this device from an ngspice operating point, not from the law.

Note that the cancelling value with the M6 gate load included, (CL+Cc+C1)/Cc with C1 about 0.75 pF, is
near 2.6, so 2.0 to 2.3 sits below it. We tried lower values on the stb bench at the four corners: W 18 um
(Rz*gm6 1.5 to 1.8) gave 59.4 to 64.5 deg, and W 22 um (1.3 to 1.5) gave 56.8 to 61.7 deg, with ff_hot
lowest each time. ff_cold was not among those corners. We kept 14 um.

## Bias units in triode

With a 23 kOhm cascode resistor and units at W 10 um (PMOS) and 8 um (NMOS), the unit devices sat at
V_SD 0.25 to 0.28 V against vdsat 0.27 to 0.33 V at the hot corners (`make sizing`). The M6 load and the
tail did not copy the unit current well, and gm/gds of the load fell to about 6.

- Cause: units at gm/ID 4 to 5 and too small a drop across the resistor.
- Fix: units at W 30 um (PMOS) and 16 um (NMOS), gm/ID 8 to 10, and 45 kOhm for a 0.45 V drop, which
  leaves about 0.13 V above vdsat at ss_hot. The rzbias stack still has 0.30 V to spare at ss_cold.

## Tracking against a fixed resistor

`make fixed-rz` runs the stb bench at the five corners of the limits twice, once on the product tree and
once on a copy in which the Rz device is replaced by a fixed rppd of 3.0 kOhm, the value the tracking
device has at tt. The variant is a patch under benches/variants/. The figures below are from that target
on the schematic, at the commit that moved the operating-point prints into stb_op (no circuit has changed
since). Rz*gm6 comes from the stb_op bench, and for the fixed variant it uses the typical 3.0 kOhm.

| Corner | Tracking, pm deg (0.3 / 1.3 V) | Fixed rppd, pm deg (0.3 / 1.3 V) | Rz*gm6, tracking | Rz*gm6, fixed |
|---|---|---|---|---|
| tt | 66.6 / 66.0 | 66.8 / 67.0 | 2.16 / 2.10 | 2.12 / 2.15 |
| ss_cold | 68.3 / 67.5 | 71.0 / 71.2 | 2.27 / 2.20 | 2.32 / 2.35 |
| ss_hot | 68.9 / 68.7 | 68.4 / 68.9 | 2.02 / 1.99 | 1.71 / 1.74 |
| ff_hot | 63.9 / 63.5 | 61.4 / 61.5 | 2.01 / 1.97 | 1.79 / 1.81 |
| ff_cold | 62.8 / 61.8 | 62.7 / 62.6 | 2.26 / 2.18 | 2.43 / 2.46 |

The lowest margin of the tracking device is at ff_cold with the input at 1.3 V (61.8 deg), not at ff_hot.
On the extracted core it is 61.5 deg there (`signoff run signoff/lufmuxbuf.toml` at commit b98997a).
The unity-gain frequency is highest there, 15.5 MHz against 11 MHz at ff_hot. Rz*gm6 stays inside its
bounds at ff_cold and the fixed resistor does as well as the tracking device (62.6 deg), so the loss does
not come from the nulling resistor. We have not yet split it between the output pole and the poles of
the mirror and the bus.

In this sizing the fixed resistor does not collapse at ss_hot either. All bias comes from a constant 10 uA
reference, and M6 runs in moderate inversion, so gm6 moves only from 0.57 to 0.82 mS over the corners and
the unity-gain frequency falls with it at ss_hot. What tracking buys here is the ff_hot corner, where the
best-case rppd is lowest and the fixed variant is 2.4 deg worse, and with it the spread: 7.1 deg against
9.7 deg over the five corners. The worst margin moves only from 61.4 deg (fixed, ff_hot) to 61.8 deg
(tracking, ff_cold). The margin of the fixed variant would move further with a reference that follows
temperature or with a sheet-resistance corner beyond the kit's bcs and wcs, which we have not run.

## Nulling resistor centred on the bound

The Rz device was sized for Rz*gm6 of 2.0 to 2.3, just below the pole-cancelling bound (CL+Cc)/Cc, and no
run measured the margin above 2.3. The bound leaves out the gate load of M6 and the mirror pole, and both
move the margin's optimum up. `make rz-sweep` (doc/rz_sweep.md, schematic, sources of commit c1ad4ac, with
the low-power mode given by a bench reference of 2.5 uA in place of the lp pin) stepped XMZ from 7 to
16 um. The worst margin over the five corners rises steadily as the device narrows:

| W um | Rz*gm6 at tt, 0.3 V, nominal | Worst pm, nominal | Worst pm, low power | Slower settling, nominal ss_hot / ff_cold |
|---|---|---|---|---|
| 14 | 2.16 | 61.8 deg | 66.4 deg | 209.2 / 164.5 ns |
| 9 | 3.33 | 70.1 deg | 75.1 deg | 209.0 / 174.3 ns |
| 8 | 3.74 | 72.1 deg | 77.9 deg | 189.3 / 173.2 ns |

The worst margin stays at ff_cold in the nominal mode, so the loss noted above at ff_cold does follow the
zero after all. At 7 um (Rz*gm6 4.26) the nominal spread reaches 10.7 deg. Every width narrower than
14 um settles slower at ff_cold or ss_hot in one of the modes, by 3.2 ns (13 um, low power, ss_hot) up to
12.8 ns (9 um, low power, ss_hot), which we read as the doublet that a zero below p2 leaves. The wider 15 and 16 um lose margin and
settle 12.4 and 15.4 ns slower at ff_cold in the nominal mode. With settling
held within 2 ns of the 14 um device, the sweep keeps 14 um.

The 2 ns tolerance was checked against the measurement itself. The settle deck with its transient step
four times finer (`tran 0.1n 4.03u 0 0.25n`, in copies at 13 and 14 um, `signoff sim
signoff/lufmuxbuf.toml settle --schematic --corner ss_hot,ff_cold --at lp=0,1 -j 2`) moved the slower
settling time by at most 0.4 ns, and the same deck gives the same figure on every run.

- Cause: the width came from the bound, and the ratio was never measured above 2.3.
- Fix: `make rz-sweep` measures the margin, spread and settling at every width, corner and mode, and
  picks the width with the highest worst margin whose spread stays under 10 deg and whose settling stays
  within 2 ns of the 14 um device. On the IP's own low-power mode (doc/rz_sweep.md, schematic) the rule
  picks 13 um, which gains 1.3 deg in each mode (62.9 against 61.6 deg nominal, 69.0 against 67.7 deg low
  power). A narrower device buys up to 10 deg more (8 um) for 5 to 10 ns more settling at ff_cold, which
  the rule does not allow.

## Nulling resistor kept at 14 um for the model row

With XMZ at 13 um and the core redrawn, `.ci/run` at commit 67abe42 failed the specification's model row
at ff_cold: the Verilog-A model settled 17.4% away from the transistors, against 15%, and the planted
replica fault could then catch nothing. At 14 um the same bench gives 14.7% at tt and 12.7% at ff_cold
(`signoff sim signoff/lufmuxbuf.toml model --corner tt,ff_cold -j 2`, sources of commit 16c2d64, extracted
core).

- Cause: the model's two-pole fit takes up the mirror pole's lag as a right-half-plane zero. A lower Rz
  moves the real zero and the doublet it leaves, and the fitted form follows the transistors' small
  signal but no longer their settling.
- Fix: the circuit, the sizing script and the drawn core keep W 14 um (Rz*gm6 2.2 at tt), and the
  sweep's choice stands in its table until the model carries the mirror pole as a third pole. The
  1.3 deg are not worth a missed binding row.

Note that in the low-power mode the settling at ss_hot is about 655 ns (same sweep). That is inside the
mode's 1 us budget, but above the 500 ns of the specification's settle row, which holds for the nominal
mode.

## Model row missed at tt with the channels drawn

With the channels drawn and extracted, the specification's model row missed at tt: 16.48% against 15%,
the model's fall 140.9 ns against 121.0 ns on the transistors (`signoff sim signoff/lufmuxbuf.toml model
--at lp=0 -j 4` at commit aaf93be, extracted core and channels).

- Cause: the second stage of the Miller follower is slow while a rising output takes current from M6
  (15 uA against 60 uA at rest) and fast while a falling one gives it current (108 uA). The phase margin
  runs from 33 deg at 20 uA to 82 deg at 100 uA of M6 current, so the transistors' rise rings and their
  fall lands with no ringing. The model's two-pole form was the same both ways, and its fitted second
  pole gave a closed loop with 3.8% of step overshoot against the transistors' 2.6%.
- Fix: the model's second stage sits after the slew limit and is scaled in time with 1/sqrt of M6's
  current, which the bench fits from the loop gain under DC output loads, with fp2 fitted on the closed
  loop (doc/model.md). The row now reads 0.7 to 5.6% over the corners, and the lp-high row 2.0 to 7.0%
  (`signoff sim signoff/lufmuxbuf.toml model --at lp=0 -j 2`, and the same with lp=1, on the sources of
  commit 981582a, extracted core and channels). The circuit is unchanged.

## Mirror and pair dummies off their own active

The mirror XM3/XM4 had one dummy, on an active of its own 0.7 um to the right, and the M6 row 1.0 um to
its left, so XM3's outer fingers alone had the active edge. The input pair's dummies sat 0.62 um off
each row. The kit's HV model has its stress parameters off and the extraction writes no sa or sb, so no
corner or mismatch sample could show the systematic offset.

- Cause: the dummies had every terminal on a rail so that LVS would drop them, which an abutted dummy
  can't have, because ABBA puts XM3's drains and the pair's tail on the outer strips.
- Fix: one-finger dummies abutted at the pitch on each group's own active, gates off, listed in the
  schematic (XMDN1, XMDN2, XMDP1 to XMDP4), and layout/matching.py, which checks every matched group
  in the GDS. `signoff run signoff/lufmuxbuf_core.toml -j 2` at commit 8f7b871 passes with them
  (core_pm 61.4 deg at ff_cold, 1.3 V, extracted).

## Noise analysis under KLU

ngspice 45 solves with KLU by default here, and a `noise` analysis then stops with "Noise simulation is
not (yet) supported with 'option KLU'" and writes no vectors.

- Fix: benches/noise.sp sets `.options klu=0`, and the log reads "Using SPARSE 1.3 as Direct Linear
  Solver".

## Noise of OSDI devices by device

In the integrated-noise plot, the vector of an OSDI device as a whole (a kit MOS or the rppd's r3_cmc
element) is not the sum of its noise sources. For the Rz device at tt it read 589 uV against 46.8 uV
from its sources, while the sources of every device add up to onoise_total exactly.

- Fix: measure/noise.py ranks devices by the root sum of squares of their own sources, and fails when
  the sources do not add up to onoise_total within 5%.

## Setup with the distribution's Python

With only the system directories on PATH, python3 is Debian's, and `pip install` in .ci/setup stopped
with "externally-managed-environment".

- Fix: .ci/setup makes a venv from /usr/bin/python3 in build/venv (python3-venv from apt) and installs
  requirements.txt there. The Makefile puts the venv first on PATH, because signoff runs post scripts
  as `python3` from PATH.

## README's first command on a fresh clone

`bash .ci/setup && make scan` stopped with "layout of lufmuxbuf_core: there is no file
build/gds/lufmuxbuf_core.gds", because scan, channel, review, op, fixed-rz and crossings depended on the
model only, while the configuration simulates the drawn core. CI never met it, since `make check` draws
the core first.

- Fix: each of those targets and `make signoff` depend on `layout`, and .ci/run runs the README's first
  command before `make check`. On a fresh clone of commit 3fa1f6d with an empty HOME and the system PATH,
  the command ran to the end.

## Low-power mode

With lp high the bias block divides the reference by four before the mirrors. XMN1A to XMN1C, equal to
XMN1, are switched in beside it by XMLP in their common drain, so the 10 uA into ibias splits four ways
and XMN2 copies a quarter to the PMOS reference. The tail, the M6 load and the replica stack follow, and
Cc is unchanged. XMLP sits in the drain, so the units' gates stay on nb in both modes and no gate charge
moves when lp changes. The failures below were met on the way.

### PMOS cascode headroom at a quarter current

The first cut switched only the NMOS units. At 2.5 uA the 45 kOhm XRP drops 0.11 V instead of 0.45 V,
which leaves the PMOS units no room under the cascodes. stb_op at tt with lp high gave XMP1 at 0.029 V
and the M7 load at 0.028 V below vdsat (`signoff sim signoff/lufmuxbuf.toml stb_op --schematic --corner
tt --at vin=0.3,1.3 --at lp=0,1`, schematic, on that first cut, which was not committed).

- Cause: the cascode gate drop scales with the current through XRP.
- Fix: XRPL, 135 kOhm of rppd 0.5 um wide, in series with XRP, shorted by the PMOS XMRS while lp is low.
  The drop stays 0.45 V in both modes, and the same command on commit e998858 gives 0.200 V and 0.202 V
  above vdsat at tt with lp high.

### NMOS reference unit at ss_hot with lp high

`make sizing` on commit 90f26d2 gave XMN1 at V_DS 0.223 V against vdsat 0.163 V at ss 125 with lp high,
0.040 V short of the 0.1 V margin. XMNC carries the whole 10 uA in both modes, so its V_GS stays while
the unit's falls with its current.

- Cause: V_DS(XMN1) is the XRB drop plus V_GS(XMN1) minus V_GS(XMNC), and only the middle term falls.
- Fix: XMNC and XMN2C at L 0.45 um instead of 1 um, which lowers V_GS(XMNC). `make sizing` then meets
  every headroom budget at ss -40 and ss 125 in both modes (XMN1 at +0.004 V, the tightest). XMNC's own
  V_DS shrinks to 0.21 V at ff 125 against vdsat 0.18 V, which the diode loop tolerates.

### Floating node in power down

The first whole run with the mode drawn (`signoff run signoff/lufmuxbuf.toml` on commit 24f2ae7, extracted
core) failed the model row at ss_cold: the settle deck starts with en low, and its operating point failed
gmin and source stepping and came from ngspice's transient fallback, which the model bench refuses. The
other corners, and the same corner with lp high, converged. A 1 GOhm resistor from nl to vss, tried on a
copy of that deck, let gmin stepping converge.

- Cause: with en low and lp low the units and XMLP are all off, so nl has no DC path.
- Fix: XMPD5, a minimum NMOS on enb like the other power-down switches, holds nl at vss with en low.

### Mode-change measure

The first measure of the lp_switch bench ended each window at the next lp edge and failed at tt with
"out never comes back within the band" (`signoff sim signoff/lufmuxbuf.toml lp_switch --corner tt --at
vin=0.3,1.3`, extracted core, on the tree of commit f6ab295 with the new bench and measure added, before
commit 8ae6703 took them in with the fix). out starts to move on the 1 ns ramp of lp, before lp
crosses its midpoint, so the last point of each window was already off.

- Fix: each window ends 10 ns before the next lp edge (GUARD in measure/mode_change.py), and a test case
  with out moving before the crossing keeps it.

The settle bench's dwell was lengthened from 1 us to 2 us in both modes, so that the slower low-power
settling (651 ns at ss_hot, `signoff sim signoff/lufmuxbuf.toml settle --schematic --corner ss_hot --at
lp=1` on commit e998858, schematic) ends well inside the window that measure/settle.py reads.

### Tracking against a fixed resistor in both modes

`make fixed-rz` now runs both modes. The figures below are from that target on commit 2812fc5, on the
schematic, with the fixed rppd at the 3.0 kOhm of the patch. Rz*gm6 comes from stb_op.

| Corner | Tracking, lp low (0.3 / 1.3 V) | Fixed, lp low | Tracking, lp high | Fixed, lp high | Rz*gm6 lp high, tracking | Rz*gm6 lp high, fixed |
|---|---|---|---|---|---|---|
| tt | 66.6 / 66.0 | 66.8 / 67.0 | 71.2 / 70.9 | 60.2 / 60.9 | 2.08 / 2.01 | 0.82 / 0.84 |
| ss_cold | 68.3 / 67.5 | 71.0 / 71.2 | 73.2 / 72.8 | 61.8 / 62.6 | 2.29 / 2.20 | 0.93 / 0.95 |
| ss_hot | 68.9 / 68.7 | 68.5 / 68.9 | 72.1 / 72.2 | 61.8 / 62.8 | 1.87 / 1.83 | 0.65 / 0.66 |
| ff_hot | 63.9 / 63.5 | 61.4 / 61.5 | 68.2 / 68.1 | 57.5 / 58.1 | 1.85 / 1.80 | 0.67 / 0.68 |
| ff_cold | 62.8 / 61.8 | 62.7 / 62.6 | 68.5 / 68.0 | 56.8 / 57.3 | 2.26 / 2.17 | 0.97 / 0.99 |

Phase margin in deg. With lp low the table matches the one above within 0.1 deg. With lp high gm6 falls
2.5 to 2.7 times (0.22 to 0.33 mS in stb_op), the tracking device's Rz*gm6 stays at 1.8 to 2.3, and the
fixed rppd drops to 0.65 to 0.99, at or below 1/gm6. Its zero then no longer helps, and the fixed variant
loses 10 to 11 deg at every corner, down to 56.8 deg at ff_cold, 1.8 deg above the limit, against 68.0 deg
with tracking. The spread over the corners with lp high is 5.2 deg with tracking and 6.0 deg fixed. The
rppd's value sits in the patch alone, and the plot reads it from there, so a width chosen later by a sweep
changes only the patch.

## Channel drawing

### Inverter output strip off the drawing grid

The first drawing of the channel failed the kit's DRC with 12 off-grid Metal1 shapes, 6 on Metal2 and 4
on Via1, and one Via1 of the wrong size, all around the inverter's output (`signoff run
signoff/lufmuxbuf_channel.toml --only drawn` on the uncommitted script before commit bef7df2). LVS
matched in the same run.

- Cause: the Metal1 strip that joins the inverter's two drains was centred 0.1625 um from the Activ edge,
  halfway between the NMOS and PMOS drain strips, which lie 0.025 um apart. Its edges and the via on it
  fell off the 5 nm grid.
- Fix: the strip is centred at 0.165 um and stays 0.35 um wide, so it still covers both drain strips.
  DRC then reported no error.

## Closed-loop margin moved with the operating point

On the drawn channels at tt, lp high, 1.3 V, the pm_cl bench read 70.57 deg, while the same point on the
schematic channels read 70.90 deg and the Tian figure did not move (`signoff sim signoff/lufmuxbuf.toml
pm_cl --corner tt --at vin=0.3,1.3 --at lp=0,1 -j 2` at commit 92b0d80, extracted core and channels).

- Cause: the operating point needed source stepping there and settled 0.6 mV away on ibias, within the
  default reltol. The closed-loop reading holds the input pair's common-mode gain, which moved enough to
  shift the loop gain by 2% at every frequency.
- Fix: benches/pm_cl.sp sets reltol 1e-4, and both points now read 70.90 deg. doc/top_benches.md has
  the comparison with the Tian probe.

## Macro drawing

### Via3 arrays of 8 x 8 cuts

The first drawing of the macro failed the kit's DRC with 130 V3.b1 errors, in the Via3 fields that join
the core's vdd and vss tracks to their straps (`signoff run signoff/lufmuxbuf_top.toml --only drawn` on the
uncommitted script before commit 1e577a8).

- Cause: the fields were drawn with the kit.py via stack, whose cuts keep 0.22 um, and an array of more
  than 3 x 3 cuts needs 0.29 um.
- Fix: the fields use the core's via_array, which spaces the cuts by 0.29 um. The rail via stacks stay at
  8 x 2 cuts with the kit.py stack.

### Bus tap beside the core's inp landing

The same run gave 4 V2.b errors at the bus tap's Via2 on the inp stub.

- Cause: the tap was centred on the stub, 0.2 um low, and its lower cuts came within 0.21 um of the Via2
  where the core's inp trunk lands on the stub's foot.
- Fix: the tap's centre sits 0.9 um below the top of the stub, which leaves 0.6 um between the cuts. DRC then
  reported no error.

## Layout builds that share a TMPDIR

The first `.ci/run` after the channel and the macro were drawn failed the faults item of
signoff/lufmuxbuf.toml: the replica fault's `make layout` stopped in the kit's PCell library with
"No such file or directory: '/tmp/ptap1_code_pre.py'" (`.ci/run` on a fresh clone of commit 8c7babf).

- Cause: the library writes each preprocessed PCell module under a fixed name in TMPDIR and deletes it
  after loading. signoff builds the faults' copies at the same time, and each `make layout` now starts
  klayout three times, so two runs loaded and deleted the same file.
- Fix: the Makefile gives every klayout run its own TMPDIR under build/tmp.
