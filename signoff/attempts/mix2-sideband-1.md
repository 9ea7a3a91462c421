# Drawn core sideband, attempt 1: revision 2, first floorplan

| Item | Value |
|---|---|
| Revision | revision 2, first floorplan of the drawn mix2 |
| Commit | none: the first floorplan was redrawn before the drawing was committed in 26e15cf |
| Run | `signoff sim` of mix2_block at tt on the extracted core, at the IF and LO levels of that time |
| Netlist | mix2 extracted |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Wanted sideband (dBm, limit -12) | -26.2 | not run | not run | not run |

The same bench gave -19.7 dBm at tt on the schematic. The other corners were not run on this floorplan, because the loss at tt already showed the fault.

## What was built

mix2's tails, upper quads and cascodes in common-centroid rows with dummies, with full-width tracks between vss shields at 0.3 um and the LO spines beside the IF spines.

## Why it fell short

- The tracks put 73 fF on each upper gate and 95 fF on each tail gate, so the IF and LO at the gates fell.
- The LO spines beside the IF spines coupled the LO onto the upper gates, and the carrier was -34.8 dBc at tt.
- The second floorplan keeps each row near 45 um, each track as long as its row, 1 um between wires, and the I cell's spines on the other side from the Q cell's.
