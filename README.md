# Two-step quadrature modulator

A filterless double-quadrature upconversion modulator for a 2.4 GHz Bluetooth transmitter on IHP SG13G2, in hand-written SPICE on sg13_lv MOS at 1.2 V. One sinusoidal quadrature LO at 1.2 GHz is used twice. The first stage multiplies the I/Q baseband by the LO into a quadrature IF at fLO + fBB, the second multiplies that IF by the LO again, and the wanted sideband lands at 2 fLO + fBB while the image cancels without an IF or RF filter. The output drives the 100 ohm differential input of a power amplifier through an LC tank.

```
 bb_ip/in ─►┌──────┐ bbi ─►┌────────────────┐ ifi ─►┌─────────┐ ─► ┌────────────────┐ rf ┌──────┐
 bb_qp/qn ─►│ bbgm │ bbq ─►│ mix1           │ ifq ─►│ mix2_in │ ─► │ mix2           │───►│ tank │─► out_p/n
            └──────┘       │ 4 quads,       │       │ coupling│    │ 2 cells, LO on │    └──────┘  100 ohm
                           │ one tail,      │   ┌──►│ and bias│    │ their tails,   │
 lo_ip/in ─►┌──────┐ loi ─►│ IF loads       │   │   └─────────┘    │ cascoded drains│
 lo_qp/qn ─►│lobuf │ loq ─►└────────────────┘───┘                  └────────────────┘
            └──────┘                 ┌──────┐ currents and replica biases to every block
                                     │ bias │
                                     └──────┘
```

## What sets it apart

Both mixing stages are square-law multipliers that are linear in the LO. The sixteen devices of mix1's four quarter-square quads share one tail. For a quadrature LO and a constant-envelope baseband the sum of the squares of their gate signals is constant, so the tail stays still and velocity saturation lowers the gain without adding LO-cubed or baseband-cubed products. mix2 is a pair of square-root-domain cells whose LO drives the grounded-source tail pair, so sqrt(I1) - sqrt(I2) is exactly proportional to the LO. A common-gate cascode with its gate on vdd sits between each upper pair and the tank. Velocity saturation and the output conductance of the short tail devices still leave each stage a small cubic term in the LO, which sets most of the image with a clean LO, so the image rejection falls as the LO rises above its nominal level.

## Results

The results table below is written by `make datasheet` from one finished `.ci/run` of a clean clone (the whole `signoff run` of every configuration), which it names. mix2, the second-stage core, is drawn and simulated extracted in every bench, and the other blocks are schematics with estimated wire loads.

<!-- make datasheet: results start -->

Written by `make datasheet` from the CI run of 0a5eded. A corner column gives the row's worst value there, with the sample for a mismatch row, and n/a marks a corner at which the row is not judged.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt | >= 20 dB | 35.8 | n/a | n/a | n/a | extracted core | met |
| function | >= 20 dB | 35.8 | 34.7 | 33.5 | 31.7 | extracted core | met |
| sideband | >= -12 dBm | -11.6 | -17.5 | -9.73 | -7.94 | extracted core | missed, pending |
| irr_typ | >= 28 dBc | 35.8 | n/a | n/a | n/a | extracted core | met |
| irr | >= 25 dBc | 35.8 | 34.7 | 33.5 | 34.3 | extracted core | met |
| irr_mismatch | >= 25 dBc | 32.9 (sample 3) | n/a | n/a | n/a | extracted core | met |
| carrier_typ | <= -30 dBc | -53.1 | n/a | n/a | n/a | extracted core | met |
| carrier | <= -25 dBc | -53.1 | -48.6 | -54.7 | -55.6 | extracted core | met |
| carrier_mismatch | <= -25 dBc | -35.9 (sample 8) | n/a | n/a | n/a | extracted core | met |
| cim3 | <= -40 dBc | -43.7 | -44.5 | -43.0 | -43.5 | extracted core | met |
| lo_feedthrough | <= -47 dBm | -83.8 | -82.8 | -81.7 | -84.2 | extracted core | met |
| supply_current | <= 30 mA | 28.6 | n/a | n/a | n/a | extracted core | met |
| model_agreement | <= 1 dB | 0.01 | 0.05 | 0.03 | 0.07 | model | met |
| irr_mismatch_stretch | >= 35 dBc | 32.9 (sample 3) | n/a | n/a | n/a | extracted core | stretch, missed |
| cim3_stretch | <= -50 dBc | -43.7 | -44.5 | -43.0 | -43.5 | extracted core | stretch, missed |
| startup | <= 5 us | 0.13 | 0.19 | 0.40 | 0.08 | extracted core | met |
| cmfb_stability | >= 60 deg | 68.9 | 73.2 | 66.6 | 61.5 | extracted core | met |
| gfsk_550k | <= -20 dBc | -23.6 | -23.6 | -23.6 | -23.6 | model | stretch, met |
| gfsk_2ch | <= -20 dBm | -80.1 | -86.1 | -78.2 | -76.4 | model | stretch, met |
| gfsk_3ch | <= -40 dBm | -83.7 | -89.6 | -81.7 | -80.0 | model | stretch, met |
| logic_bench | <= 0 | 0 | n/a | n/a | n/a | RTL | met |
| logic_reset | <= 0 | 0 | n/a | n/a | n/a | RTL | met |
| flow_setup | >= 0 ns | 47.6 | n/a | n/a | n/a | routed generator | met |
| flow_hold | >= 0 ns | 0.08 | n/a | n/a | n/a | routed generator | met |
| flow_violations | <= 0 | 0 | n/a | n/a | n/a | routed generator | met |
| if_gate_level | >= 50 mV | 80.2 | 50.9 | 85.2 | 107.8 | extracted core | met |
| lobuf_hd3 | <= -46 dBc | -55.6 | -55.8 | -53.3 | -55.2 | extracted core | met |
| bbgm_hd3 | <= -50 dBc | -64.6 | -58.7 | -61.3 | -67.1 | schematic | met |
| mix1_if_level | >= 60 mV | 92.8 | 68.8 | 103.7 | 113.7 | extracted core | met |
| bias_lo_current | >= 0.8 and <= 1.2 | 1.01 | 0.93 | 0.93 | 1.08 | schematic | met |
| bias_bb_current | >= 0.8 and <= 1.2 | 1.01 | 0.93 | 0.93 | 1.08 | schematic | met |
| mix2:sideband | >= -12 dBm | -16.0 | -17.5 | -14.2 | -15.1 | mix2 extracted | missed, pending |

