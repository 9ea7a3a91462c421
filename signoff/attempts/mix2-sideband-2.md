# Drawn core sideband, attempt 2: revision 2, final floorplan

| Item | Value |
|---|---|
| Revision | revision 2, final floorplan of the drawn mix2 |
| Commit | d2332b2 (drawing of 26e15cf) |
| Run | CI run of d2332b2, mix2_block bench of signoff/mix2.toml |
| Netlist | mix2 extracted |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -21.9 | -23.6 | -20.1 | -20.6 |

The bench drives the block through the source impedances of mix1 and lobuf at the IF and LO levels that the modulator delivered at ss_hot in revision 2.

## What changed

- Rows of about 45 um, tracks only as long as their row, 1 um between wires, and the I cell's spines on the other side from the Q cell's bring the gate wiring to about 30 fF on each upper gate and 45 fF on each tail gate.
- The carrier improved to -44.7 dBc at tt.

## Why it fell short

- The row's drive is the IF that mix1 delivers at ss_hot, and in revision 2 that was 30.3 mV at an upper gate. The block converts that level as the modulator does, so the row follows the modulator's sideband.
- The extraction holds single fingers, which the kit's model gives about a third more gate capacitance at 1.2 GHz than the schematic's ng fingers. This loads the IF and LO at the gates further.
