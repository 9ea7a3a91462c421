# Two-step quadrature modulator datasheet

The IP is a filterless double-quadrature upconversion modulator for a 2.4 GHz Bluetooth transmitter on IHP SG13G2. It takes an I/Q baseband and a sinusoidal quadrature LO at 1.2 GHz, and delivers a single sideband at 2 fLO + fBB into the 100 ohm differential input of a power amplifier. The LO serves two cascaded square-law stages. mix1 makes a quadrature IF at fLO + fBB, mix2 multiplies it by the LO again, and the image at 2 fLO - fBB cancels without an IF or RF filter. There is no trim.

The modulator is built from sg13_lv MOS devices on a 1.2 V supply. Bias, start-up and every common-mode loop are inside. The coils of the output tank are lumped models (Q 8 at 2.4 GHz) and sit outside the drawn core.

## Pins

| Pin | Direction | Function | DC level | Signal level |
|---|---|---|---|---|
| vdd | supply | supply of every block | 1.2 V (1.08 to 1.32 V) | |
| vss | supply | ground | 0 V | |
| lo_ip, lo_in | input | LO, I pair | none, AC coupled inside | 0.3 V peak differential at 1.2 GHz |
| lo_qp, lo_qn | input | LO, Q pair, lagging I by 90 degrees | none, AC coupled inside | 0.3 V peak differential at 1.2 GHz |
| bb_ip, bb_in | input | baseband, I pair | 0.80 V common mode (0.70 to 0.80 V), DC coupled | 200 mV peak differential |
| bb_qp, bb_qn | input | baseband, Q pair, lagging I by 90 degrees | 0.80 V common mode (0.70 to 0.80 V), DC coupled | 200 mV peak differential |
| out_p, out_n | output | RF to the PA input | set by the load, AC coupled inside | -11.6 dBm into 100 ohm at tt (118 mV peak differential) |

With Q lagging I on both the LO and the baseband, the wanted line is the upper sideband. Swapping the two pins of either Q pair moves it to 2 fLO - fBB.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 85 C |
| LO | 1.2 GHz sinusoid, 0.15 V peak open circuit on each pin from 50 ohm, I and Q in quadrature |
| Baseband | 0.1 V peak on each pin from 50 ohm, I and Q in quadrature, 18.75 MHz tone for every row |
| Baseband common mode | 0.80 V for every row, 0.70 to 0.80 V allowed |
| Load | 100 ohm differential, 50 ohm from each output to ground |

The LO must stay near-sinusoidal. A limited quadrature LO carries a third harmonic of opposite rotation, which each stage puts on the image only about 10 dB down. Every row is given at this LO level. A larger LO costs image rejection, and a smaller one costs sideband. The baseband common mode feeds bbgm's input pairs directly. At both ends of the range the rows of the function, image, carrier, CIM3, 1.2 GHz output and common-mode loops are met at the four corners and at ff, 85 C and 1.08 V with bcs passives, and bbgm's HD3 at the four corners (section Baseband common-mode range). Above 0.80 V, CIM3 fails at fast, hot, low supply.

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The slow corners use wcs passives and the fast one bcs.

## Results

Every figure in this section comes from one `.ci/run` of a clean clone of commit 0a5eded (the CI run), which ran `signoff run` on its three configurations. In every transistor bench of the modulator configuration mix2 is simulated from its Magic extraction and the other blocks are schematics with estimated wire loads, which the Netlist column calls extracted core. signoff's own table labels these rows as met or missed on the schematic, because the configuration is of kind models, and its notes and the cell list of every run show mix2 extracted. The model rows come from the model bench, the logic rows from the generator's Icarus benches and the flow rows from its routed layout. The tables are written by `make datasheet` (tools/datasheet.py) from that run, and the README carries the same rows and figures.

<!-- make datasheet: results start -->

