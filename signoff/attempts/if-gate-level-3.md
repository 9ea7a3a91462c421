# IF at an upper gate, attempt 3: revision 3

| Item | Value |
|---|---|
| Revision | revision 3 |
| Commit | ffe8201 |
| Run | CI run of ffe8201, tx bench |
| Netlist | mix2 drawn and extracted, other blocks schematic with estimated wire loads |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IF at one mix2 upper gate, bin 65 (mV, limit 50) | 53.8 | 35.7 | 59.3 | 67.9 |

## What changed

- Every mix1 device and coupling became 1.75 times as wide at the same density, with the tail at 1.70 times its current, and lobuf drives the heavier gates.
- The IF common-mode reference moved just below halfway, for the PMOS sources' headroom at ss_hot.

## Why it fell short

- The IF at the mix1 node rose by 16 to 19% for 1.7 times the current, because the wider devices add about 108 fF and 1.3 mS to the node. The row is met at tt, ss_cold and ff_cold and missed at ss_hot only.
- A higher IF at ss_hot needs a baseband drive that rises when hot, and the review of the plan showed that this breaks CIM3 at ss_hot (-39.2 dBc), the swing rule at the cold corners and the headroom at ss_hot.
- The LO at the mix1 gates is the one lever left. The mix1 bench with its lo_node raised from 0.16 to 0.216 V gave 2.4 dB more IF at ss_hot (41.4 to 54.7 mV on that bench's drive, scratch), which on the modulator's 35.7 mV would give about 47 mV (estimate), still short of 50 mV.
