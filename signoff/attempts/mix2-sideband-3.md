# Drawn core sideband, attempt 3: revision 3

| Item | Value |
|---|---|
| Revision | revision 3 |
| Commit | ffe8201 |
| Run | CI run of ffe8201, mix2_block bench of signoff/mix2.toml |
| Netlist | mix2 extracted |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -21.1 | -22.7 | -19.2 | -19.8 |

## What changed

- The drawn core is unchanged. The bench drives it at revision 3's ss_hot levels, 43 mV of IF behind about 300 ohm and 350 fF, and 0.16 V of LO.
- The larger IF that the wider mix1 delivers raised the row by 0.8 to 0.9 dB at every corner.

## Why it fell short

- The row's drive is the modulator's IF at ss_hot, where both stages lose the mobility, so the block can only follow the modulator's sideband.
- More upper width raises the block's output as the square root of the width but loads the IF node that sets the drive, and the two balance near the 45 um chosen.
- A larger LO at the tails gives +3.5 dB at 1.5 times the LO with 31.6 dBc of image and tails 17 mV out of saturation at the LO crest, and +5.8 dB at twice the LO with 27.5 dBc and 74 mV (mix2_block at tt, ss_hot drive). It trades the main figure for output and cannot close 9 dB.