Written by `make datasheet` from the CI run of 0a5eded. A corner column gives the row's worst value there, with the sample for a mismatch row, and n/a marks a corner at which the row is not judged.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Run | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt | wanted line over the strongest other line, 2.3 to 2.5 GHz, typical | >= 20 dB | 35.8 | n/a | n/a | n/a | extracted core | CI run of 0a5eded, tx | met |
| function | wanted line over the strongest other line, 2.3 to 2.5 GHz | >= 20 dB | 35.8 | 34.7 | 33.5 | 31.7 | extracted core | CI run of 0a5eded, tx | met |
| sideband | wanted sideband into 100 ohm | >= -12 dBm | -11.6 | -17.5 | -9.73 | -7.94 | extracted core | CI run of 0a5eded, tx | missed, pending |
| irr_typ | image rejection at typical | >= 28 dBc | 35.8 | n/a | n/a | n/a | extracted core | CI run of 0a5eded, tx | met |
| irr | image rejection | >= 25 dBc | 35.8 | 34.7 | 33.5 | 34.3 | extracted core | CI run of 0a5eded, tx | met |
| irr_mismatch | image rejection, worst of 30 mismatch samples | >= 25 dBc | 32.9 (sample 3) | n/a | n/a | n/a | extracted core | CI run of 0a5eded, tx | met |
| carrier_typ | carrier leakage at 2.4 GHz, typical | <= -30 dBc | -53.1 | n/a | n/a | n/a | extracted core | CI run of 0a5eded, tx | met |
| carrier | carrier leakage at 2.4 GHz | <= -25 dBc | -53.1 | -48.6 | -54.7 | -55.6 | extracted core | CI run of 0a5eded, tx | met |
| carrier_mismatch | carrier leakage, worst of 30 mismatch samples | <= -25 dBc | -35.9 (sample 8) | n/a | n/a | n/a | extracted core | CI run of 0a5eded, tx | met |
| cim3 | counter-intermodulation at 2 fLO - 3 fBB | <= -40 dBc | -43.7 | -44.5 | -43.0 | -43.5 | extracted core | CI run of 0a5eded, tx | met |
| lo_feedthrough | output at 1.2 GHz | <= -47 dBm | -83.8 | -82.8 | -81.7 | -84.2 | extracted core | CI run of 0a5eded, tx | met |
| supply_current | supply current, from the transient | <= 30 mA | 28.6 | n/a | n/a | n/a | extracted core | CI run of 0a5eded, tx | met |
| model_agreement | model's wanted sideband against the transistors at the same corner | <= 1 dB | 0.01 | 0.05 | 0.03 | 0.07 | model | CI run of 0a5eded, model | met |
| irr_mismatch_stretch | image rejection under mismatch, stretch | >= 35 dBc | 32.9 (sample 3) | n/a | n/a | n/a | extracted core | CI run of 0a5eded, tx | stretch, missed |
| cim3_stretch | counter-intermodulation, stretch | <= -50 dBc | -43.7 | -44.5 | -43.0 | -43.5 | extracted core | CI run of 0a5eded, tx | stretch, missed |
| startup | bias within 2% of its final current, from the supply reaching its final value; a final current outside half to twice the design current fails | <= 5 us | 0.13 | 0.19 | 0.40 | 0.08 | extracted core | CI run of 0a5eded, startup | met |
| cmfb_stability | phase margin of each common-mode loop | >= 60 deg | 68.9 | 73.2 | 66.6 | 61.5 | extracted core | CI run of 0a5eded, cmfb | met |
| gfsk_550k | GFSK record, power at 550 kHz offset | <= -20 dBc | -23.6 | -23.6 | -23.6 | -23.6 | model | CI run of 0a5eded, model | stretch, met |
| gfsk_2ch | GFSK record, power two channels off | <= -20 dBm | -80.1 | -86.1 | -78.2 | -76.4 | model | CI run of 0a5eded, model | stretch, met |
| gfsk_3ch | GFSK record, power three or more channels off | <= -40 dBm | -83.7 | -89.6 | -81.7 | -80.0 | model | CI run of 0a5eded, model | stretch, met |
| logic_bench | GFSK generator self-checking bench, failures | <= 0 | 0 | n/a | n/a | n/a | RTL | CI run of 0a5eded, logic | met |
| logic_reset | GFSK generator outputs unknown after reset | <= 0 | 0 | n/a | n/a | n/a | RTL | CI run of 0a5eded, logic | met |
| flow_setup | worst setup slack, slow and fast corners | >= 0 ns | 47.6 | n/a | n/a | n/a | routed generator | CI run of 0a5eded, flow | met |
| flow_hold | worst hold slack, slow and fast corners | >= 0 ns | 0.08 | n/a | n/a | n/a | routed generator | CI run of 0a5eded, flow | met |
| flow_violations | routed GFSK generator, violations | <= 0 | 0 | n/a | n/a | n/a | routed generator | CI run of 0a5eded, flow | met |
| if_gate_level | IF at one mix2 upper gate (bin 65), the planned 0.5 C' of differential drive | >= 50 mV | 80.2 | 50.9 | 85.2 | 107.8 | extracted core | CI run of 0a5eded, tx | met |
| lobuf_hd3 | third harmonic of opposite rotation at the LO nodes, which lands on the image in both stages | <= -46 dBc | -55.6 | -55.8 | -53.3 | -55.2 | extracted core | CI run of 0a5eded, lobuf | met |
| bbgm_hd3 | third harmonic at bbgm's outputs, which reaches the CIM3 line at its own level beside mix1's own -44 dBc | <= -50 dBc | -64.6 | -58.7 | -61.3 | -67.1 | schematic | CI run of 0a5eded, bbgm | met |
| mix1_if_level | IF at a mix1 output node, at least the level that drives the drawn core's own row | >= 60 mV | 92.8 | 68.8 | 103.7 | 113.7 | extracted core | CI run of 0a5eded, mix1 | met |
| bias_lo_current | lobuf's bias current over its design value, within 20% because lobuf's third harmonic follows it | >= 0.8 and <= 1.2 | 1.01 | 0.93 | 0.93 | 1.08 | schematic | CI run of 0a5eded, bias | met |
| bias_bb_current | bbgm's bias current over its design value, within 20% because bbgm's third harmonic follows it | >= 0.8 and <= 1.2 | 1.01 | 0.93 | 0.93 | 1.08 | schematic | CI run of 0a5eded, bias | met |
| mix2:sideband | wanted sideband into 100 ohm from the extracted mix2 with its coupling and tank, driven through the source impedances of mix1 and lobuf at the IF and LO levels that the modulator delivers at ss_hot | >= -12 dBm | -16.0 | -17.5 | -14.2 | -15.1 | mix2 extracted | CI run of 0a5eded, mix2_block | missed, pending |

