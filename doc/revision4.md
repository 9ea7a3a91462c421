# Revision 4: more LO at the first stage, lighter tank

Revision 4 is the fourth attempt at the sideband row. It keeps the topology of every block and the frequency plan, and takes three levers in the order of their cost to image rejection: the LO at the mix1 gates, smaller cascode drains under a larger coil, and only then the LO at the mix2 tails.

## Where revision 3 stands

| Figure (tx bench, mix2 extracted, CI run of 2fbc4ab) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sideband (dBm, row -12) | -16.9 | -22.8 | -14.8 | -13.3 |
| IF at a mix2 upper gate (mV) | 53.8 | 35.7 | 59.3 | 67.9 |
| image rejection, no mismatch (dBc) | 37.0 | 35.5 | 36.2 | 39.3 |
| CIM3 (dBc, row -40) | -43.7 | -44.3 | -42.8 | -43.5 |
| supply current (mA, row 30 at tt) | 26.9 | | | |

The worst image rejection of the 30 samples at tt is 33.9 dBc (sample 3).

## Bounds

The attempt aims at -12 dBm at tt, ss_cold and ff_cold on the extracted core, and takes what ss_hot gives. It must keep:

- image rejection of at least 35 dBc at tt with no mismatch, and at least 31 dBc at the worst of the 30 samples;
- CIM3 of at most -42 dBc at every corner;
- the carrier and the output at 1.2 GHz near their present figures;
- a supply current within 30 mA at tt, and every other row.

## The levers, measured

Both sweeps are committed (`make lo-sweeps`) and their tables are in the design notes.

**The LO at the mix1 gates.** The mix1 bench holds lobuf's node at `lo_node` and so scales the LO at every mix1 gate. The quad's output is 4 Id (x/C')(y/C'), linear in the LO y, while CIM3 comes from the baseband's own fourth-order term. The LO's share of that term lands on an IF at 3 fLO - fBB, which reaches the image only through the IF node's roll-off.

| mix1 bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LO at a gate, as built / 1.5 times (mV) | 53.1 / 80.1 | 58.0 / 87.7 | 53.9 / 81.1 | 47.3 / 71.3 |
| IF at an upper gate (mV) | 52.8 / 77.2 | 41.4 / 60.0 | 62.4 / 90.5 | 60.2 / 88.7 |
| CIM3 at the IF (dBc) | -44.3 / -44.2 | -43.8 / -43.8 | -43.9 / -43.6 | -44.9 / -44.5 |
| IF image (dBc) | -71.4 / -66.4 | -70.6 / -65.3 | -68.9 / -63.1 | -72.2 / -66.8 |
| smallest quad current over its mean | 0.128 / 0.056 | 0.118 / 0.048 | 0.137 / 0.059 | 0.151 / 0.076 |
| smallest quad margin (mV) | 129 / 86 | 71 / 35 | 93 / 46 | 190 / 142 |
| smallest PMOS source margin (mV) | 116 / 83 | 68 / 40 | 92 / 55 | 171 / 132 |

1.5 times the LO gives 3.2 to 3.4 dB more IF at every corner, with CIM3 within 0.4 dB and the IF image 63 dBc or more down. The quads stay on (4.8% of their mean current at the trough, ss_hot) but go past the plan's swing rule: x + y reaches about 0.85 C' at ss_hot. The margins that fall most are the quad drains and the PMOS sources at ss_hot, since the IF swing itself grows.

