# Design notes

Each note is a failure met while building the modulator, with its cause and what we did about it. Figures name the bench and corner that made them. Figures marked scratch come from decks that were run outside the repository while designing, and the committed benches do not reproduce them. Figures of this revision come from the whole `signoff run` of a clean clone (CI run) or from `signoff sim` of one committed bench, and the drawn mix2 is extracted in every bench of the modulator and mix2 configurations. The common-mode configuration runs every block on its schematic.

## Sideband attempts

The sideband row is met at tt, ss_cold and ff_cold after four attempts and missed at ss_hot, and we hold it out of reach there in this architecture within the 30 mA supply row. Each attempt has its record in `signoff/attempts/` (sideband-1.md to sideband-4.md), and the drawn core's row has four records in the same form. The locked row names the first three.

| Attempt | Netlist | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| 1, first cut | schematic | -19.8 | -25.2 | -17.1 | -15.5 | whole signoff run of the first cut |
| 2, revision 2 | mix2 as a schematic with estimated wire loads | -16.3 | -21.0 | -14.0 | -14.3 | `signoff sim` of tx before mix2 was drawn, not reproduced by this revision |
| 2, revision 2 | mix2 extracted | -18.7 | -24.1 | -16.4 | -15.7 | CI run of d2332b2, tx |
| 3, revision 3 | mix2 extracted | -16.9 | -22.8 | -14.8 | -13.3 | CI run of ffe8201, tx |
| 4, revision 4 | mix2 extracted | -11.6 | -17.5 | -9.7 | -7.9 | CI run of 67f7497, tx |

All figures are in dBm against -12 dBm at every corner.

