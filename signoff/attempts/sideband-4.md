# Sideband, attempt 4: revision 4

| Item | Value |
|---|---|
| Revision | revision 4 |
| Commit | ddf84d5 (circuits), run on 67f7497 |
| Run | CI run of 67f7497, tx bench |
| Netlist | mix2 drawn and extracted, other blocks schematic with estimated wire loads |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -11.6 | -17.5 | -9.7 | -7.9 |
| Image rejection, no mismatch (dBc) | 35.8 | 34.7 | 33.5 | 34.3 |
| CIM3 (dBc) | -43.7 | -44.5 | -43.0 | -43.5 |
| IF at an upper gate (mV) | 80.2 | 50.9 | 85.2 | 107.9 |
| Smallest mix2 saturation margin (mV) | 11.6 | 25.5 | -27.5 | -134.5 |

The worst image rejection of the 30 mismatch samples at tt is 32.9 dBc (sample 3), and the supply current at tt is 28.6 mA.

## What changed

- mix1's sixteen LO couplings grew from 85 to 169 fF, so each gate takes 1.5 times the LO at tt. lobuf holds its level under the heavier gates with 38 units instead of 31, 164 ohm of degeneration and 1.45 mA more.
- The mix2 cascodes are 112/0.35 um in eight fingers instead of 120/0.5 um in twelve, so their drains and their Vgs are smaller. The coils are 8.68 nH at Q 8 with 0.30 pF taps. The core was drawn again.
- The tail couplings grew from 0.22 to 0.28 pF, 1.15 times the LO at the tails.
- bbgm's degeneration fell from 1.97 to 1.78 kohm, a gain of 0.87, which leaves CIM3 3 dB inside its row at ss_cold.

## Why it fell short

- The row is met at tt, ss_cold and ff_cold and missed by 5.5 dB at ss_hot.
- Both stages convert in proportion to the mobility, so ss_hot loses it twice. The IF at an upper gate is 50.9 mV there against 80.2 mV at tt.
- Every lever that is left costs a bound. More tail LO costs 2.5 dB of image rejection for each 1.5 dB of sideband, and tt keeps only 0.8 dB above its 35 dBc bound. More baseband costs CIM3 by twice its own gain, and ss_cold keeps 1 dB above its -42 dBc bound. A larger IF takes the upper devices further out of saturation at ss_cold, where they already compress at the IF crest. A 0.26 pF tap gave about 0.1 dB more at tt (scratch tx) and leaves the cascodes less than the 11.6 mV that they keep there.
- A reading of the stack at 1.08 V shows the limit. The cascode gates sit on vdd, so the cascode nodes are about 0.54 V at ss_cold, and the tails and the upper devices share that between them with the LO and IF swings on top.