<!-- make datasheet: results end -->

The startup column gives the worse of the two ramps, which is the 10 ns ramp at every corner, because the 100 us ramp settled with the supply. The sideband row is met at tt, ss_cold and ff_cold and missed at ss_hot, and the drawn core's own sideband row, which drives the core at the modulator's ss_hot levels, is missed at every corner. Both stand in `signoff/pending` with four recorded attempts each in `signoff/attempts/`, and the design notes give the reasons (section Sideband attempts). The rows if_gate_level, lobuf_hd3, bbgm_hd3, mix1_if_level, bias_lo_current and bias_bb_current are the project's own, one on each block bench, and the design notes give their limits (section Block benches).

The smallest saturation margin of any mix2 device over the sampled period is 11.6 mV at tt, 25.5 mV at ss_hot, -27.5 mV at ss_cold and -134.5 mV at ff_cold (CI run, tx, extracted core). It has no row. At ss_cold an upper device leaves saturation at the IF crest and at ff_cold a cascode at the rf trough. The signals of a single sideband have a constant envelope, so the I and Q paths compress alike, and image rejection, CIM3 and the 1.2 GHz output hold their rows at both corners. The item is listed in `signoff/pending` as mix2-headroom. The worst common-mode loop is bbgm's at ff_cold with the baseband pins at their crest, 1.6 degrees above its limit.

### Baseband common-mode range