<!-- make datasheet: results end -->

Over 30 fixed-seed mismatch samples at tt the worst image rejection is 32.9 dBc (sample 3, limit 25, stretch 35) and the worst carrier is -35.9 dBc (sample 8, limit -25) (CI run of 0a5eded). `make mismatch300` was last run on revision 3, whose worst of 300 samples was 33.6 dBc (sample 161) and -29.6 dBc (sample 156), and has not been run on revision 4. The drawn core passes the kit's DRC and LVS (mix2, 84.5 by 215.3 um). The sideband meets its limit at tt, ss_cold and ff_cold and misses it at 85 C with every process and at both supply ends, ss_hot being the corner that CI runs there. Four attempts are recorded. The row stands in `signoff/pending` with its figures, and the design notes give the attempts and the reasons. The five block rows (lobuf_hd3 to bias_bb_current) and the IF row at the upper gates are the project's own. The smallest saturation margin of any mix2 device over the sampled period is 11.6 mV at tt, 25.5 mV at ss_hot, -27.5 mV at ss_cold and -134.5 mV at ff_cold (CI run of 0a5eded, tx, extracted core). It has no row. At ss_cold an upper device leaves saturation at the IF crest, and at ff_cold a cascode at the rf trough, while image rejection, CIM3 and the 1.2 GHz output hold their rows there. This is listed in `signoff/pending` as mix2-headroom. The four planted faults are caught in the CI run of 0a5eded: the disabled start-up device fails startup (120 us at ss_cold), a Via2 that slipped out of its loop in layout/mix2.py fails LVS, a phase accumulator left out of the generator's reset fails logic_reset (14980 unknown output bits), and mix1's Q IF pair crossed where it enters mix2_in fails model_agreement by 35.2 to 37.1 dB at every corner.

The baseband pins' common mode may sit from 0.70 to 0.80 V. The configuration `bb_common_mode.toml` runs both ends at the four corners and at ff, 85 C and 1.08 V with bcs passives, with every block on its schematic, and above 0.80 V CIM3 fails at fast, hot, low supply (datasheet, section Baseband common-mode range).

The sideband row has four recorded attempts (dBm, limit -12 at every corner). Each has its record in `signoff/attempts/`, so the row may stand unmet at a release with its best figure:

