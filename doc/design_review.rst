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
     - ``stb`` at ss_hot: V_DS - vdsat is 0.106 V for M6, 0.63 V for the pair and 0.29 V for the tail
       (vin 1.3 V). Gain 80.0 dB at 0.3 V and 92.7 dB at 1.3 V, margin 68.6 and 68.4 deg. The gain and pm
       rows hold at every corner.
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
     - ``stb`` at ff_hot: 63.3 deg, the lowest margin of the corners. A side-by-side run with 1.8 pF was not
       made.
   * - 6
     - Offset run at tt alone misses the lower gm/ID of the pair at 125 C.
     - minor
     - The offset row runs 30 samples at all four corners and both input ends.
     - ``offset`` row: sigma 1.39 to 1.49 mV, worst at ff_hot.
   * - 7
     - pm_spread is specified after extraction.
     - minor
     - Every row of the models configuration will simulate the extracted core once it has its layout key.
     - Not run yet. The core is not drawn, and this stands in ``signoff/pending``.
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

Checked and found sound
-----------------------

The plan's own list of checked budgets (bus RC, slew, linear settling, offset area, leakage, supply
current, Cc area, two selects high, CPU time) was not recomputed by hand. The rows that follow from it were
run instead, and ``signoff run --only spec`` met every binding row on the schematic at the four corners
(settling 189 ns worst at ss_hot, leakage 0.060 nA at ff_hot, supply current 110 uA at tt). Two selects high
and an input at vdd were not run.