The configuration bb_common_mode runs tx, bbgm and the loop-gain bench with every block on its schematic and the baseband pins at each end of the range, at the four corners and at ff, 85 C and 1.08 V with bcs passives (the ff corner's passives). It holds the specification's limits for the function, image, carrier, CIM3 and the 1.2 GHz output, and the project's own limits for bbgm's HD3 and the common-mode loops. bbgm's HD3 is not judged at ff, 85 C and 1.08 V, where it misses at 0.80 V already (open item crossing-bbgm).

<!-- make datasheet: bb_common_mode start -->

Written by `make datasheet` from the CI run of 0a5eded, configuration bb_common_mode, whose runs simulated the schematic. A figure is the row's worst value at that corner, and n/a marks a corner at which the row is not judged.

| Corner | Process | Supply (V) | Temperature (C) | Passives | Baseband common mode (V) | function (>= 20 dB) | irr (>= 25 dBc) | carrier (<= -25 dBc) | cim3 (<= -40 dBc) | lo_feedthrough (<= -47 dBm) | cmfb_stability (>= 60 deg) | bbgm_hd3 (<= -50 dBc) | cim3_above_range (stretch, <= -40 dBc) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cm070 | tt | 1.2 | 27 | typical | 0.7 | 36.5 | 36.5 | -73.0 | -44.2 | -121.0 | 69.1 | -74.0 | n/a |
| ss_hot_cm070 | ss | 1.08 | 85 | wcs | 0.7 | 36.6 | 36.6 | -76.9 | -44.9 | -126.1 | 73.2 | -59.9 | n/a |
| ss_cold_cm070 | ss | 1.08 | -40 | wcs | 0.7 | 33.5 | 33.5 | -97.4 | -43.5 | -129.4 | 66.8 | -61.6 | n/a |
| ff_cold_cm070 | ff | 1.32 | -40 | bcs | 0.7 | 27.9 | 31.0 | -85.3 | -45.8 | -105.2 | 61.7 | -52.9 | n/a |
| ff_hot_low_cm070 | ff | 1.08 | 85 | bcs | 0.7 | 36.9 | 36.9 | -72.1 | -43.8 | -122.4 | 74.3 | n/a | n/a |
| tt_cm080 | tt | 1.2 | 27 | typical | 0.8 | 36.7 | 36.7 | -76.9 | -44.0 | -109.2 | 68.9 | -64.6 | n/a |
| ss_hot_cm080 | ss | 1.08 | 85 | wcs | 0.8 | 36.6 | 36.6 | -76.9 | -45.0 | -126.1 | 73.2 | -58.7 | n/a |
| ss_cold_cm080 | ss | 1.08 | -40 | wcs | 0.8 | 33.5 | 33.5 | -97.0 | -43.6 | -129.3 | 66.6 | -61.3 | n/a |
| ff_cold_cm080 | ff | 1.32 | -40 | bcs | 0.8 | 28.3 | 31.3 | -86.3 | -43.9 | -108.3 | 61.5 | -67.1 | n/a |
| ff_hot_low_cm080 | ff | 1.08 | 85 | bcs | 0.8 | 36.9 | 36.9 | -71.8 | -40.6 | -122.3 | 74.3 | n/a | n/a |
| ff_hot_low_cm085 | ff | 1.08 | 85 | bcs | 0.85 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | -35.9 |

Rows not met: cim3_above_range is stretch, missed at ff_hot_low_cm085.

<!-- make datasheet: bb_common_mode end -->

The top of the range is set by CIM3 at fast, hot, low supply. vcm1 follows the quads' threshold down to about 0.70 V there, so bbgm's input devices leave saturation at the input crest, and their third harmonic lands on 2 fLO - 3 fBB. At 0.85 V CIM3 is -35.9 dBc, which the stretch row cim3_above_range prints in every CI run. Below the range bbgm's tail sinks leave saturation at the input trough at ff_cold, and at 0.60 V CIM3 reaches -39.6 dBc there (`signoff sim signoff/bb_common_mode.toml tx --corner ff_cold_cm070 --at vbb=0.60`). The sideband is 0.06 to 0.19 dB higher at 0.70 V than at 0.80 V at these five corners (tx on the schematic, same run).

### Model against the transistors

The real-number model is fitted at each corner from three block runs and compared with a transistor tx run of the same corner inside the model bench, which also runs the 1 Mb/s GFSK record through the model.

<!-- make datasheet: model start -->

Written by `make datasheet` from the model bench of the CI run of 0a5eded.

| Figure | Unit | Netlist | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- | --- |
| Wanted sideband, model | dBm | model | -11.59 | -17.56 | -9.70 | -7.88 |
| Wanted sideband, transistors | dBm | extracted core | -11.57 | -17.51 | -9.73 | -7.94 |
| Image rejection, model | dBc | model | 36.49 | 36.14 | 33.41 | 34.60 |
| Image rejection, transistors | dBc | extracted core | 35.76 | 34.69 | 33.48 | 34.25 |
| Carrier at 2.4 GHz, model | dBc | model | -52.54 | -44.32 | -48.63 | -54.65 |
| Carrier at 2.4 GHz, transistors | dBc | extracted core | -53.08 | -48.59 | -54.72 | -55.63 |
| Counter-intermodulation, model | dBc | model | -45.18 | -48.73 | -46.15 | -43.41 |
| Counter-intermodulation, transistors | dBc | extracted core | -43.68 | -44.49 | -43.04 | -43.53 |
| GFSK record, 100 kHz at 550 kHz | dBc | model | -23.61 | -23.61 | -23.61 | -23.61 |
| GFSK record, two channels off | dBm | model | -80.08 | -86.05 | -78.17 | -76.36 |
| GFSK record, three or more channels off | dBm | model | -83.65 | -89.63 | -81.73 | -79.96 |

<!-- make datasheet: model end -->

### Output spectrum

![Output spectrum at tt](datasheet_spectrum.png)

The spectrum is drawn by `make datasheet` (tools/datasheet.py) from the tx run at tt of the CI run, with mix2 extracted. Each stem is one bin of the coherent baseband period, 18.75 MHz apart, and the tool checks that its data gives the figures that the run printed. The IF cubic at 2456.25 MHz is -39.6 dBc (-51.2 dBm) and is the strongest unmarked line. It rose from -50.6 dBc with revision 3, because revision 4 drives the upper devices with 1.5 times the IF, and it sets the function row at ff_cold (31.7 dB), where the IF is largest.

### Corners

![Sideband and image rejection over the corners](datasheet_corners.png)

Drawn by `make datasheet` from the tx runs of the CI run at the four corners (values.csv), with mix2 extracted. The image holds 33.5 dBc or more at every corner. The sideband follows the mobility of both stages. It meets its row at tt, ss_cold and ff_cold and misses it at 85 C with every process and supply.

### Mismatch

![Image rejection and carrier over 30 mismatch samples](datasheet_mismatch.png)

Drawn by `make datasheet` from the 30 fixed-seed mismatch samples of tx at tt in the CI run, with mix2 extracted. The dotted line is tt without mismatch. The worst image sample misses the 35 dBc stretch row by 2.1 dB, and the worst carrier sample has 10.9 dB of margin.

### GFSK record against the in-band mask

![GFSK record against the in-band mask](datasheet_gfsk.png)

Drawn by `make datasheet` from the spectrum that the model bench wrote at tt in the CI run (model). The record is 4096 bits of PN15 from rtl/gfsk_tx.sv after 8 bits of warm-up, 16 MS/s words mapped to the tx tone's drive, through the model fitted at that corner. Each point is the power in 100 kHz, and the span is the words' own +-8 MHz, so the far channels are three to seven channels off on each side. The red steps are the in-band mask, whose -20 dBm and -40 dBm parts are limits on the power in 1 MHz and not on the 100 kHz trace. The record meets every part of it at every corner with the widest margin at two channels off, and the figures move by 0.26 dB between the first half of the record and the whole (model bench). The model takes one envelope sample for each word, at 16 MS/s, so the images that a DAC would put near multiples of 16 MHz lie outside the record and are not judged here.

### Drawn core

![mix2 drawn in common centroid](mix2_layout.png)

The picture is drawn by `make layout-png` (layout/png.py) from the GDS that layout/mix2.py writes. mix2 holds both cells and their cascodes (16 devices) in 84.5 by 215.3 um. In the CI run it has no DRC violation, matches its schematic in LVS (16 devices and 16 ports), and extracts to 926 fF of wiring capacitance.

## Supply, threshold and overdrive

Equation 29 of the reference thesis ("A 1-V 2.4-GHz CMOS Transmitter with Improved Two-Step Architecture", Section 3.2) writes the drain current with velocity saturation and mobility degradation as Id = K (Vgs - Vt)^2 / (1 + theta (Vgs - Vt)). Equation 30 carries the term into a quarter-square stage, whose conversion falls from K to K - 3 K' C at the gate overdrive C, with K' = theta K. Both mixing stages here rely on the square law, so we keep C small and spend the supply on stacking and swing instead.

We measured the kit's term with the square_law bench (`make square-law`). It sweeps a bare sg13_lv_nmos of W = 10 um (5 um fingers) at each length that the multipliers use, with Vds held at 0.8 V. tools/square_law.py fits K, Vt and theta by least squares in relative error over 0.3 V of Vgs, starting where sqrt(Id) is steepest. Below that point the devices are in moderate inversion, where the current rises faster than a square law and the form does not apply.

| Length | Devices | K at W = 10 um (mA/V^2) | Vt (V) | theta (1/V) | theta at -40 and 85 C (1/V) | Window starts at Vgs - Vt | Worst fit error |
|---|---|---|---|---|---|---|---|
| 0.13 um | mix2 tails and upper quads | 12.7 | 0.461 | 0.80 | 0.81 and 0.76 | 0.31 V | 0.29% |
| 0.3 um | mix1 quads | 6.42 | 0.319 | 0.51 | 0.65 and 0.43 | 0.33 V | 0.21% |
| 0.35 um | mix2 cascodes | 5.59 | 0.305 | 0.47 | 0.62 and 0.37 | 0.34 V | 0.19% |

These come from `make square-law`, the square_law bench at tt (27 C, with its own sweeps at -40 and 85 C), on the kit's device model alone. Over the four corners theta is 0.76 to 0.92 /V at 0.13 um, 0.45 to 0.74 /V at 0.3 um and 0.39 to 0.73 /V at 0.35 um (`signoff sim signoff/modulator.toml square_law --corner` ss_hot, ss_cold and ff_cold). It rises at cold with the mobility and falls with length, as the velocity part of the term predicts.

| Length | Overdrive C | Current (1 + theta C)^-1 | Quad conversion (1 + theta C)^-3 | Vgs - Vt of the fit where 2 Id / gm = C |
|---|---|---|---|---|
| 0.13 um | 0.13 V, mix2 tails | 0.906 | 0.743 (-2.6 dB) | 3 mV |
| 0.13 um | 0.15 V, mix2 uppers | 0.893 | 0.711 (-3.0 dB) | 34 mV |
| 0.13 um | 0.4 V | 0.757 | 0.434 (-7.3 dB) | |
| 0.3 um | 0.2 V, mix1 quads | 0.907 | 0.746 (-2.5 dB) | 142 mV |
| 0.3 um | 0.4 V | 0.830 | 0.571 (-4.9 dB) | |
| 0.35 um | 0.17 V, cascodes | 0.927 | 0.795 (-2.0 dB) | 103 mV |
| 0.35 um | 0.4 V | 0.843 | 0.599 (-4.5 dB) | |

The quad conversion is the exact small-signal form of K - 3 K' C for a quad at fixed K and C. The design's overdrives are 2 Id / gm values from the kit, which sit at or above the fit's Vgs - Vt (last column), so the losses quoted at C are upper bounds. mix2's square-root cells and the cascodes are not quads, and for them the quad column only shows the size of the term.

- **Low overdrive keeps the term small.** At the design's C of 0.13 to 0.2 V the term costs at most 11% of drain current, against 17 to 24% at 0.4 V in the multiplier lengths, and a quad at 0.2 V loses 2.5 dB of conversion where it would lose 4.9 dB at 0.4 V. To first order the term only lowers a quad's gain (the 3 K' C of equation 30). Distortion enters at second order, through the quad's fourth-order term.
- **Lower still would leave the square law from below.** The kit's curve only becomes concave near 0.3 V of overdrive, and on the bench's device the mix2 tails' bias (0.13 V of 2 Id / gm) sits 3 mV above the fitted threshold, in moderate inversion. For that reason the design is sized with 2 Id / gm from the kit rather than with Vgs - Vt, and the first cut's mix2 bench found the square-root-domain prediction within 0.2 dB on that basis (design notes, section First cut). mix1 sits higher (142 mV of fitted overdrive), and its own fourth-order term sets the CIM3 floor near -42.5 dBc (design notes, section First stage (revision 2)).
- **The threshold sets the stack.** sg13_lv_nmos is the kit's 1.2 V core device. At the design's bias the bench's devices need only 0.41 to 0.50 V of Vgs at tt, before body effect. The cascode gates are tied to vdd, so their sources sit one cascode Vgs below the supply. The 0.35 um cascodes have the lowest threshold of the three lengths (0.16 V below the 0.13 um devices and 14 mV below the 0.3 um devices, the reverse short-channel effect), which keeps their sources near 0.54 V at ss_cold (CI run, tx) and leaves the upper quad and the tail about 0.25 V each.
- **The supply buys stacking and swing, not overdrive.** 1.2 V is the core device's rating, so the headroom cannot grow, and we spend it on the cascode and the drain swing. At 1.08 V the mix2 stack holds the tail, the upper quad, the cascode and about 0.3 V of drain swing, and with revision 4's IF an upper device leaves saturation by 27.5 mV at the IF crest at ss_cold (CI run, tx). mix1's quads, their shared tail and the PMOS sources of the IF loads fit at 1.08 V with about 50 mV to spare.

The square_law bench is listed in signoff/modulator.toml without a row, so `signoff run` leaves it out and it costs CI no time. Its figures are printed by `make square-law` or by `signoff sim` at any corner.
