# Drawn core sideband, attempt 4: revision 4

| Item | Value |
|---|---|
| Revision | revision 4 |
| Commit | ddf84d5 (circuits), run on 67f7497 |
| Run | CI run of 67f7497, mix2_block bench of signoff/mix2.toml |
| Netlist | mix2 extracted |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -16.0 | -17.5 | -14.2 | -15.1 |
| Image rejection (dBc) | 37.4 | 35.2 | 35.3 | 39.1 |
| Smallest saturation margin (mV) | 31.2 | 24.9 | 26.3 | 33.1 |

## What changed

- The cascodes are 112/0.35 um in eight fingers instead of 120/0.5 um in twelve, and the core was drawn again. The shorter channel puts a third less capacitance on each rf node and lowers the cascodes' Vgs, so the upper devices keep their margin. On its own, at revision 3's drive, this gave 0.6 to 1.3 dB of sideband and 1.6 to 2.2 dB of image rejection at every corner (extracted, a scratch sign-off run of the candidate).
- The tank takes 8.68 nH coils at Q 8 and 0.30 pF taps, and the tail couplings 0.28 pF.
- The bench drives the core at revision 4's ss_hot levels: 61.6 mV of IF behind mix1's own 459 ohm and 415 fF, and 0.149 V of LO behind 300 ohm and 320 fF.

## Why it fell short

- The row's drive is the modulator's IF at ss_hot at every corner, where both stages lose the mobility, so the block can only follow the modulator's sideband at ss_hot.
- The tank is matched near the cascodes' swing limit. A 0.26 pF tap gave about 0.1 dB more in tx at tt (scratch) and leaves the cascodes less than the 11.6 mV that they keep at tt with the 0.30 pF tap.
