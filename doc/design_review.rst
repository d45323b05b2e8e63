Design review
=============

The plan was read against the specification before any circuit was drawn, and every serious case below was
built into the first circuit. The figures come from ``make review`` (``signoff sim`` of the named bench and
corner, schematic) unless the row names another run. Rows of our own in ``signoff/lufmuxbuf.toml`` keep
the cases that a circuit change could break.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - 1
     - ss_hot, vin = out = 0.3 V. M6 sized for 0.2 V of vdsat at ss_cold sits in triode at 125 C, and the
       pair has no drain headroom because its drains rest at the mirror's V_GS. Gain falls by 20 dB or more.
     - serious
     - Pair n-well tied to vdd. M6 and the mirror at gm/ID 9.6 to 13, vdsat 0.19 V at ss_hot.
     - ``stb_op`` at ss_hot (``make op``): V_DS - vdsat is 0.106 V for M6 (vin 0.3 V), 0.63 V for the pair
       and 0.29 V for the tail (vin 1.3 V). ``stb`` at ss_hot: gain 80.0 dB at 0.3 V and 92.7 dB at 1.3 V,
       margin 68.9 and 68.7 deg. The gain and pm rows hold at every corner.
   * - 2
     - A selected input below 0.3 V, down to 0 V. Without body effect the pair cannot hold the M6 gate up,
       and out runs towards vdd, so a dead rail reads full scale.
     - serious
     - The same n-well fix.
     - ``input_low`` (row ``input_zero``): out is 8.2 mV at tt and 15.5 mV at ss_hot with 0 V in, and follows
       the input within 0.1 mV at 0.2 and 0.4 V.
   * - 3
     - en falls with the bus at 1.3 V. Pulling the M6 gate to vdd drives the pair backwards from its drains
       and draws about 0.1 mA.
     - serious
     - In power-down the M6 gate and the mirror gate go to vss, the PMOS gates to vdd, out is held at vss,
       and a series switch opens the reference branch.
     - ``powerdown`` (row ``powerdown``): with the input at 0.3 V, 1.3 V and vdd, the supply draws at most
       9.9 nA at ff_hot and 0.83 nA at ss_cold, and out stays below 1.1 mV. Junction bias was not printed.
   * - 4
     - A sense pin at the sampling capacitor opens the loop whenever the ADC's switch holds.
     - serious
     - The follower is closed inside lufmuxbuf and there is no sense pin. The core keeps inn as a port for
       the stability bench.
     - ``sample_hold`` (row ``sample_hold``): a kit-transistor switch into 2.22 pF that is emptied in every
       hold phase. The sampled voltage is within 0.02 mV of the input at every sample, at each corner.
   * - 5
     - A 2 pF cap_cmim load is 1.8 pF at the best-case capacitor corner, which flatters the margin at
       ff_hot.
     - minor
     - Every bench loads out with a cap_cmim of 2.22 pF nominal, 2.0 pF at bcs.
     - ``stb`` at ff_cold on the extracted core (``signoff run`` at commit b98997a): 61.5 deg at 1.3 V, the
       lowest margin of the five corners (63.1 deg at ff_hot). A side-by-side run with 1.8 pF was not made.
   * - 6
     - Offset run at tt alone misses the lower gm/ID of the pair at 125 C.
     - minor
     - The offset row runs 30 samples at all five corners and both input ends.
     - ``offset`` row on the extracted core (``signoff run`` at commit b98997a): sigma 1.58 to 1.65 mV over
       the five corners. On the schematic at the four corners of the time it was 1.39 to 1.49 mV.
   * - 7
     - pm_spread is specified after extraction.
     - minor
     - The core has its layout key in the models configuration, so every row there, pm_spread included,
       simulates the extracted core.
     - ``pm_spread`` row (``signoff run`` at commit b98997a): 6.9 deg over the five corners.
   * - 8
     - Slow supply ramp at ss_cold with en tied high. If the NMOS cascode gate were made by the cascoded
       mirrors themselves, zero current would be a stable state, and a bench reference with no voltage
       limit could hide it by pushing ibias above vdd.
     - serious
     - The cascode gate is taken from ibias through a 45 kOhm rppd in series with the diode, and the PMOS
       gates are made the same way from an NMOS mirror output, so no loop has to start. The bench reference
       is 10 uA that falls to zero as ibias nears vdd.
     - ``startup`` (row ``startup``): a 100 us ramp, out within 0.016 mV of the input at every corner, ibias
       settles at 1.20 V at tt and 1.33 V at ss_cold. The plan's own bias was not simulated, because the
       first circuit was built with the fix.

Review of the first circuit
---------------------------

