# Sideband, attempt 3: revision 3

| Item | Value |
|---|---|
| Revision | revision 3 |
| Commit | ffe8201 |
| Run | CI run of ffe8201, tx bench |
| Netlist | mix2 drawn and extracted, other blocks schematic with estimated wire loads |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -16.9 | -22.8 | -14.8 | -13.3 |

## What changed

- Every mix1 device and coupling became 1.75 times as wide at the same current density, and the tail carries 1.70 times its current from the same mobility-following reference.
- lobuf drives the heavier gates with 31 units, 209 ohm of degeneration and 590 ohm rsil loads at 6.6 mA.
- The IF common-mode reference moved just below halfway, for the PMOS sources' headroom at ss_hot.
- The supply current rose to 26.9 mA at tt.

## Why it fell short

- The IF at the mix1 node rose by 16 to 19% for 1.7 times the current, because the wider devices add about 108 fF and 1.3 mS to the node. The IF at an upper gate reached 53.8 mV at tt and 35.7 mV at ss_hot.
- Every lever that remains loads a node that already sets the level. More mix1 width loads the IF node, more mix2 width loads the IF node and lobuf, and a larger baseband at the mix1 gates costs CIM3 by nearly its fourth power.
- A larger LO at the mix2 tails gives +3.5 dB at 1.5 times the LO but 31.6 dBc of image, and +5.8 dB at twice the LO with 27.5 dBc (mix2_block at tt, ss_hot drive, drawn core).
- A reading of the whole chain by hand (mix1 4 Id (x/C')(y/C') into 4.7 mS of IF node, mix2 (I/2)(a/Vu)(b/Vt) into 438 ohm, P = 241 ohm i^2) reproduces the measured levels and puts the best that every lever reaches at ss_hot near -14.5 dBm (estimate). The row is out of reach at ss_hot within the 30 mA supply row.