**The LO at the mix2 tails.** mix2_block (extracted core, driven through mix1's IF source at the ss_hot level) with the tail-gate LO scaled:

| LO at the tails | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| as built: sideband (dBm) / image (dBc) / tail margin (mV) | -20.87 / 37.3 / 41.8 | -22.50 / 35.7 / 35.0 | -18.99 / 36.2 / 37.1 | -19.55 / 39.2 / 44.1 |
| 1.2 times | -19.30 / 34.7 / 18.1 | -20.95 / 33.0 / 9.8 | -17.46 / 33.4 / 12.1 | -17.99 / 36.6 / 22.2 |
| 1.5 times | -17.41 / 31.6 / -17.2 | -19.10 / 29.6 / -27.7 | -15.67 / 29.8 / -24.8 | -16.12 / 33.5 / -10.3 |

Each 1.2 times of tail LO buys 1.5 to 1.6 dB and costs 2.5 to 2.9 dB of image, so at tt this lever is spent at about 1.1 times.

## The change

1. **mix1's LO couplings** grow from 85 fF to about 140 fF, so that 1.5 times the LO reaches each gate while lobuf's node stays at 0.16 V. The sixteen couplings add about 80 fF to each lobuf node, and lobuf takes about 25% more current (about 1.6 mA) at the same density to hold its level. Its third harmonic follows the share of each side's current that swings, so it holds. The larger gate capacitance also moves the baseband corner at a gate from 56 to about 47 MHz, which costs about 0.15 dB of baseband.
2. **Smaller cascode drains under a larger coil.** The cascodes (120/0.5 um, 1.2 mA each) give up width, and the coils grow at Q 8 to resonate with what is left, so Rp = Q w L rises. Expected +1 to +1.5 dB. The cascode margin (190 mV at tt, 183 mV at ff_cold) pays for the higher Vgs. mix2 is drawn again from its schematic, and its DRC, LVS and extracted row run again.
3. **The LO at the tails**, by the tail coupling, only as far as the image at tt with no mismatch keeps 35 dBc in tx.
4. mix2_block's IF drive and the mix1_if_level row follow the IF that tx delivers at ss_hot after the change.

## Expected figures

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mix1 LO (+3.3 dB) | -13.6 | -19.5 | -11.5 | -10.0 |
| and the tank (+1 to +1.5 dB) | -12.6 to -12.1 | -18.5 to -18.0 | -10.5 to -10.0 | -9.0 to -8.5 |
| and 1.1 times the tail LO (+0.8 dB) | -11.8 to -11.3 | -17.7 to -17.2 | -9.7 to -9.2 | -8.2 to -7.7 |

Image rejection at tt should fall by about 1.5 dB, to about 35.5 dBc, and the worst of 30 samples to about 32.5 dBc. The supply current at tt should be about 28.8 mA. ss_hot still misses by about 5.5 dB, so the row stays out of reach there.

## After the review

The review built the first lever in scratch copies and ran tx with the extracted core (design review, cases 32 to 39). The plan was changed as follows.

- 140 fF couplings gave only 1.35 to 1.40 times the LO at a gate. The couplings are 169 fF, sized on the mix1 bench from the LO at a gate, and lobuf takes 38 units (1.45 mA more).
- Smaller cascodes lower their own sources and take the upper devices out of saturation at ss_cold. The cascodes keep their width and take L = 0.35 um in eight 14 um fingers, which cuts both their drain capacitance and their Vgs. The coils are 8.68 nH and the taps 0.30 pF, which keeps the cascodes in saturation at tt.
- The first lever alone left 35.6 dBc of image at tt, but the short cascodes returned 1.8 dB of it, so the tails take 1.15 times the LO.
- The levers above still left tt near -12.9 dBm. bbgm's gain rises from 0.80 to 0.87, as far as CIM3 keeps 3 dB inside its row at ss_cold.
- At ss_cold an upper device and at ff_cold a cascode leave saturation for part of each cycle. No fix fits the stack at 1.08 V, and the item is listed as open.

## Result

The CI run of 67f7497 (tx, mix2 extracted) gives the figures below. Image rejection with no mismatch is 35.8 dBc at tt and 33.5 dBc or more at every corner, the worst of the 30 samples at tt is 32.9 dBc, CIM3 is -43.0 dBc or better, and the supply current at tt is 28.6 mA.

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Sideband (dBm) | -11.6 | -17.5 | -9.7 | -7.9 |
| IF at an upper gate (mV) | 80.2 | 50.9 | 85.2 | 107.9 |

The row is met at tt, ss_cold and ff_cold and missed at ss_hot by 5.5 dB.