| Attempt | Netlist | tt | ss_hot | ss_cold | ff_cold | Run | Record |
|---|---|---|---|---|---|---|---|
| 1, first cut | schematic | -19.8 | -25.2 | -17.1 | -15.5 | whole signoff run of the first cut (6bdfe03) | `sideband-1.md` |
| 2, revision 2 | mix2 extracted | -18.7 | -24.1 | -16.4 | -15.7 | CI run of d2332b2, tx | `sideband-2.md` |
| 3, revision 3 | mix2 extracted | -16.9 | -22.8 | -14.8 | -13.3 | CI run of ffe8201, tx | `sideband-3.md` |
| 4, revision 4 | mix2 extracted | -11.6 | -17.5 | -9.7 | -7.9 | CI run of 67f7497, tx | `sideband-4.md` |

The drawn core's own sideband row has four records (`mix2-sideband-1.md` to `-4.md`). The IF row at the upper gates kept three records (`if-gate-level-1.md` to `-3.md`) while it missed at ss_hot, and revision 4 meets it at every corner.

Revision 4 takes 1.5 times the LO at the mix1 gates, short cascodes under larger coils, 1.15 times the LO at the mix2 tails and a 9% higher bbgm gain, for 5.1 to 5.4 dB at every corner and 1.7 mA. Both stages convert in proportion to the mobility, so ss_hot loses it twice and still misses by 5.5 dB. Every lever that is left costs image rejection at tt, CIM3 at ss_cold or the headroom of the mix2 stack, so we hold the row out of reach at ss_hot (design review, cases 32 to 39, and the design notes, section Sideband attempts).

The real-number model (see the model note in `doc/`) is fitted at each corner from three block runs and compared with a transistor tx run of the same corner inside the `model` bench. `make datasheet` tabulates the model bench's figures at each corner from the same run.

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


![mix2 drawn in common centroid](doc/mix2_layout.png)

The picture is drawn by `make layout-png` (layout/png.py) from the GDS that layout/mix2.py writes. The tails sit in the four lower rows, the upper quads in the two middle rows and the cascodes in the two upper rows, each class turned by 180 degrees about its own middle. The I cell's nets run on the left side and the Q cell's on the right.

## GFSK generator

rtl/gfsk_tx.sv turns a 1 Mb/s bit stream into the 16 MS/s I/Q words that drive the modulator's baseband through a DAC, which is not part of this IP. Each bit is an NRZ frequency pulse through a Gaussian filter with BT 0.5 at a modulation index of 0.32, and a mark turns I + jQ counter-clockwise. A phase accumulator holds the bits that have left the three-bit filter window, a pulse table adds the phase of the three still in it, and an octant table gives the cosine and sine. The generator's own note in `doc/` gives the reset state and the verification.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 16 MHz clock, one I/Q word a cycle |
| rst | in | 1 | synchronous reset, active high |
| data | in | 1 | next bit, sampled on the rising edge that ends a cycle with data_take high |
| data_take | out | 1 | high for one cycle in sixteen |
| i_word | out | WIDTH (10), signed | AMPLITUDE cos(phase) |
| q_word | out | WIDTH (10), signed | AMPLITUDE sin(phase) |

| Timing, counted in rising edges from the last edge that sees rst high (edge 0) | Edge or cycle |
|---|---|
| data_take high | in the cycles after edges 15, 31, 47 and so on |
| bit k taken | edge 16 k + 16 |
| bit k's rectangular pulse, before the filter | from 16 k + 32 to 16 k + 48 sample times |
| word after edge n | phase at sample time n - 1 |
| after reset | (AMPLITUDE, 0) until the first bit's pulse begins |

AMPLITUDE is 480 LSB by default and must stay at or below 2^(WIDTH-1) - 1. The model bench maps it to the tx tone's 0.1 V peak on each baseband pin. flow/run.sh (`make flow`) takes the generator through the stock OpenROAD flow on ihp-sg13g2 at 16 MHz, timed at the slow and fast Liberty corners with a 5% derate.

## Sign-off

The project is judged by `signoff`, a tool that it needs and does not contain. `signoff run signoff/modulator.toml` compares the project's copy of the locked limits with the lock, runs the benches at the corners tt, ss_hot, ss_cold and ff_cold and at 30 mismatch samples, and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists the parts not built yet.

## Building and testing

The test command is

```
make test
```

which runs the measurement code's tests, draws mix2 (`make layout`), and then runs `signoff run` on each configuration in `signoff/`: `modulator.toml` (kind models, every row of the specification and one row for each block bench), `mix2.toml` (kind analog, the drawn core's DRC, LVS, extraction and its own row), and `bb_common_mode.toml` (kind models, every block on its schematic, the rows that the baseband common mode moves at both ends of its range). `.ci/run` installs what these use (pinned Python packages in `build/venv`, and make, patch, ngspice, KLayout and Icarus Verilog from Debian where they are missing) and then runs `make test`.

