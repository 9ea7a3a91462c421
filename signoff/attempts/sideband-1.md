# Sideband, attempt 1: first cut

| Item | Value |
|---|---|
| Revision | first cut |
| Commit | 6bdfe03 |
| Run | whole `signoff run signoff/modulator.toml` of a clean clone, tx bench |
| Netlist | schematic with estimated wire loads, nothing drawn |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -19.8 | -25.2 | -17.1 | -15.5 |

## What was built

mix2 was two square-root-domain cells of L = 0.3 um upper devices with their drains straight on a 7 nH tank, and mix1 four quads on one tail with PMOS IF sources. The supply current was 28.3 mA at tt.

## Why it fell short

- The upper devices' output conductance and drain-gate feedback loaded the tank to about 280 ohm differential, so less than a quarter of mix2's wanted current reached the load (load current 0.034 of mix2's DC current at tt).
- The IF node's capacitance, mostly the coupled mix2 upper gates, held the IF at an upper gate to 31 mV at tt against the 50 mV of the plan.
- The second attempt added cascodes to mix2 and moved its upper devices to L = 0.13 um.
