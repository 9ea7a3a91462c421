# Two-step quadrature modulator

A filterless double-quadrature upconversion modulator for a 2.4 GHz Bluetooth transmitter on IHP SG13G2, in hand-written SPICE on sg13_lv MOS at 1.2 V. One sinusoidal quadrature LO at 1.2 GHz is used twice. The first stage multiplies the I/Q baseband by the LO into a quadrature IF at fLO + fBB, the second multiplies that IF by the LO again, and the wanted sideband lands at 2 fLO + fBB while the image cancels without an IF or RF filter. The output drives the 100 ohm differential input of a power amplifier through an LC tank.

```
 bb_ip/in ─►┌──────┐ bbi ─►┌────────────────┐ ifi ─►┌─────────┐ ─► ┌────────────────┐ rf ┌──────┐
 bb_qp/qn ─►│ bbgm │ bbq ─►│ mix1           │ ifq ─►│ mix2_in │ ─► │ mix2           │───►│ tank │─► out_p/n
            └──────┘       │ 4 quads,       │       │ coupling│    │ 2 cells, LO on │    └──────┘  100 ohm
                           │ one tail,      │   ┌──►│ and bias│    │ their tails    │
 lo_ip/in ─►┌──────┐ loi ─►│ IF loads       │   │   └─────────┘    └────────────────┘
 lo_qp/qn ─►│lobuf │ loq ─►└────────────────┘───┘
            └──────┘                 ┌──────┐ currents and replica biases to every block
                                     │ bias │
                                     └──────┘
```

## What sets it apart

Both mixing stages are square-law multipliers that are linear in the LO, so neither makes an LO harmonic of its own. The sixteen devices of mix1's four quarter-square quads share one tail. For a quadrature LO and a constant-envelope baseband the sum of the squares of their gate signals is constant, so the tail stays still and velocity saturation lowers the gain without adding LO-cubed or baseband-cubed products. mix2 is a pair of square-root-domain cells whose LO drives the grounded-source tail pair, so sqrt(I1) - sqrt(I2) is exactly proportional to the LO. The third harmonic of opposite rotation that a limited LO would put on the image can then only come from the LO buffer, which is a degenerated, unlimited pair.

## Results

All figures are from the schematic with the kit's corner models, estimated wire loads and junction areas, from the whole `signoff run signoff/modulator.toml` of this revision (benches tx, cmfb and startup). No block is drawn yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Purity, wanted over strongest line 2.3 to 2.5 GHz (dB) | >= 20 | 30.7 | 29.5 | 28.7 | 30.2 |
| Wanted sideband (dBm) | >= -12 | -19.8 | -25.2 | -17.1 | -15.5 |
| Image rejection (dBc) | >= 25 (28 at tt) | 30.7 | 29.5 | 28.7 | 30.2 |
| Carrier at 2.4 GHz (dBc) | <= -25 (-30 at tt) | -97.1 | -99.1 | -103.5 | -96.3 |
| Counter-intermodulation at 2 fLO - 3 fBB (dBc) | <= -40 | -42.9 | -43.8 | -40.2 | -42.1 |
| Output at 1.2 GHz (dBm) | <= -47 | -158 | -168 | -155 | -153 |
| Supply current (mA) | <= 30 at tt | 28.3 | 25.2 | 15.9 | 28.6 |
| Common-mode loop phase margin, worst of four (deg) | >= 60 | 66.5 | 69.7 | 65.4 | 63.3 |

Over 30 fixed-seed mismatch samples at tt the worst image rejection is 28.5 dBc (limit 25) and the worst carrier is -28.9 dBc (limit -25). The bias settles within 0.41 us of the supply's end at worst (ss_cold, 10 ns ramp; limit 5 us). The sideband misses its limit at every corner and stands in `signoff/pending` with the IF level that limits it. Design figures that no row holds, at tt: the load current at the wanted line is 0.034 of mix2's DC current, and the IF at one mix2 upper gate is 31 mV (tx). The second stage alone gives +0.2 dB against the square-law prediction from its own gm and current (mix2_block).

## Sign-off

The project is judged by `signoff`, a tool that it needs and does not contain. `signoff run signoff/modulator.toml` compares the project's copy of the locked limits with the lock, runs the benches at the corners tt, ss_hot, ss_cold and ff_cold and at 30 mismatch samples, and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists the parts not built yet.

## Building and testing

The test command is

```
make test
```

which runs the measurement code's tests and then `signoff run` on each configuration in `signoff/`. `make sim` prints the tx figures at tt, and `make startup`, `make cmfb` and `make mix2-block` run the other benches at tt. `.ci/run` installs what these use (pinned Python packages in `build/venv`, and make, patch and ngspice from Debian where they are missing) and then runs `make test`.

The project needs:
- signoff (installed on the sign-off machine),
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
- Python 3 with the packages in `requirements.txt`.

A tx run takes 41 s on one thread (`make sim`). The whole CI run, from a clean clone with an empty HOME, took 4.2 to 6.0 minutes in three runs on 8 cores (up to 40 CPU minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one subcircuit a block, `modulator.spice` wiring them, and the lumped coil model |
| `benches/` | ngspice testbenches: tx, startup, cmfb, mix2_block |
| `tools/` | sideband extraction (`spectrum.py`), loop gain (`loopgain.py`), start-up settling (`settle.py`), second-stage check (`mix2_block.py`) |
| `tests/` | tests of the measurement code, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review and design notes |