| Target | What it runs |
|---|---|
| `make sim` | tx at tt, figures and rows printed; like every target that runs a transistor bench, it draws mix2 first |
| `make startup`, `make cmfb` | the start-up and loop-gain benches at tt |
| `make model` | the model bench at tt: block runs, fit, a transistor tx run and the GFSK record |
| `make logic`, `make flow` | the GFSK generator's Icarus benches, and its OpenROAD flow with the slack and violation counts |
| `make bias`, `make lobuf`, `make bbgm`, `make mix1`, `make mix2-block` | each block's own bench at tt; CI runs the first four at every corner through one row each, and mix2_block through the drawn core's configuration |
| `make layout`, `make layout-png` | the drawn core into `build/gds/mix2.gds`, and its picture into `doc/` |
| `make square-law` | the kit's square law and velocity-saturation term at the design's lengths, at tt |
| `make datasheet` | the datasheet's plots into `doc/` and the results tables of this README and the datasheet, from a finished `signoff run` (`RUN_TREE`, `LABEL`, and `LEAVE_OUT=gfsk` until the model bench exists) |
| `make crossings` | every block bench once at four crossings outside the corners, into the crossings document (outside CI) |
| `make mismatch300` | tx at 300 fixed-seed mismatch samples, worst image and carrier into the design notes (outside CI) |
| `make lo-sweeps` | the LO at the mix1 gates (mix1 bench) and at the mix2 tails (mix2_block) at three levels and four corners, into the design notes (outside CI) |

`signoff sim` exits non-zero when a row misses at the corner it ran. Every tx row is met at tt, so `make sim` ends without error on a fresh clone (rc 0, on 4876dfb). At ss_hot the sideband row misses, so `signoff sim signoff/modulator.toml tx --corner ss_hot` exits non-zero after printing every figure and row.

The project needs:
- signoff (installed on the sign-off machine),
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
- KLayout with the kit's PCells,
- Icarus Verilog for the model and the generator's benches (tested with version 13, `iverilog -g2012`),
- OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD and Yosys on PATH, for the generator's flow,
- Python 3 with the packages in `requirements.txt`.

A tx run at tt takes 2.1 minutes on one thread with nothing else running (`signoff sim signoff/modulator.toml tx --corner tt` in a clean clone of 0a5eded). The whole `.ci/run` of 0a5eded, from a clean clone with an empty HOME and nothing else running, took 37.1 minutes on 8 cores (2226 s). The modulator configuration spent 30.3 minutes on its benches and 5.2 minutes on its three planted faults, while the drawn core's configuration and the common-mode configuration (8.9 minutes on its benches, about 9% of the run's CPU time) ran beside it. With every core busy a tx run took about 8 minutes there. The CI run of 67f7497, which had no common-mode configuration, took 15.6 minutes (935 s) on the machine of that run, and we have not run it on this one. signoff starts the benches in the order of the rows of the locked limits, so the 34 tx runs come first and the flow last, and the planted model fault reruns the model bench at every corner, two at a time. The model bench runs its block fits and both model runs beside its own tx run. The step changes of tx, mix2_block and the start-up bench are in the design notes (section Bench run time).

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a block, `modulator.spice` wiring them, and the lumped coil model |
| `layout/` | the klayout.db script that draws mix2 in common centroid, and the script that draws its picture |
| `model/` | the real-number complex-envelope model of the modulator and its tone and GFSK testbenches |
| `rtl/` | the GFSK generator |
| `flow/` | the generator's OpenROAD flow script, configuration and constraints |
| `benches/` | ngspice testbenches: tx, startup, cmfb, the block benches, the model's lobuf and mixing-stage runs, the threshold probes they share, the crossings configuration, the square-law sweep of the kit's device, and the generator's Icarus testbenches |
| `tools/` | spectral measurement primitives (`spectrum.py`), the tx figures (`tx.py`), saturation margin (`saturation.py`), loop gain (`loopgain.py`), start-up settling (`settle.py`), the model bench and its fits (`model.py`, `model_fit.py`), the GFSK mask figures (`mask.py`), the block benches' figures, the crossings and mismatch reports, the square-law fit (`square_law.py`), the datasheet's plots and results tables (`datasheet.py`), and the generator's reference (`gfsk_reference.py`) and flow report (`flow_report.py`) |
| `tests/` | tests of the measurement code, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits, the open items and the records of the attempts at the rows held out of reach |
| `doc/` | datasheet and its plots, design review, design notes, the revision 3 and revision 4 plans, the model note, the generator's note, crossings and the layout picture |