The first circuit was reviewed in the same way once it ran at every corner. Unless a row names another
run, the figures are from ``signoff run signoff/lufmuxbuf.toml`` at commit b98997a, on the extracted core
with the channels still schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - 9
     - The stb bench read device internals by instance name (``@n.xcore.xamp.xm6`` and others). On the
       extracted core, which is flat and renumbered, ngspice stops, and pm, gain and pm_spread get no value.
     - serious
     - stb reads top-level nodes only, and so does the stb deck that pm_spread reuses. The device prints
       moved to the stb_op bench, which has no row and runs on the schematic.
     - ``stb`` on the extracted core at every corner and both input ends: pm 61.5 to 68.4 deg, gain 79.6
       to 93.0 dB, and pm_spread 6.9 deg. ``make op`` runs stb_op with ``signoff sim --schematic`` at the
       five corners.
   * - 10
     - The notes gave ff_hot as the worst margin. With ff_cold in the limits the worst is fast and cold.
     - minor
     - ``make fixed-rz`` runs the five corners, for the product and the fixed-resistor variant. The design
       notes give the new comparison.
     - ``make fixed-rz`` on the schematic at commit 2372348: worst 61.8 deg at ff_cold with tracking,
       61.4 deg at ff_hot with the fixed rppd, spread 7.1 deg against 9.7 deg. On the extracted core the
       worst is 61.5 deg at ff_cold.
   * - 11
     - en rises with no channel selected. The open bus drifts towards vdd at ff_hot, out follows it to 3.5 V,
       and the first select must pull out down by 3.2 V. The ADC's first conversion after enable is a normal
       case, and the settle row did not cover it.
     - serious
     - None needed in the circuit: it settles within the settle row's 500 ns. A row of our own holds it.
     - ``first_select`` (row ``first_select``, every corner, both input ends): 283 ns at ff_hot with the
       input at 0.3 V, 227 ns at ss_hot, 169 ns at ff_cold.
   * - 12
     - The settling time was taken from the new select's edge, but the old channel opens at the break,
       20 ns earlier, and kicks the bus.
     - minor
     - measure/settle.py times each switch from the falling edge of the old select. A select with no break
       before it (the first after enable) is timed from its own edge. Its tests hold known answers in both
       directions.
     - ``settle`` (row ``settle``): 209 ns at ss_hot. Timed from the select edge on the schematic, it was
       189 ns. tests/test_settle.py.
   * - 13
     - input_low found its operating point at 0 V in only through ngspice's transient fallback at ff_cold,
       so a node could be left unsettled.
     - minor
     - A DC sweep from 0.4 V down to 0 V was enough on the schematic, but on the extracted core its last
       point failed again at ff_cold. The bench now ramps the input from 0.4 V to 0 V in a 40 us transient
       and reads out after 10 us at 0 V.
     - ``input_low`` (row ``input_zero``): 5.45 mV at ff_cold and 15.5 mV at ss_hot, and signoff prints no
       fallback note. doc/layout.md gives the failed sweep.
   * - 14
     - An off channel whose input is at 0 V (a rail that is off) has no reverse gate-source bias on its
       NMOS switch. Three such channels leak 1.2 to 1.8 nA at ff_hot, against 0.06 nA at the range ends.
     - minor
     - None: 0 V is outside the input range and the leak row's limit. The leak bench prints it as
       leak_zero_na so that the datasheet can state it.
     - ``leak`` at ff_hot (schematic channels): leak_zero_na 1.21 nA with the bus at 0.3 V and 1.81 nA at
       1.3 V.
   * - 15
     - The locked corners pair slow transistors with the low supply, fast ones with the high supply, and
       the passives with the transistors. The other pairings were not run.
     - minor
     - ``make crossings`` runs the shortest bench of each block there, outside CI.
     - ``make crossings`` at commit eed4733, with the extracted core (see the Crossings notes): every row
       met, lowest margin 61.5 deg at ff, 2.7 V, -40 C.

Review of the drawn core, the model and the datasheet
------------------------------------------------------