- **Both stages convert in proportion to K.** A square-law multiplier gives sqrt(Ku Kt) v_LO v_IF in the second stage and 4 K x y in the first, so ss_hot loses the mobility twice. The IF at an upper gate is 80.2 mV at tt and 50.9 mV at ss_hot (CI run of 67f7497, tx), and the sideband spans 9.6 dB over the corners.
- **The IF node is set by its capacitance and conductance.** mix1's IF node holds about 400 fF and 3 mS, so the IF follows the IF current, and any width added to mix1 or to the mix2 upper devices loads the same node. Revision 3 gained 16 to 19% of IF for 1.7 times mix1's current.
- **The LO at the mix1 gates was the cheapest lever.** The quad's output is linear in its LO, and the LO's share of the quad's fourth-order term lands on an IF at 3 fLO - fBB, which reaches the image only through the IF node's roll-off. 1.5 times the LO at the gates gave 2.7 to 3.4 dB more IF at every corner, with the IF image 66 dBc down and the quads' current floor at 0.064 (scratch runs of the mix1 bench while sizing). It needs couplings twice as large, and lobuf 1.45 mA more to hold its level under them.
- **Short cascodes, not small ones.** A smaller cascode keeps its own margin and lowers its source, which takes the upper devices out of saturation at ss_cold. L = 0.35 um at the same width lowers both the drain capacitance and the Vgs, and gave 0.6 to 1.3 dB of sideband and 1.6 to 2.2 dB of image rejection on the drawn core (mix2_block at revision 3's drive, a scratch sign-off run of the candidate). The smaller drains let the coils grow from 8 to 8.68 nH at Q 8.
- **The LO at the tails trades image for output.** 1.2 times the LO gives 1.5 to 1.6 dB of sideband and costs 2.5 to 2.9 dB of image rejection and 23 to 25 mV of tail margin at every corner (make lo-sweeps on revision 3). Revision 4 spends 1.15 times, which leaves 35.8 dBc at tt with no mismatch and 32.9 dBc at the worst of 30 samples, against the 35 and 31 dBc that it keeps.
- **The baseband is held by CIM3.** mix1's CIM3 grows with the square of the baseband against the wanted line. bbgm's gain of 0.87 leaves CIM3 at -43.0 dBc at ss_cold, 3 dB inside the row.
- **The stack has no millivolts left.** The cascode gates sit on vdd, so at ss_cold with 1.08 V the cascode sources are near 0.54 V, and the tails and upper devices share that with the LO and IF swings on top. With revision 4's IF an upper device leaves saturation at the IF crest at ss_cold, and with its output swing a cascode leaves saturation at the rf trough at ff_cold. Both are listed as an open item.
- **Out of reach at ss_hot.** ss_hot misses by 5.5 dB. Every lever that is left costs a bound (make lo-sweeps on revision 4, section LO levers): the tail LO costs image rejection at tt, the baseband costs CIM3 at ss_cold, a larger IF costs the headroom at ss_cold, and a smaller tap the cascode margin at tt. The 1.4 mA left at tt would buy well under 1 dB (estimate).

## LO levers

The LO at the mix1 gates and the LO at the mix2 tails, each swept at three levels and four corners with everything else as built. The mix1 bench holds lobuf's node at `lo_node`, so the whole first stage sees the scaled LO. mix2_block scales the open-circuit LO that reaches the tail couplings.

The mix1 bench also feeds the mix2 tail couplings from the same nodes, so its sweep raises the tail LO too. The first stage's own figures do not depend on it. Its baseband is a fixed source at bbgm's tt level, so its IF reads about 1.3 dB high at ss_hot and 1 dB low at ff_cold against tx, and every figure of the attempt comes from tx.

The tables of revision 3, which set the plan of revision 4, come from the two `signoff sim` commands of `make lo-sweeps` on the circuits and benches of e81d77e, collected by `tools/sweeps.py --collect-only`, and are copied here:

| mix1, lo_node | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gate_lo_mv, 1 times (0.16) | 53.05 | 57.95 | 53.89 | 47.34 |
| gate_lo_mv, 1.35 times (0.216) | 71.94 | 78.69 | 72.92 | 64.06 |
| gate_lo_mv, 1.5 times (0.24) | 80.14 | 87.71 | 81.14 | 71.28 |
| if_gate_mv, 1 times (0.16) | 52.83 | 41.38 | 62.38 | 60.24 |
| if_gate_mv, 1.35 times (0.216) | 70.1 | 54.67 | 82.38 | 80.36 |
| if_gate_mv, 1.5 times (0.24) | 77.17 | 60.04 | 90.45 | 88.71 |
| cim3_dbc, 1 times (0.16) | -44.32 | -43.84 | -43.9 | -44.86 |
| cim3_dbc, 1.35 times (0.216) | -44.21 | -43.83 | -43.67 | -44.63 |
| cim3_dbc, 1.5 times (0.24) | -44.17 | -43.82 | -43.58 | -44.52 |
| image_dbc, 1 times (0.16) | -71.42 | -70.61 | -68.95 | -72.21 |
| image_dbc, 1.35 times (0.216) | -67.46 | -66.48 | -64.17 | -67.88 |
| image_dbc, 1.5 times (0.24) | -66.42 | -65.28 | -63.15 | -66.76 |
| min_current_ratio, 1 times (0.16) | 0.1275 | 0.1182 | 0.1365 | 0.1511 |
| min_current_ratio, 1.35 times (0.216) | 0.0736 | 0.0651 | 0.0784 | 0.0955 |
| min_current_ratio, 1.5 times (0.24) | 0.0559 | 0.0484 | 0.0589 | 0.0759 |
| quad_margin_mv, 1 times (0.16) | 128.8 | 71.37 | 93.28 | 190.1 |
| quad_margin_mv, 1.35 times (0.216) | 98.58 | 46.03 | 59.75 | 156.2 |
| quad_margin_mv, 1.5 times (0.24) | 85.97 | 35.45 | 46.12 | 142.1 |
| source_margin_mv, 1 times (0.16) | 116.5 | 67.79 | 92.2 | 170.6 |
| source_margin_mv, 1.35 times (0.216) | 92.8 | 48.52 | 65.68 | 143.6 |
| source_margin_mv, 1.5 times (0.24) | 82.88 | 40.34 | 54.77 | 132.2 |

| mix2_block, alo | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gate_lo_mv, 1 times (0.2008) | 113.8 | 122.2 | 117.7 | 103.8 |
| gate_lo_mv, 1.2 times (0.24096) | 136.7 | 146.8 | 141.4 | 124.6 |
| gate_lo_mv, 1.5 times (0.3012) | 171.2 | 184 | 177.3 | 156.1 |
| sideband_dbm, 1 times (0.2008) | -20.87 | -22.5 | -18.99 | -19.55 |
| sideband_dbm, 1.2 times (0.24096) | -19.3 | -20.95 | -17.47 | -17.99 |
| sideband_dbm, 1.5 times (0.3012) | -17.41 | -19.1 | -15.67 | -16.12 |
| irr_db, 1 times (0.2008) | 37.26 | 35.72 | 36.19 | 39.22 |
| irr_db, 1.2 times (0.24096) | 34.72 | 33 | 33.36 | 36.62 |
| irr_db, 1.5 times (0.3012) | 31.6 | 29.62 | 29.77 | 33.48 |
| carrier_dbc, 1 times (0.2008) | -46.18 | -44.55 | -46.39 | -47.85 |
| carrier_dbc, 1.2 times (0.24096) | -44.78 | -43.18 | -45.03 | -46.42 |
| carrier_dbc, 1.5 times (0.3012) | -43.18 | -41.61 | -43.48 | -44.75 |
| sat_tail_mv, 1 times (0.2008) | 41.78 | 34.98 | 37.07 | 44.12 |
| sat_tail_mv, 1.2 times (0.24096) | 18.09 | 9.78 | 12.14 | 22.22 |
| sat_tail_mv, 1.5 times (0.3012) | -17.17 | -27.73 | -24.83 | -10.33 |
| sat_upper_mv, 1 times (0.2008) | 213.2 | 70.43 | 54.53 | 363.4 |
| sat_upper_mv, 1.2 times (0.24096) | 203.7 | 59.77 | 44.89 | 355.3 |
| sat_upper_mv, 1.5 times (0.3012) | 188.9 | 43.23 | 30.19 | 342.7 |
| idd_ma, 1 times (0.2008) | 4.663 | 4.181 | 4.775 | 5.279 |
| idd_ma, 1.2 times (0.24096) | 4.872 | 4.384 | 5.045 | 5.49 |
| idd_ma, 1.5 times (0.3012) | 5.25 | 4.748 | 5.527 | 5.871 |

The section below is rewritten by each run of `make lo-sweeps`. The levels are scaled from each deck's own value, so a later run sweeps around the circuit as built.


<!-- make lo-sweeps: start -->
Written by `make lo-sweeps` (tools/sweeps.py), which runs each bench at the four corners with `signoff sim signoff/modulator.toml BENCH --at`, the drawn mix2 extracted, outside CI.

| mix1, lo_node | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gate_lo_mv, 1 times (0.16) | 79.54 | 85.09 | 80.28 | 72.72 |
| gate_lo_mv, 1.35 times (0.216) | 108.5 | 116.3 | 109.1 | 98.8 |
| gate_lo_mv, 1.5 times (0.24) | 121.2 | 130 | 121.8 | 110.2 |
| if_gate_mv, 1 times (0.16) | 75.44 | 56.9 | 85.51 | 90.43 |
| if_gate_mv, 1.35 times (0.216) | 98 | 73.36 | 110.1 | 118.5 |
| if_gate_mv, 1.5 times (0.24) | 106.6 | 79.44 | 119.1 | 129.5 |
| cim3_dbc, 1 times (0.16) | -45.01 | -44.72 | -44.79 | -45.36 |
| cim3_dbc, 1.35 times (0.216) | -44.74 | -44.4 | -44.55 | -44.98 |
| cim3_dbc, 1.5 times (0.24) | -44.49 | -44.16 | -44.48 | -44.81 |
| image_dbc, 1 times (0.16) | -69.69 | -68.51 | -66.27 | -70.3 |
| image_dbc, 1.35 times (0.216) | -67.04 | -64.81 | -63.9 | -67.82 |
| image_dbc, 1.5 times (0.24) | -66.79 | -63.67 | -63.87 | -67.32 |
| min_current_ratio, 1 times (0.16) | 0.0653 | 0.0622 | 0.0711 | 0.0798 |
| min_current_ratio, 1.35 times (0.216) | 0.0218 | 0.0206 | 0.0216 | 0.0294 |
| min_current_ratio, 1.5 times (0.24) | 0.0124 | 0.0119 | 0.0111 | 0.017 |
| quad_margin_mv, 1 times (0.16) | 89.12 | 41.42 | 53.71 | 139.7 |
| quad_margin_mv, 1.35 times (0.216) | 47.75 | 7.388 | 10.49 | 91.53 |
| quad_margin_mv, 1.5 times (0.24) | 31.48 | -6.08 | -5.895 | 72.42 |
| source_margin_mv, 1 times (0.16) | 85.36 | 45.34 | 61.26 | 129.9 |
| source_margin_mv, 1.35 times (0.216) | 52.55 | 18.88 | 26.83 | 90.59 |
| source_margin_mv, 1.5 times (0.24) | 39.44 | 8.136 | 13.49 | 74.59 |

| mix2_block, alo | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gate_lo_mv, 1 times (0.2227) | 124.9 | 133.3 | 128.5 | 114.8 |
| gate_lo_mv, 1.2 times (0.26724) | 150.1 | 160.1 | 154.5 | 138 |
| gate_lo_mv, 1.5 times (0.33405) | 188.1 | 200.7 | 193.9 | 172.9 |
| sideband_dbm, 1 times (0.2227) | -16.04 | -17.48 | -14.17 | -15.05 |
| sideband_dbm, 1.2 times (0.26724) | -14.5 | -15.97 | -12.69 | -13.52 |
| sideband_dbm, 1.5 times (0.33405) | -12.67 | -14.19 | -10.98 | -11.68 |
| irr_db, 1 times (0.2227) | 37.37 | 35.24 | 35.3 | 39.13 |
| irr_db, 1.2 times (0.26724) | 34.69 | 32.35 | 32.24 | 36.49 |
| irr_db, 1.5 times (0.33405) | 31.26 | 28.78 | 28.43 | 33.15 |
| carrier_dbc, 1 times (0.2227) | -50.21 | -48.9 | -50.26 | -51.42 |
| carrier_dbc, 1.2 times (0.26724) | -48.85 | -47.57 | -48.95 | -50 |
| carrier_dbc, 1.5 times (0.33405) | -47.31 | -46.1 | -47.51 | -48.35 |
| sat_tail_mv, 1 times (0.2227) | 31.18 | 24.94 | 26.31 | 33.07 |
| sat_tail_mv, 1.2 times (0.26724) | 5.204 | -2.49 | -0.8274 | 8.881 |
| sat_tail_mv, 1.5 times (0.33405) | -33.3 | -43.16 | -40.87 | -26.89 |
| sat_upper_mv, 1 times (0.2227) | 191.1 | 51.53 | 26.35 | 337.7 |
| sat_upper_mv, 1.2 times (0.26724) | 179.8 | 39.46 | 15.24 | 327.6 |
| sat_upper_mv, 1.5 times (0.33405) | 162.7 | 21.46 | -1.027 | 312 |
| idd_ma, 1 times (0.2227) | 4.775 | 4.283 | 4.904 | 5.4 |
| idd_ma, 1.2 times (0.26724) | 5.026 | 4.522 | 5.222 | 5.657 |
| idd_ma, 1.5 times (0.33405) | 5.474 | 4.948 | 5.787 | 6.115 |
<!-- make lo-sweeps: end -->

The run above is of revision 4 (ddf84d5), whose levels are the 1 times rows. Both levers are spent there. 1.35 times more LO at the mix1 gates leaves the quads 7 mV of drain margin and 2% of their mean current at the trough at ss_hot, and 1.5 times takes them out of saturation. 1.2 times more LO at the tails gives 1.5 dB at every corner but takes image rejection at tt under 35 dBc and the tails out of saturation at ss_hot and ss_cold.

## Revision 4

Revision 4 takes the mix1 LO, short cascodes under larger coils, a little more tail LO and a little more baseband gain, in that order. Its review is in the design review, cases 32 to 39. Figures are from tx of the CI run of 67f7497 unless named.

| Figure (tx, mix2 extracted) | Revision 3 | Revision 4 |
|---|---|---|
| sideband at tt / ss_hot / ss_cold / ff_cold (dBm) | -16.9 / -22.8 / -14.8 / -13.3 | -11.6 / -17.5 / -9.7 / -7.9 |
| image rejection, no mismatch (dBc) | 37.0 / 35.5 / 36.2 / 39.3 | 35.8 / 34.7 / 33.5 / 34.3 |
| image rejection, worst of 30 at tt (dBc) | 33.9 (sample 3) | 32.9 (sample 3) |
| CIM3 (dBc) | -43.7 / -44.3 / -42.8 / -43.5 | -43.7 / -44.5 / -43.0 / -43.5 |
| supply current at tt (mA) | 26.9 | 28.6 |

- **The couplings were sized from an estimate.** 140 fF from an estimated gate capacitance gave 1.35 to 1.40 times the LO at a gate in tx. The mix1 bench now prints the LO at a gate (`gate_lo_mv`), and 169 fF gives 1.50 times at tt and 1.47 to 1.54 elsewhere.
- **Larger couplings shunt the baseband.** The gate's capacitance behind its 10 kohm rose, and the baseband corner moved from 62 to 47 MHz at tt, which costs 0.47 dB of baseband at the gate behind bbgm's 1050 ohm (scratch AC deck, tt). The IF therefore rose 3.0 dB at tt rather than the 3.3 dB of the first sweep (scratch run of the mix1 bench before its baseband level moved to 81 mV), and CIM3 fell by about 1 dB, which left room for bbgm's higher gain.
- **lobuf fell 12% under the heavier gates.** Its node went from 167 to 147 mV at tt with the old sizes (scratch run of the lobuf bench of that time, which still held copies of the tail gates). 38 units with 164 ohm of degeneration restore the level at 1.45 mA more. With the real second stage as its load the level is 149 to 168 mV over the corners and HD3 -53.3 dBc or better (lobuf bench). Scaling the degeneration with the units left ss_hot 4% low, and a larger rsil load helped ff_cold most, where rsil is lowest.
- **The lobuf bench held copies of the tail gates.** Revision 4 changed the tail couplings, which the copies would have missed. The bench now loads lobuf with the real mix2_in and the extracted mix2 with its drains on vdd, and the real gate wiring lowers lobuf's level by about 7 mV against the copies' 45 fF estimate (lobuf bench, tt).
- **Smaller cascodes starve the upper devices.** Halving the cascodes lowered their sources by 77 to 101 mV and took an upper device 108 mV out of saturation at ss_cold (scratch, schematic). Shortening them to L = 0.35 um at the same width lowers both their drain capacitance and their Vgs.
- **Wide cascode fingers raised the carrier through the layout.** With four fingers of 20 um or more the array grew taller, and the script routed the upper-gate ports out past the LO spines, which added about 3 fF of LO to two upper gates. The carrier rose by about 5 dB (scratch mix2_block runs on extracted candidates, tt). Eight fingers of 14 um avoid it.
- **Schematic tuning misleads the tank.** The extracted core adds about 45 fF to each rf node, so a tank tuned on the schematic gained 0.67 dB there and 0.20 dB extracted (scratch mix2_block runs, tt). The coils and taps were tuned on extracted candidates.
- **The cascode threshold probes must follow the finger width.** Probes of 10 um fingers read the margin of 14 um fingers about 20 mV high (scratch), so the probes now use the cascodes' own finger.
- **The tap trades output for cascode margin.** A 0.26 pF tap with 9.36 nH coils gave the most output, but the cascodes kept 16 mV at tt before the tail LO and baseband rose. The 0.30 pF tap with 8.68 nH costs 0.1 dB and keeps 40 mV there at the same drive (scratch tx, tt).
- **The IF cubic line rose by 11 dB.** The line at 2 fLO + 3 fBB (2456.25 MHz) comes from the upper devices' IF port and grows with the square of the IF against the wanted line. With 1.5 times the IF it is -39.6 dBc at tt and -31.7 dBc at ff_cold, against -50.6 dBc at tt with revision 3 (CI runs of 67f7497 and 2fbc4ab, tx). It is the strongest line after the image and sets the function row at ff_cold (31.7 dB against 20 dB). At ff_cold it lies at -39.6 dBm, close to the -40 dBm of the in-band mask three channels off, although the mask applies to the GFSK record, whose constant envelope does not make this line, and which holds -80.0 dBm there in the model.
- **Two mix2 devices leave saturation for part of a cycle.** An upper device at the IF crest at ss_cold (-27.5 mV) and a cascode at the rf trough at ff_cold (-134.5 mV). ff_cold delivers 4 dB more than the row asks, and its cascode sources sit at 0.84 V. The signals of a single sideband have a constant envelope, so I and Q compress alike, and image rejection, CIM3 and the 1.2 GHz output hold their rows at both corners. No row reads the margin, and the item is listed as mix2-headroom.

## Block benches

The bias, lobuf, bbgm and mix1 benches each hold one row on the figure that their part of the budget rests on, so CI runs them at every corner. The figures below come from the CI run of 67f7497 (revision 4). The CI run of 2fbc4ab gave -58.0 to -54.1 dBc for lobuf, -70.1 to -61.1 dBc for bbgm and 50.0 to 75.7 mV for mix1 with revision 3.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| lobuf_hd3 | third harmonic of opposite rotation at the LO nodes (dBc) | at most -46 | -55.6 | -55.8 | -53.3 | -55.2 |
| bbgm_hd3 | third harmonic at bbgm's outputs (dBc) | at most -50 | -64.6 | -58.7 | -61.3 | -67.1 |
| mix1_if_level | IF at a mix1 output node (mV) | at least 60 | 92.8 | 68.8 | 103.7 | 113.7 |
| bias_lo_current | lobuf's bias current over its design value | 0.8 to 1.2 | 1.007 | 0.935 | 0.929 | 1.081 |
| bias_bb_current | bbgm's bias current over its design value | 0.8 to 1.2 | 1.007 | 0.933 | 0.933 | 1.082 |

- **The limits come from the budget.** lobuf's backward third harmonic lands on the image in the second stage at about its own level, and again in the first through the IF node's roll-off, so -46 dBc keeps its share about 11 dB under the 35 dBc image that we aim at with no mismatch. bbgm's per-rail cube reaches the CIM3 line at its own level, and -50 dBc in phase with mix1's own -44 dBc still keeps the -40 dBc row. mix1 must deliver at least the 60 mV that drives the drawn core's own row, which revision 4 raised from 43 mV with the IF that tx delivers at ss_hot (61.6 mV). lobuf and bbgm take currents within 20% of tt because their third harmonics follow the share of each side's current that swings.
- **Copies of mix1's gates flattered bbgm.** The lobuf, model_lobuf and bbgm benches held hand copies of mix1's gate network with the quad drains on vdd. With the real mix1 as the load the quad drains sit at the IF common mode (0.74 V at tt, 0.62 V at ss_cold), which halves their Vds, and bbgm's HD3 rose by 0.45 to 1.3 dB (-68.97 to -67.87 dBc at tt, bbgm bench). Moving only the Cgd-cancelling couplings back to vdd changed nothing (scratch). lobuf's level moved by under 0.6 mV and its HD3 by under 0.06 dB. The model's sideband error at tt went from 0.06 to 0.005 dB (model bench, tt), since model_lobuf's second stage now takes its IF nodes from mix1 rather than from a fixed 0.7 V.
- **mix2_block's IF source was an estimate.** The mix1 bench now prints mix1's own output impedance at the IF line from a small-signal run at its operating point, with mix2_in's current subtracted. It is 484 ohm with 414 fF at ss_hot, 364 ohm with 396 fF at tt, 276 ohm with 416 fF at ss_cold and 237 ohm with 384 fF at ff_cold (mix1 bench), against the 300 ohm and 350 fF that mix2_block used. The resistance follows the tail current. mix2_block takes the ss_hot values, and its level was set again to the 43.1 mV that tx delivers at ss_hot, where the old level gave 42.3 mV. The block's sideband rose by about 0.2 dB and its carrier by 0.4 to 0.6 dB at every corner, with image rejection unchanged (mix2_block, four corners).
- **`make sim` failed on a fresh clone.** A fresh clone has no GDS, and only `make model` and `make test` drew it. Every target that runs a transistor bench now draws mix2 first.

## First stage and LO buffer (revision 3)

Revision 3 widens every mix1 device and coupling by 1.75 at the same current density, and lobuf drives the heavier gates. Its figures come from the mix1, lobuf, bbgm and cmfb benches at the four corners.

- **The wider mix1 gains less IF than current.** The IF at an upper gate rises by 16 to 19% (52.8 mV against 44.6 mV, mix1 bench, tt) for 1.7 times the current, because each IF node gains about 108 fF of drains and 1.3 mS of device conductance.
- **The PMOS sources lost their margin at ss_hot.** With revision 2's common-mode reference they had 36 mV at the IF crest (scratch mix1 deck, ss_hot), since the IF swing grew against the same reference. The reference now sits just below halfway, and the sources keep 67.8 mV and the quads 71.4 mV (mix1 bench, ss_hot).
- **A tail at 1.67 times its current lowered the quads' current floor.** Their smallest current over the DC current fell to 0.1247 at tt (scratch). The tail carries 1.70 times its revision-2 current, and the ratio is 0.1275 (mix1 bench, tt).
- **Smaller baseband resistors cost the current floor.** With 5.6 kohm from bbgm to each gate the IF rose 3.4% but the ratio fell to 0.1217 (scratch), so the resistors stay at 10 kohm and the baseband corner at a gate moves from 93 to 56 MHz.
- **bbgm's loop fell under 60 degrees at ff_cold.** The larger gates load bbgm's outputs through those resistors, and the margin fell to 59.3 degrees (scratch cmfb deck, ff_cold). Its compensation capacitors grow from 0.94 to 1.64 pF, which gives 61.6 degrees (cmfb, ff_cold).
- **lobuf fell 7.5 to 10% short under the heavier gates.** Its node grew from 0.48 to 0.57 pF at tt against 3.2 mS, and its level fell to 147.8, 140.3, 136.7 and 147.7 mV at tt, ss_hot, ss_cold and ff_cold (lobuf bench with the old sizes and the new load).
- **A larger rsil load alone could not fix ss_hot.** At 840 ohm the level was 160.8 mV at tt but 148.0 mV at ss_hot and 170.1 mV at ff_cold (scratch lobuf deck), because a larger rsil helps most where rsil is lowest. lobuf now has 11% more current, 16% less degeneration and a 20% larger rsil load, and holds 157.6 to 172.6 mV over the corners at 6.6 mA (lobuf bench, tt).
- **Less degeneration sets lobuf's current floor through HD3 at ss_cold.** Thirty units with 200 ohm gave -53.0 dBc there (scratch). Thirty-one units with 209 ohm give -54.1 dBc (lobuf bench, ss_cold).

## Second stage (revision 2)

- **The upper gates hold more overlap than channel.** At L = 0.13 um the kit's gate capacitance is 1.26 fF/um in saturation, and about 0.9 fF/um of it stays with the device off (scratch characterisation, tt), so the short upper devices cut the IF node's load far less than the plan's factor of three. The contract's 130 fF then allows 45 um upper devices at about 0.5 mA each.
- **Cascodes detuned the tank.** Cascodes with 5 um fingers sized for 11 mA at ss_cold pulled the resonance below 2.25 GHz even with 7 nH (scratch tank scan). The cascodes use 10 um fingers at L = 0.5 um, whose threshold and drain capacitance per mA are lowest, and their sources sit near 0.55 V at ss_cold.
- **No separate tuning capacitor fits.** With the cascode drains and a tap that loads the coils near Rp / 2, any tuning capacitor pulled the resonance below 2.3 GHz (scratch tank scan). The 0.34 pF tap and the drains tune the 8 nH coils alone.
- **Replicas on the constant-gm line starved the tails at ss_cold.** The tails fell to 0.09 V of overdrive and the image to 31.4 dBc (scratch mix2 deck, ss_cold). Both mix2 replicas draw from the threshold-referenced line, and the tails hold 0.115 to 0.131 V over the corners (scratch).
- **A fixed rppd head left the tails 21 mV of margin at ss_hot.** A quarter of the head drop in rsil lifts the tail drains when hot (scratch mix2 deck, ss_hot).
- **The tail replica copies at its own drain voltage.** The replica diode sits near 0.5 V against 0.27 V on the tails, so its width ratio gives 0.7 of the expected current, and the unit counts were set from simulation.
- **Threshold probes must span the cascode sources.** At ff_cold the cascode sources sit above 0.8 V, so the probes run from 0 to 1.0 V (mix2_block, ff_cold).
- **The square-law check of the first cut needs device parameters,** which the extracted core renumbers, so the block bench now reads only node voltages and source currents. Its last value was +0.15 dB at tt and -0.24 dB at ss_hot (mix2_block of the first cut).

## First stage (revision 2)

- **Cgd feedback loaded the IF node.** Each quad device's Cgd turned into about 0.55 mS at the IF, and the node fell to 220 ohm (scratch mix1 deck, tt). A 16 fF capacitor from each gate to the opposite IF node cancels it, and the node presents 311 ohm (scratch).
- **CIM3 stops near -42.5 dBc.** The quad device's own fourth-order term sets it at 78 mV of baseband, and neither the LO, the gate network nor cut-off is involved (scratch mix1 deck, ss_cold). Holding C' near 0.2 V and the quad drains at 0.4 V or more keeps -41.5 dBc at ss_cold (CI run, tx), 1.5 dB inside the row, where the plan asked for 3 dB.
- **C' fell to 0.13 V at ss_cold with a constant-gm tail.** The tail reference is now a Vgs across rsil, which follows the mobility, less half a constant-gm unit, and C' holds at 0.19 to 0.20 V at every corner (mix1 bench).
- **The tail mirror ran 12% low at ss_cold.** Its drain sat at 0.24 V against 0.44 V on the reference, so a 2.3 kohm rhigh now drops the reference drain to match.
- **The common-mode loop had 41 degrees,** crossing over at 72 MHz near poles of the tail gate line and the IF common mode (scratch). A 10 uA OTA with quarter-size output copies and 2.9 pF gives at least 69.0 degrees (CI run of d2332b2, cmfb, ff_cold).
- **bbgm's HD3 needs vcm1 near 0.8 V.** At tt it is -47.9 dBc at 0.70 V and -64.4 dBc at 0.80 V (scratch, ideal vcm1). vcm1 comes from a replica on a head fed mostly by constant-gm current, and stays within 0.76 to 0.82 V at the corners (scratch operating point). It falls to 0.70 V at ff, 85 C and 1.08 V, which is open (see Crossings).

## LO buffer and bias (revision 2)

- **The lobuf tails ran 20% low at ss_cold.** The mirror's diode sat at 0.49 V against 0.26 V on the tails. A cascode-like device holds the reference drain at the tails' Vds, and the tails copy within 3% at every corner.
- **PMOS sources of 120/0.3 um left HD3 at -48 dBc at ss_hot,** because their Vdsat was 0.29 V. They are 150/0.2 um.
- **A 102 um pair neared triode at the current crest.** It is 140 um with the sources lowered, and HD3 is -53.0 to -59.7 dBc over the corners (lobuf bench, with the drawn core's gate wiring in its load).
- **ib_lo and ib_bb fell to 0.57 of tt at ss_cold** on the constant-gm line alone. Three quarters now come from a Vgs-over-rppd threshold reference, and both stay within 0.93 to 1.08 of tt at the corners (bias bench).
- **A planted fault looked uncaught in a scratch copy.** ngspice had read the nested .include files from the original tree, because one file was included from there first. Every include of a patched copy must come from the copy.
- **A failed ngspice run left the old result in place,** and the post script read it. Scratch runs clear their folder and check the log for errors.

## Drawn core

- **The pwell of each row floated.** Magic grows the pwell 0.13 um around diffusion and closes gaps under 0.84 um, so each row is its own island, and the substrate ring 10 um away tied none of them. LVS reported the bodies untied. Tap columns now sit in every row, which also keeps each device within 20 um of a tie (LU.b).
- **Off-grid contacts were not extracted.** Contact arrays centred on a computed position fell between 5 nm grid lines, and Magic did not make them ptap contacts. Every edge is snapped to 5 nm.
- **The first floorplan loaded the gates.** Full-width tracks between vss shields at 0.3 um put 73 fF on each upper gate and 95 fF on each tail gate, and LO spines beside IF spines put the LO on the upper gates. The extracted block gave -26.2 dBm and a carrier of -34.8 dBc at tt, against -19.7 dBm on the schematic (mix2_block at the levels of that time). Rows no longer than about 45 um, tracks only as long as their row, 1 um between wires and the I cell's spines on the other side from the Q cell's bring the gates to about 30 and 45 fF, and the block to -21.9 dBm and -44.7 dBc at tt (mix2_block, tt, extracted).
- **Five upper fingers do not split into two mirrored rows.** The upper devices use 12 fingers of 3.75 um rather than 10 of 4.5 um, the same width and length.

## Crossings

The block benches ran once at four crossings outside CI (make crossings), on revision 4 with its block rows and loads, and the table is in the crossings document. Three misses stand, all from before revision 4.

- **bbgm at fast and hot with a low supply.** At ff, 85 C and 1.08 V its HD3 is -36.1 dBc, and -31.8 dBc with wcs passives, with the real mix1 as its load (revision 3: -36.4 and -31.9 dBc). Both miss the -50 dBc of the bbgm_hd3 row. vcm1 follows the quads' threshold down to 0.70 V there while bbgm's input devices need a higher drain at the input crest. This is listed in the open items.
- **The bias currents fall just under 20% at fast and hot with wcs passives.** At ff, 85 C, 1.08 V and wcs passives lobuf's current is 0.796 and bbgm's 0.794 of their design value, against the 0.8 of the bias rows (bias bench, fast_wcs). lobuf's HD3 there is -51.8 dBc, 5.8 dB inside its row, so only bbgm's linearity is hurt. This is listed in the open items.
- **The IF falls further there.** mix1 delivers 69.5 and 68.8 mV at its IF node at the two fast and hot crossings, against 92.8 mV at tt (mix1 bench, CI run of 67f7497), which adds to the open sideband at ss_hot.
- **The quads come close to cut-off there.** With 1.5 times the LO the smallest quad current over its mean is 0.044 and 0.032 at the two fast and hot crossings (mix1 bench), against 0.065 at tt (make lo-sweeps on revision 4). CIM3 and the IF image hold -44.3 and -69.2 dBc or better there.
- **mix2's tails keep about 1 mV of margin there.** With 1.15 times the LO at the tails, the block's smallest saturation margin is 1.7 and 0.8 mV at those crossings, at the drive that the modulator gives at ss_hot (mix2_block). The upper devices keep 14.3 mV at slow_cold and 1.7 mV at slow_bcs at that drive, and the larger IF that the modulator delivers when cold takes them out of saturation at the crest, as at ss_cold. No row reads the margin, and it is part of the open item mix2-headroom.

## Baseband common mode

- **CIM3 missed with the baseband 50 mV above 0.80 V.** Every bench drove the baseband pins at exactly 0.80 V, and tx had never run at fast, hot, low supply. At ff, 85 C, 1.08 V and bcs passives CIM3 reads -43.3, -40.6 and -35.9 dBc at 0.75, 0.80 and 0.85 V (schematic, tx of bb_common_mode at ff_hot_low_cm080 with `--at vbb=0.75`, and at ff_hot_low_cm080 and ff_hot_low_cm085 in the CI run of 506d193), while at tt 50 mV either way moves it by under 0.1 dB (schematic, tx at tt_cm080 with `--at vbb=0.75,0.85`). vcm1 follows the quads' threshold down to about 0.70 V there, so bbgm's input devices leave saturation at the input crest, and bbgm's third harmonic (-42.5 dBc at 0.80 V and -34.5 dBc at 0.85 V, schematic, `signoff sim` of bbgm at ff_hot_low_cm080 and ff_hot_low_cm085) lands on 2 fLO - 3 fBB.
- **bbgm's window is about 0.1 V wide.** The input devices need their drain above the input crest less a threshold, and the tail sinks need their 200 ohm drop and their own saturation below the trough. The input devices' Vgs moves both edges together, so only their saturation voltage, the tails' needs and the output swing set the width. The lower edge sits at ff_cold, where 1.32 V gives bbgm its largest current. There the tails leave saturation at the trough at 0.70 V (-13 mV, schematic, bbgm at ff_cold_cm070 in the CI run of 506d193), and CIM3 reaches -39.6 dBc at 0.60 V (schematic, tx at ff_cold_cm070 with `--at vbb=0.60`).
- **A narrower input pair moved the window without widening it.** Input devices of half the width (60 um) raised their Vgs by about 50 mV at fast and hot. CIM3 at 0.85 V came to -39.6 dBc, still a miss, while the sideband fell by 0.3 to 0.5 dB and the tails lost about 50 mV at the trough (scratch: tx and bbgm on copies of the schematics with the narrower pair, at the four corners and fast, hot, low supply). We kept the circuit.
- **The range is stated instead.** The datasheet gives 0.70 to 0.80 V, and the configuration bb_common_mode holds tx's function, image, carrier, CIM3 and 1.2 GHz output rows and the loops' phase margin at both ends, at the four corners and at fast, hot, low supply with bcs passives, and bbgm's HD3 at the four corners. Its stretch row cim3_above_range keeps the failing case at 0.85 V in every CI run.

## Mismatch

The 30-sample run of CI gives a worst image rejection of 32.9 dBc (sample 3) and a worst carrier of -35.9 dBc (sample 8) with revision 4 (CI run of 67f7497), against 25 dBc and -25 dBc, and against the 31 dBc that revision 4 keeps. The stretch row of 35 dBc misses by 2.1 dB, because revision 4 spent 1.2 dB of the nominal image at tt on sideband. Revision 3 gave 33.9 dBc (sample 3) and -34.7 dBc (sample 30), and revision 2 34.6 dBc (sample 10) and -31.2 dBc (sample 30).

<!-- make mismatch300: start -->
Written by `make mismatch300` (tools/mismatch.py) from 300 fixed-seed mismatch samples of tx at tt (`signoff sim signoff/modulator.toml tx --corner tt --samples 300`), outside CI.

| Figure | Worst | Sample | Samples past the limit |
|---|---|---|---|
| Image rejection (dBc) | 33.65 | 161 | 0 under 25 |
| Carrier (dBc) | -29.61 | 156 | 0 over -25 |
<!-- make mismatch300: end -->

The run used the circuits of ffe8201 (revision 3), and all 300 samples finished. It has not been run on revision 4, whose 300 samples would take about 45 minutes on 8 cores. Over 300 samples the worst image rejection is 0.25 dB below the worst of CI's 30 and the worst carrier 5.1 dB above it, and every sample meets both rows. 38 samples fall under the 35 dBc stretch row. Revision 2 gave 32.55 dBc (sample 146) and -30.00 dBc (sample 248) over the same seeds.

## Benches

- **The loop-gain decks ran at 1.2 V at every corner.** The cmfb bench writes its decks with the corner's header first and the bench circuit after it, and the circuit's own `.param vdd=1.2` replaced the header's value, because ngspice keeps the last definition. Deck benches are not affected, since signoff sets vdd after the deck's own line. The header's parameters now follow the circuit in every deck that a command bench assembles (the shared deck helpers), and a test checks that the last vdd is the corner's. At the corners' own supplies the worst margin is 60.9 degrees, on bbgm's loop at ff_cold with the baseband pins at their crest, against 63.8 degrees at 1.2 V (CI run of d2332b2 and the CI run before the fix, cmfb, ff_cold). mix1's loops hold 69.0 degrees and lobuf's 67.8 degrees there. bbgm's margin is thin at the fast corner. With revision 3's heavier mix1 gates it needs 1.64 pF and holds 61.6 degrees, while mix1's loops hold 69.8 degrees and lobuf's 66.5 degrees there (CI run of ffe8201, cmfb, ff_cold).

## Bench run time

A CI run of the previous revision spent 82% of its simulation time in tx (4 corners and 30 mismatch samples), 11% in the start-up bench and its planted fault, 5% in mix2_block and 2% in cmfb. We profiled tx at tt with ngspice's own statistics (scratch).

- **Every tx step was set by the maximum step.** The run took 16393 steps of 6.51 ps and rejected none, with about three Newton iterations a step.
- **The device models take 88% of the CPU time.** The matrix factor and solve take 7%. Of the 449 MOS instances, 320 are the fingers and dummies of the extracted mix2.
- **Tolerances, solver and saved vectors barely matter.** A reltol of 1e-3 left the iterations and figures unchanged. KLU saved 2%, and saving only the 47 written vectors saved 1% of the CPU time and two thirds of the memory (all scratch). None of these was kept.
- **Gear damps the 2.4 GHz output.** At twice the step, gear loses 0.25 dB of sideband, while trapezoidal integration stays within 0.01 dB of gear at the old step (table below). tx and mix2_block now use trapezoidal steps of 13.02 ps (1/64 of an LO period). The output is still resampled onto the 8192-point grid by linear interpolation, now with two grid points to a step.
- **Half a settling period moves the small figures.** It shifted the IF cubic line by 0.19 dB and the saturation margin by 0.43 mV at tt (scratch), so one whole period stays.
- **The slow start-up ramp needs no 10 ns steps.** The maximum step of the start-up bench is now a thousandth of the ramp, with 10 ns as its floor. The 100 us ramp takes 1300 steps instead of 12000. The 10 ns ramp runs as before.

| tx at tt, scratch | Sideband | Image rejection | CIM3 | Carrier | CPU (s) |
|---|---|---|---|---|---|
| gear, 6.51 ps (previous bench) | -18.730 dBm | 37.455 dBc | -42.893 dBc | -47.901 dBc | 331 |
| gear, 13.02 ps | -0.246 | -0.104 | +0.113 | +0.054 | 142 |
| gear, 26.04 ps | -1.649 | -0.464 | +0.462 | +0.274 | 74 |
| trapezoidal, 6.51 ps | +0.045 | +0.027 | -0.028 | -0.019 | 326 |
| trapezoidal, 13.02 ps (this bench) | +0.001 | -0.010 | +0.008 | -0.009 | 154 |
| trapezoidal, 17.36 ps | -0.061 | -0.038 | +0.033 | +0.022 | 128 |
| trapezoidal, 26.04 ps | -0.233 | -0.131 | +0.119 | +0.086 | 88 |

The first row gives the figures, and the others their shifts from it in dB. The CPU times are user seconds of one ngspice thread on a loaded machine, and vary by about 10% between identical runs.

| Bench, one run (scratch, side by side) | Runs in CI | CPU before (s) | CPU after (s) |
|---|---|---|---|
| tx, tt | 34 | 331 | 154 |
| tx, ss_cold | | 327 | 159 |
| mix2_block, tt | 4 | 236 | 112 |
| startup, 100 us ramp, tt | 8 with the fault | 145 | 30 |
| startup, 100 us ramp, ss_cold | | 129 | 27 |

We compared every figure of a `signoff run` of both configurations of this revision (on 2 cores) with the CI run of the previous revision. The table gives the largest shift of each figure over the four corners and, for tx, the 30 samples.

| Figure | Largest shift | Where |
|---|---|---|
| tx sideband | +0.003 dB | ff_cold |
| tx image rejection and purity | +0.016 dB | sample 12 |
| tx CIM3 | +0.009 dB | ss_hot |
| tx IF at the upper gate and at the IF node | -0.003 dB | ss_hot |
| tx carrier | +0.094 dB | sample 14 |
| tx output at 1.2 GHz | -0.014 dB | ff_cold |
| tx IF cubic line | +0.147 dB | ss_hot |
| tx saturation margin | +0.12 mV | sample 14 |
| mix2_block sideband, image rejection and carrier | -0.011 dB | ss_hot (carrier) |
| mix2_block saturation margin | +0.12 mV | ss_cold |
| startup, cmfb | none | |

The worst image rejection over the 30 samples went from 34.615 to 34.608 dBc (sample 10), and the worst carrier from -31.167 to -31.164 dBc (sample 30). The IF cubic line sits at -63.5 dBc at ss_hot, the smallest line that tx prints, and no row reads it. Trapezoidal steps of 6.51 ps put it within 0.03 dB of the old figure (scratch), so the rest of its shift is the error of the longer step.

The two configurations took 101 CPU minutes (5654 s for the modulator, 422 s for mix2), against about 234 for the previous revision from the per-run times above. Scheduled on 8 cores from the measured per-run times, CI takes about 15 minutes. The same estimate gives 35 minutes for the previous revision, whose CI run took 56.6 minutes on a machine shared with other runs. It gives 51 minutes for the revision before the settling cut, which took 49.6 minutes in CI. The five waves of tx runs take most of it, and the planted start-up fault now adds about half a minute at the end.

A model bench worth 2.5 tx runs at each of the four corners, with a planted fault that reruns it, would bring the estimate to 24 to 27 minutes. The lower figure holds when the model bench is listed ahead of tx. The fault phase is then the longest single part, because each corner's model run lasts about six minutes on one thread.

### CI run of revision 4

The whole `.ci/run` of 67f7497 took 15.6 minutes on 8 cores with nothing else running (935 s, spec 735 s and planted faults 166 s for the modulator). The lobuf bench now loads lobuf with the extracted mix2, and with its gear steps of 6.5 ps over three baseband periods a lobuf run at tt took 194 s against 100 s for a tx run (wall time of the run folders in that CI run). Trapezoidal steps as in tx would halve it, but the bench's figures would move, and we have not made that change.

### CI run of the block rows

The whole `.ci/run` of 2fbc4ab took 13.4 minutes on 8 cores with nothing else running (804 s, spec 617 s and planted faults 151 s for the modulator, with the drawn core's configuration beside it). The four block benches now run at every corner and add about 12 CPU minutes (a mix1 run takes about 140 s, lobuf 38 s, bbgm 6 s and bias 2 s). The machine was faster than the one of the CI run of ffe8201, since a tx run at tt took 72 s of CPU against about 150 s, so the two CI times do not compare.

### CI run of revision 3

The whole `.ci/run` of ffe8201 took 28.4 minutes on 8 cores with nothing else running. The model bench now runs its baseband and LO fits side by side and both model runs beside its own tx run, the flow routes on four threads, and the drawn core's configuration runs beside the modulator's. The first tx wave then took 230 s instead of 160 s, and the flow, which signoff starts last, ran 147 s alone at the end of the modulator's benches (timestamps of that run's folders). The planted model fault reran the model bench at the four corners two at a time, which took 6.5 minutes.

- **A netlist with merged fingers is not the same circuit.** Magic writes each finger of the drawn core as its own device, 320 in all, and a copy with each device's parallel fingers merged (18 devices) ran a tx run in about 60 s of CPU against 160 s. It gave 2.9 dB more sideband and 2.6 dB less image rejection at tt, and 29 mV less saturation margin (scratch). The kit's model gives a twelve-finger device the same DC current as twelve single fingers but about a third less gate capacitance at 1.2 GHz (scratch AC deck, tt). The benches keep Magic's netlist.

## First cut

### Second stage

- **The upper quads load the tank.** With ideal IF and LO drive at the planned levels, mix2 with 0.13 um upper devices gave -19.5 dBm (scratch mix2 bench, tt, 9.8 mA). An AC probe at the drains showed a differential output resistance near 450 ohm. For a differential drain swing the common source of each upper pair does not move, so the tail gives no cascode gain and every upper device shows its own gds, about 0.5 /V times its current at L = 0.13 um. Revision 2 adds cascodes with their gates on vdd.
- **Drain-gate feedback adds to that load.** Cgd feeds the drain swing back to the AC-coupled upper gates, and the upper gm turns it into a conductance of about gm Cgd / Cgate. Grounding the gates at 2.4 GHz raised the drain resistance from 282 to 355 ohm, and cross-coupled 22 fF neutralising MIMs gave 369 ohm (mix2_block deck of the first cut, tt, edited in scratch).
- **Image from the LO port.** With ideal quadrature drive the image still fell from 45.7 to 34 dBc as the tail-gate LO rose from 63 to 127 mV per side (scratch mix2 sweep, tt). The upper pair's common source swings with its Vgs, about 0.15 V at the LO, and the short tail device's output conductance turns that swing into a cubic term of the LO. We kept the tail-gate LO near 1.0 C'.
- **The tank is broad.** With the drains loaded as above, its loaded Q is near 1, and the coil value and tap moved the sideband by only 1 dB (7 nH with a 0.5 pF tap, against 6 to 10 nH).
- **The square-law prediction holds.** The mix2 bench of the first cut gave +0.2 dB between the measured sideband and the square-root-domain prediction from the devices' own gm and current (tt), so designing with Veff = 2 Id / gm carries the velocity-saturation loss already.

### First stage

- **The IF at the mix2 gates is low.** At tt the IF reached 31 mV at one upper gate, against about 50 mV planned (tx of the first cut, tt). The IF node carried about 460 fF, mostly the two coupled upper gates and the 120 um PMOS loads.
- **More current alone does not raise the IF.** A quad's output is 8 K x y, so at fixed devices and drive levels a larger tail only raises the overdrive. Raising both drives to the 0.75 C' rule and widening the devices by a third gave +4 dB at 8 mA (scratch core deck, tt).

### LO buffer

- **HD3 follows the share of each side's current that swings.** The 0.42 pF load needs about 0.9 mA peak per side at 0.19 V, which gave -42 dBc on a 1.24 mA side (scratch lobuf bench, 0.4 pF load, tt).
- **rsil loads carrying DC pushed the pair into triode at ss_hot.** rsil is 34% higher there, which left 0.09 V on the pair and -35 dBc (scratch lobuf bench). Revision 2 carries the DC in PMOS sources, so the rsil loads set only the AC load.
- **A cosine source that steps at zero corrupts the bench.** The 40 ns input coupling kept an offset that read as a 3% I/Q error and 6 dB more HD3 (scratch lobuf bench). Every LO source in the benches ramps up over 4 ns.

### Baseband transconductor

- **The five-transistor common-mode amplifier went into triode.** The tail gates sit about 0.35 V below vcm1, so its input pair lost saturation and the output common mode was 20 to 36 mV off (scratch bbgm bench). It is a mirror OTA.
- **The tail sinks left saturation at the input trough** with 60 um tails and a large source-resistor drop. They are 200 um over a 200 ohm resistor.
- **The loop had 40 to 51 degrees of margin** with a 16 um mirror. An 8 um mirror and a 0.94 pF MIM raised it above 63 degrees.
- **Offset.** The output offset sigma was 0.84 mV at tt (scratch bbgm bench, 30 seeds), against about 0.3 mV that the carrier budget assumed, with the tail sinks the largest part.

### Bias

- **The core started without its start-up device.** The supply ramp coupled into the core and the loop built up from nanoamps, so a disabled start-up could not be seen. A 1 pF MIM from the PMOS gate line to vdd holds the gates at the supply during the ramp, and at ss_cold the core now stays off without the start-up device.
- **The start-up device leaked 2.8 uA at ff_cold.** A long, narrow core diode raises vbn, and a long start-up device cut the leak to 4.4 nA (scratch bias bench).
- **The mix2 tail ran 25% over its design current with the LO on,** because under the square law the mean current rises by the LO's square (tx of the first cut, tt).
