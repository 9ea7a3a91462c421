# IF at an upper gate, attempt 2: revision 2

| Item | Value |
|---|---|
| Revision | revision 2 |
| Commit | d2332b2 |
| Run | CI run of d2332b2, tx bench |
| Netlist | mix2 drawn and extracted, other blocks schematic with estimated wire loads |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IF at one mix2 upper gate, bin 65 (mV, limit 50) | 44.4 | 30.3 | 50.2 | 54.5 |

## What changed

- mix2's upper devices became L = 0.13 um, 45 um wide, and mix1 ran at 7.8 mA with PMOS sources near 0.3 V of Veff and Cgd-cancelling couplings on each gate.
- mix1's tail follows the mobility, so the quads hold C' near 0.19 to 0.20 V at every corner.

## Why it fell short

- The short upper gates keep most of their capacitance as overlap (about 0.9 of 1.26 fF/um stays with the device off), so they cut the IF node's load far less than the factor of three planned.
- The drawn core's gate wiring adds about 30 fF to each upper gate, and its single fingers carry about a third more gate capacitance than the schematic's ng fingers.
- Both stages convert in proportion to K, and the IF falls with the mobility at ss_hot.
