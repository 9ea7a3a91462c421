# Revision 3: a wider first stage

Revision 3 widens the first stage and lets the LO buffer drive it, so the drawn second stage, the tank, the topology of every block and the frequency plan stay as they are. It is the third attempt at the sideband row.

## Where revision 2 stands

Revision 2 (mix2 drawn and extracted, every other block on its schematic) meets every transistor row except the sideband, and our own row for the IF at an upper gate of mix2 (50 mV).

| Figure (tx bench, CI run) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sideband (dBm, row -12) | -18.7 | -24.1 | -16.4 | -15.7 |
| IF at the mix1 output node (mV, one side) | 54.6 | | | |
| IF at a mix2 upper gate (mV, row 50) | 44.5 | 30.3 | 50.2 | 54.5 |
| image rejection (dBc, row 25, 28 at tt) | 37.4 | 35.5 | 36.9 | 40.1 |
| CIM3 (dBc, row -40) | -42.9 | -43.2 | -41.5 | -42.8 |
| supply current (mA, row 30 at tt) | 20.8 | 16.5 | 23.4 | 27.7 |

The split at tt is mix2 4.7 mA, mix1 7.8 mA, lobuf 6 mA, bbgm with its loop 1.5 mA and the bias about 0.8 mA, which leaves 9 mA of the supply row unused.

mix1 is four quarter-square quads of 32/0.3 um devices on one tail. The tail follows the mobility (a threshold voltage across rsil), so the quads sit at C' = 0.19 to 0.20 V at every corner and mix1 draws 7.8 mA at tt, 0.68 of that at ss_hot and 1.53 times it at ss_cold. At the four crossings mix1 draws 3.5 to 15.3 mA. Each gate takes the LO from lobuf through a 48 fF MIM (0.3 of the LO passes) and the baseband from bbgm through 10 kOhm. The drives at a gate are 0.06 V of LO and 0.08 V of baseband (peak), so x + y is 0.7 C' at tt. The IF loads are 120/0.2 um PMOS sources at 2 mA each under two common-mode loops, with 20 kOhm of rppd sensing. Each IF node holds about 370 fF, of which mix2's couplings and upper gates are 130 fF, so it presents about 330 Ohm at 1.22 GHz and the IF follows the IF current, not the load resistors.

mix2 alone (mix2_block, schematic, driven from a low source impedance at tt) follows its IF drive linearly: 38 mV at the upper gate gives -18.9 dBm and 64 mV gives -14.3 dBm. At the same drive ss_hot loses 1 dB against tt. The sideband's spread over the corners therefore comes mostly from the IF level.

## Why the IF falls when hot

A quad's differential output current is 8 K x y. Under the swing rule both drives scale with C', so at the rule the IF current is 8 K C'^2 (x/C')(y/C'), which is proportional to the quad's current. Revision 2 holds C' and lets the current follow K, so its IF current follows K. At ss_cold the current rises to 1.53 times tt and the IF with it.

## The change

mix1 keeps its topology, its mobility-following tail and its drives, so C' stays at 0.19 to 0.20 V and x + y at about 0.7 C' at every corner. Every mix1 device and coupling widens by 1.75 at the same current density:

| Part | Revision 2 | Revision 3 |
|---|---|---|
| quad devices | 32/0.3 um, ng 4 | 56/0.3 um, ng 7 |
| LO couplings | 48 fF | 84 fF |
| Cgd-cancelling couplings | 16 fF | 28 fF |
| tail sink | 7.8 mA at tt | 13 mA at tt |
| PMOS IF sources | 120/0.2 um | 200/0.2 um |

The IF current rises by 1.75. The IF node's capacitance rises by about 108 fF and its device conductance from 2.0 to 3.3 mS, so the IF at the node rises by about 1.6 dB (65.5 against 54.8 mV in a scratch mix1 bench at tt). lobuf drives the heavier gates at its revision-2 level (0.16 V per side) with about 1.5 mA more. The supply current at tt is then about 27.5 mA.

The first form of this change gave mix1 a tail at constant current and a baseband drive that rises by rsil's temperature coefficient. Its review showed that mix1's CIM3 grows with nearly the fourth power of the baseband, so the hot drive broke the CIM3 row at ss_hot, and that the swing rule at the cold corners, the headroom at ss_hot and the current line's spread over the corners all failed. Those parts were dropped. The findings are in the design review.

## Expected figures

| Corner | Sideband (dBm) | IF at an upper gate (mV) |
|---|---|---|
| tt | -17.2 | 53 |
| ss_hot | -22.6 | 35 |
| ss_cold | -14.9 | 58 |
| ff_cold | -14.2 | 63 |

The sideband row still misses at every corner, by 2 to 11 dB, and the IF row at ss_hot. The remaining gap is set by the capacitance and conductance of the IF node and of the mix2 gates. Further width in either stage loads the same nodes, so it returns less than its share in output, and the baseband drive is held by CIM3.

## Result

The CI run of ffe8201 (tx, mix2 extracted) gives the figures below. The supply current at tt is 26.9 mA, CIM3 is -42.8 dBc at ss_cold and -43.5 dBc or better elsewhere, and the image rejection with no mismatch is 35.5 dBc or more at every corner.

| Corner | Sideband (dBm) | IF at an upper gate (mV) |
|---|---|---|
| tt | -16.9 | 53.8 |
| ss_hot | -22.8 | 35.7 |
| ss_cold | -14.8 | 59.3 |
| ff_cold | -13.3 | 67.9 |