The drawn core, the model and the datasheet were reviewed in the same way, with ``signoff sim`` runs in a
copy of the tree and the README's first command on a fresh clone. The findings below were built into the
low-power change. Unless a row names another run, the figures are from ``.ci/run`` at commit 80ba26c, on the
extracted core with the channels still schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - 16
     - The mirror's only dummy sat on an active of its own, so XM3's outer fingers alone had the active
       edge, and the pair's dummies sat off their rows. No simulation can see it, because the kit's HV model
       has its stress parameters off and the extraction writes no sa or sb.
     - serious
     - One-finger dummies abutted at the pitch on each group's own active, gates off, in the schematic.
       The low-power units were drawn the same way.
     - tests/test_layout_matching.py (layout/matching.py on the drawn GDS, every matched group, and a dummy
       on its own island that must fail), and LVS in ``signoff run signoff/lufmuxbuf_core.toml``.
   * - 17
     - Rz*gm6 sat at 2.0 to 2.3, set from the bound (CL+Cc)/Cc and never measured above it. A narrower Rz
       device raised the worst margin by 8 deg with no loss of settling at ss_hot.
     - serious
     - ``make rz-sweep`` steps the device from 7 to 16 um at every corner in both modes and picks the
       width with the highest worst margin whose spread and settling hold. It picks 13 um, but the model
       row fails there, so the circuit keeps 14 um (doc/design_notes.md).
     - doc/rz_sweep.md (schematic): worst margin 62.9 against 61.6 deg in the nominal mode and 69.0
       against 67.7 deg with lp high at 13 um. Narrower widths settle 3 to 10 ns slower. ``.ci/run`` at
       commit 67abe42 with 13 um: model row 17.4% at ff_cold.
   * - 18
     - The IP had one operating point, where a fixed rppd did as well as the tracking device, so the
       specification's central claim was never shown.
     - serious
     - The low-power mode (lp), rows of our own with lp high, and ``make fixed-rz`` in both modes.
     - ``make fixed-rz`` on the circuits of commit 16c2d64 (schematic): with lp high the fixed 3.0 kOhm
       rppd falls to 56.5 deg (ff_cold) while tracking holds 67.7 deg. The rows with lp high are in the
       README.
   * - 19
     - The power-down bench instantiated the core only, without the four channels and the floating bus.
     - minor
     - The bench runs the whole IP with every input at 0.3 V, 1.3 V and vdd through 10 kOhm, sel0 high and
       then low.
     - ``powerdown`` (row ``powerdown``): 9.3 nA at ff_hot and 0.64 nA at ss_cold.
   * - 20
     - en rising with a select already high was in no row. From 0.3 V, out overshoots to 0.81 V at ss_cold.
     - minor
     - None needed in the circuit. A row of our own holds it, timed from the en edge.
     - ``en_select`` (row ``en_select``, every corner, both input ends): 359 ns at ss_cold with the input at
       1.3 V. The peak of 0.81 V from 0.3 V at ss_cold is from ``signoff sim`` at commit 3fa1f6d.
   * - 21
     - With en high and no select, out follows the floating bus up to about vdd at the hot corners, while
       the pin table gave 0.3 to 1.3 V.
     - minor
     - The pin tables of the README and the datasheet state the idle range and name the run.
     - ``first_select`` at every corner (out_before_v), 0.67 to 3.49 V (``signoff sim`` at commit 3fa1f6d).
   * - 22
     - The model's fitted zero at tt (-109 MHz) is a right-half-plane zero in the model's convention, and the
       README and the datasheet called it the nulling resistor's zero.
     - minor
     - The text now says that the two-pole fit absorbs the lag of the mirror pole into it. A third pole in
       the model is later work.
     - Reading.
   * - 23
     - Noise was measured nowhere. The output noise is comparable to a 12-bit ADC's quantisation noise
       over 1 V.
     - minor
     - Rows of our own in both modes, with the largest contributors printed and a zero rppd contribution an
       error.
     - ``noise`` and ``noise_lp``: 160 uV rms at ff_hot with lp low and 147 uV with lp high. The rppd
       devices give 0.44 to 0.48% (``signoff sim`` at commit 3fa1f6d).
   * - 24
     - ``bash .ci/setup && make scan`` failed on a fresh clone with no GDS. With only the system
       directories on PATH, .ci/setup also stopped at pip's "externally-managed-environment".
     - serious
     - Every target that simulates the configuration draws the core, .ci/run runs the command first, and
       the Python packages go into a venv under build/.
     - ``.ci/run`` at commit 80ba26c, and a fresh clone of commit 3fa1f6d with an empty HOME and the system PATH.
   * - 25
     - The datasheet gave the wake-up after en and the sample 500 ns after the break without their
       conditions: no capacitance on ibias, and the 20 ns gap.
     - minor
     - The datasheet states both conditions.
     - Reading. Neither case was simulated.

Checked and found sound
-----------------------

The plan's own list of checked budgets (bus RC, slew, linear settling, offset area, leakage, supply
current, Cc area, two selects high, CPU time) was not recomputed by hand. The rows that follow from it were
run instead. ``signoff run --only spec`` met every binding row on the schematic at the four corners of the
time (settling 189 ns worst at ss_hot, timed from the select edge, leakage 0.060 nA at ff_hot, supply
current 110 uA at tt), and ``signoff run`` at commit b98997a meets them on the extracted core at the five
corners. Two selects high and an input at vdd were not run.
