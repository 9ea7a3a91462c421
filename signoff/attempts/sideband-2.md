# Sideband, attempt 2: revision 2

| Item | Value |
|---|---|
| Revision | revision 2 |
| Commit | d2332b2 |
| Run | CI run of d2332b2, tx bench |
| Netlist | mix2 drawn and extracted, other blocks schematic with estimated wire loads |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -18.7 | -24.1 | -16.4 | -15.7 |

Before mix2 was drawn, the same circuits gave -16.3, -21.0, -14.0 and -14.3 dBm on the schematic (`signoff sim` of tx, not reproducible from a later commit).

## What changed

- mix2 gained four common-gate cascodes with their gates on vdd, upper devices at L = 0.13 um, and tails and uppers near C' = 0.15 V.
- The tank became two 8 nH coils with their DC resistance apart from the RF loss, and a tap that loads them with about half their parallel resistance.
- mix1 ran at 7.8 mA with a tail that follows the mobility, lobuf at 6 mA with rsil loads.
- mix2 was drawn in common centroid and simulated extracted.

## Why it fell short

- The cascodes lifted the load current to 0.11 of mix2's DC current at tt, but the IF at an upper gate stayed at 44.5 mV at tt and 30.3 mV at ss_hot.
- Both stages convert in proportion to K, so ss_hot loses the mobility twice.
- The drawn core cost 2.4 dB at tt, through its gate wiring and because the extraction holds single fingers, which the kit's model gives about a third more gate capacitance than the schematic's ng fingers.
