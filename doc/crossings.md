# Crossings

The locked corners pair slow transistors with the low supply and fast ones with the high supply, and
move the passives with the transistors. The specification's ranges also allow the other pairings, so we
run the shortest bench of each block once at those crossings, outside CI:

- amplifier: stb at both input ends (phase margin and DC gain)
- channel: ron (worst on-resistance over the range) and leak (three off channels at the range ends, and
  three with their inputs at 0 V)
- bias: startup (100 us supply ramp)

`make crossings` runs benches/crossings.py. It builds a configuration in build/crossings/ from the cells,
benches and rows of the sign-off configuration and the locked limits, adds the corners below, and runs
`signoff sim` on it one corner at a time. The crossing corners never enter a configuration under
signoff/, because CI runs each of those whole. A layout key given to a cell in the sign-off configuration
is picked up here too. The Netlist column names the cells that each bench simulated, read off its run
folder, and whether each is extracted or schematic.

## Results

<!-- crossings table begin -->

Run: `make crossings` (`signoff sim` of stb, ron, leak, startup, one corner at a time) at commit eed4733.

| Corner | Process | vdd (V) | Temperature (C) | rppd, cap_cmim | Crossing |
|---|---|---|---|---|---|
| ss_cold | ss | 2.7 | -40 | wcs | locked corner, for comparison |
| ss_cold_3v6 | ss | 3.6 | -40 | wcs | slow and cold at the high supply |
| ff_hot_2v7 | ff | 2.7 | 125 | bcs | fast and hot at the low supply |
| ff_cold_2v7 | ff | 2.7 | -40 | bcs | fast and cold at the low supply |
| ss_hot_pbcs | ss | 2.7 | 125 | bcs | slow transistors, rppd and cap_cmim at bcs |
| ss_cold_pbcs | ss | 2.7 | -40 | bcs | slow transistors, rppd and cap_cmim at bcs |
| ff_hot_pwcs | ff | 3.6 | 125 | wcs | fast transistors, rppd and cap_cmim at wcs |
| ff_cold_pwcs | ff | 3.6 | -40 | wcs | fast transistors, rppd and cap_cmim at wcs |

| Block | Figure | Limit | ss_cold | ss_cold_3v6 | ff_hot_2v7 | ff_cold_2v7 | ss_hot_pbcs | ss_cold_pbcs | ff_hot_pwcs | ff_cold_pwcs | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| amplifier | stb.pm_deg at 0.3 V | at least 55 deg | 67.9 | 68.1 | 63.6 | 62.3 | 64.6 | 63.5 | 67.5 | 67 | extracted core, schematic channel |
| amplifier | stb.pm_deg at 1.3 V | at least 55 deg | 67.1 | 67.1 | 63.4 | 61.5 | 64.4 | 62.8 | 67 | 66 | extracted core, schematic channel |
| amplifier | stb.gain_db at 0.3 V | at least 60 dB | 82.8 | 82.3 | 79.9 | 82.6 | 80 | 82.8 | 79.6 | 82.1 | extracted core, schematic channel |
| amplifier | stb.gain_db at 1.3 V | at least 60 dB | 93 | 92.4 | 92.1 | 92.5 | 92.7 | 93 | 91.7 | 91.9 | extracted core, schematic channel |
| channel | ron.ron_max_ohm | none | 460 | 170 | 568 | 307 | 808 | 460 | 269 | 144 | schematic channel |
| channel | leak.leak_na at 0.3 V | at most 2 nA | 8.08e-06 | 7.93e-06 | 0.0253 | 0.000234 | 0.0147 | 8.1e-06 | 0.0599 | 0.00288 | schematic channel |
| channel | leak.leak_na at 1.3 V | at most 2 nA | 7.15e-06 | 7.15e-06 | 0.011 | 6.95e-06 | 0.00958 | 7.15e-06 | 0.0222 | 0.000152 | schematic channel |
| channel | leak.leak_zero_na at 0.3 V | none | 2.41e-06 | 2.16e-06 | 1.24 | 0.000215 | 0.0625 | 2.41e-06 | 1.21 | 0.00286 | schematic channel |
| channel | leak.leak_zero_na at 1.3 V | none | 9.13e-06 | 9.13e-06 | 1.82 | 3.07e-05 | 0.101 | 9.13e-06 | 1.81 | 0.000128 | schematic channel |
| bias | startup.err_mv | at most 10 mV | 0.0019 | 0.0038 | 0.0132 | 0.006 | 0.0092 | 0.0025 | 0.0143 | 0.0075 | extracted core, schematic channel |

Rows that signoff does not report as met: none.

<!-- crossings table end -->

Every block works at every crossing, and every row with a limit is met, with the extracted core in the
amplifier and bias runs. The lowest phase margin is 61.5 deg at ff_cold_2v7 with the input at 1.3 V, the
same as at the locked ff_cold corner (61.5 deg in `signoff run signoff/lufmuxbuf.toml` at commit
b98997a), so fast and cold sets the margin at either supply. Putting the passives at the other end of
their range moves the margin by about 4 deg (down with ss, up with ff), and the lowest of those runs,
62.8 deg at ss_cold_pbcs, stays above ff_cold. No case here needs a row of its own.

The largest on-resistance is 808 Ohm at ss_hot_pbcs, the same as at the locked ss_hot corner, because the
channel has no passive device. With the inputs at 0 V, three off channels leak 1.8 nA at ff_hot_2v7, as at
ff_hot. That case lies outside the input range and has no limit, and the leak bench prints it at ff_hot in
CI as leak_zero_na.

The channel is not drawn, so its figures here are from the schematic.
