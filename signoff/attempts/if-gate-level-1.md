# IF at an upper gate, attempt 1: first cut

| Item | Value |
|---|---|
| Revision | first cut |
| Commit | 6bdfe03 |
| Run | whole `signoff run signoff/modulator.toml` of a clean clone, tx bench |
| Netlist | schematic with estimated wire loads, nothing drawn |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IF at one mix2 upper gate, bin 65 (mV, limit 50) | 31 | 20 | 38 | 41 |

## What was built

mix1 was four quads of L = 0.3 um devices on one tail with PMOS IF sources and rsil AC loads, and each IF node drove its mix2 upper gates through MIM couplings. The upper devices were L = 0.3 um.

## Why it fell short

- The IF node carried about 460 fF, mostly the coupled upper gates of L = 0.3 um, so at 1.22 GHz it was near 280 ohm and the load resistors set little.
- The mix1 tail followed a constant-gm reference, so the quads' overdrive and conversion fell at ss_hot.
- The second attempt moved the upper devices to L = 0.13 um and gave mix1's tail a reference that follows the mobility.
