Design review
=============

The plan was read against the requirements by reviewers who had no part in it, and each fault below was shown by a
worked case. A second reading of the plan added case 8. Cases 9 and 10 came from the first-cut simulations and are
kept here because they change the plan's budget. Cases 11 to 15 come from the review of revision 2, and cases 16 to
18 from building and drawing it. Cases 19 to 24 come from the review of the first form of "Revision 3: a wider first
stage", which gave mix1 a constant-current tail and a baseband drive that rises when hot. Cases 25 to 31 come from a
fresh reading of the landed revision 3, from a clean clone, its netlists and its tx waveforms. Cases 32 to 39 come
from the review of "Revision 4: more LO at the first stage, lighter tank", which built the plan's first lever in
scratch copies and ran tx with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - The output budget took a fifth of a quad's DC current into the load. A square-law stage at the 75% swing rule
       delivers about 0.06, so the sideband came out near -17.5 dBm at tt.
     - blocks sideband
     - Budget with 0.06, coils matched by a capacitive tap, mix2 near 14 mA. The first cut measures the load-current
       ratio: 0.034 at tt.
     - tx prints ``load_ratio``; rows ``sideband`` and ``supply_current``
   * - 2
     - Resistive IF loads swing at most 0.14 of their DC drop, and a passive summing node at the mix2 gates lost half of
       that, so about 9 mV of IF reached mix2.
     - blocks sideband
     - mix2 is two square-root-domain cells with separate coupling capacitors for IF and LO. mix1's IF loads are PMOS
       sources under a common-mode loop, and the resistors set only the AC load.
     - tx prints ``if_gate_mv``; row ``if_gate_level``; row ``cmfb_stability`` covers the new loops
   * - 3
     - Velocity saturation was left out of the budget, about -10 dB over two stages at 0.2 V overdrive.
     - blocks sideband
     - Sizes use Veff = 2 Id / gm from the kit. The mix2 bench reads +0.2 dB between the measured output and the
       square-law prediction from the devices' own gm and current at tt.
     - mix2_block prints ``square_law_db``; row ``sideband`` at ss_hot
   * - 4
     - The carrier budget used 2.1 sigma, but the worst of 30 samples of an I and Q offset sits near 2.75 sigma.
     - costs carrier_mismatch
     - mix1 at L = 0.3 um, baseband at the mix1 gates raised to 0.08 V. bbgm's offset sigma is 0.84 mV, above the
       0.3 mV budget, and the row still passes at 30 samples.
     - row ``carrier_mismatch``; ``make mismatch300`` outside CI (worst of 300 on revision 3: -29.6 dBc, sample 156)
   * - 5
     - At ss_cold a 0.70 V baseband trough left bbgm's tail sinks under 0.1 V, and the clipped transconductance put a
       third harmonic on 2 fLO - 3 fBB.
     - costs cim3 at ss_cold
     - Baseband common mode 0.80 V, input devices of 1 um, tails of 200 um over 200 ohm with the common-mode loop on
       the tails.
     - row ``cim3`` at ss_cold; cmfb prints ``bbgm_vds_min_mv`` and ``bbgm_margin_min_mv``
   * - 6
     - A constant-gm bias lowers the quad overdrive when cold, so devices cut off every LO cycle at ff_cold.
     - costs irr and cim3 margin
     - The replica biases track the quads' density and body bias, and the swing rule x + y < 0.75 C' sets the levels.
     - rows ``irr`` and ``cim3`` at ss_cold and ff_cold
   * - 7
     - The start-up figure settled to its final current, so a bias stuck at zero passed.
     - start-up not shown
     - settle_us counts from the supply's final value, and a final current outside half to twice the design current
       gives the run length.
     - row ``startup`` on both ramps; planted fault ``no_startup.patch`` fails it at ss_cold
   * - 8
     - The IF node's own capacitance, mostly the coupled mix2 upper gates, keeps the IF below the budgeted 0.5 C' at
       the mix2 gates, and the sideband misses -12 dBm with little current to spare.
     - blocks sideband
     - Confirmed in the first cut: 31 mV at one upper gate against about 50 mV (tx, tt). Revision 2 narrows the upper
       devices and carries the IF DC in PMOS sources, and the row is still open (case 16).
     - row ``if_gate_level`` (pending); row ``sideband`` (pending)
   * - 9
     - For a differential drain swing the common source of each mix2 upper pair stays still, so the tank sees every
       upper device's gds and its Cgd feedback. The drains present about 280 ohm differential, and the tank's loaded Q
       is near 1.
     - blocks sideband
     - First cut: upper devices at L = 0.3 um. Revision 2 puts a common-gate cascode with its gate on vdd between each
       upper pair and the tank (case 12), which hides the upper devices from the coils.
     - ``tx`` prints ``load_ratio`` (0.034 in the first cut, 0.11 in revision 2 at tt); row ``sideband`` (pending)
   * - 10
     - The LO raises the mean current of the square-law mix2 tails by its square, so with replicas sized for the DC
       current the supply reached 29.94 mA at tt.
     - costs supply_current margin
     - The vg2l replica was widened for 3.4 mA per tail with the LO on: 28.3 mA in all.
     - row ``supply_current``
   * - 11
     - At ss_hot a mix2 tail at 1.0 C' of LO peaks at 1.5 C', the tail drain falls and the tail leaves saturation at
       each LO crest, which puts an LO third harmonic on the image. A coil model whose series resistor sets Q 8 also
       drops the drains by 0.1 V at DC.
     - blocks irr or sideband at ss_hot
     - Tails at 0.13 V and uppers at 0.16 V of 2 Id / gm, replicas from a threshold-referenced line. The coil model
       carries 3.5 ohm of DC resistance and its RF loss in a separate parallel resistor.
     - ``tx`` and ``mix2_block`` print ``sat_margin_mv`` at every corner; rows ``irr`` and ``sideband`` at ss_hot
   * - 12
     - At ss_cold a replica for the cascode gates would have to sit above vdd.
     - blocks irr at ss_cold
     - Cascode gates on vdd, L = 0.5 um with 10 um fingers at low density, so their sources sit near 0.55 V at ss_cold.
     - ``sat_margin_mv`` at ss_cold; ``mix2_block`` at the slow_cold crossing (make crossings)
   * - 13
     - The IF node of revision 2 grows to about 450 fF, so the IF at the upper gates falls to about 41 mV at ss_hot.
     - blocks if_gate_level
     - PMOS sources near 0.3 V Veff, 45 um upper devices whose couplings present at most 130 fF, and 16 fF capacitors
       that cancel the quads' Cgd. The node holds 368 fF at tt, but mix1's IF current follows K, and the row stays open
       (case 16).
     - row ``if_gate_level`` (pending); ``tx`` prints ``if_node_mv``; the ``mix1`` bench
   * - 14
     - lobuf at 5 mA with the added load swings most of each side's current, and its third harmonic lands on the image.
     - costs irr margin
     - lobuf keeps about 6 mA, with rsil AC loads over PMOS sources under one common-mode loop. With revision 3's
       heavier mix1 gates it draws 6.6 mA at tt, and HD3 is -54.1 to -61.7 dBc at the corners and -53.3 dBc at the
       worst crossing.
     - the ``lobuf`` bench prints ``hd3_dbc`` at every corner and crossing; rows ``irr``, ``irr_mismatch`` and
       ``supply_current``
   * - 15
     - With a constant-gm mix1 tail the quad overdrive falls at ss_cold while the drives stay, so a quad device cuts
       off when both drives peak, and lobuf and bbgm lose linearity with their current.
     - costs cim3 margin at ss_cold
     - The mix1 tail takes a current that follows the mobility, so C' holds at 0.19 to 0.20 V. lobuf and bbgm take three
       quarters of their current from a threshold reference, within 0.93 to 1.08 of tt at the corners.
     - the ``mix1`` bench prints ``min_current_ratio``; the ``bias`` bench prints each output's ratio; row ``cim3`` at
       ss_cold
   * - 16
     - Both stages convert in proportion to K, the IF node is set by its capacitance, and mix2's couplings may present
       only 130 fF. mix2 then carries 4.7 mA against the 11 mA planned, and the sideband of revision 2 falls 4 to 8 dB
       short, most at ss_hot.
     - blocks sideband
     - None within revision 2. The row stays open with its attempts, and a third attempt needs a change to the plan that
       goes through review first.
     - row ``sideband`` of both configurations (pending)
   * - 17
     - The first draw of mix2 routed every net across the whole array with shields at 0.3 um. Each upper gate carried
       73 fF of wiring against its own 57 fF, and LO spines beside IF spines put the LO on the upper gates, so the
       carrier of the extracted block rose to -35 dBc.
     - costs sideband and carrier
     - Rows no longer than about 45 um, tracks only as long as their row, 1 um between wires, and the I cell's spines on
       one side and the Q cell's on the other. An upper gate now carries about 30 fF.
     - ``signoff/mix2.toml`` simulates ``mix2_block`` extracted; row ``carrier_typ`` on the extracted core
   * - 18
     - At ff, 85 C and 1.08 V, vcm1 follows the quads' threshold down to 0.70 V, and bbgm's input devices leave
       saturation at the input crest (HD3 -35.5 dBc, -31.1 dBc with wcs passives).
     - costs cim3 there
     - Not mended. Listed in the open items. On revision 3 HD3 is -36.3 and -31.8 dBc there.
     - the ``bbgm`` bench at the fast_hot_low and fast_wcs crossings (make crossings)
   * - 19
     - At ss_hot a baseband of 0.106 V at a mix1 gate (C' 0.229 V) gives about -39.2 dBc of CIM3, because mix1's own
       term grows with nearly the fourth power of the baseband. At tt 0.09 V leaves 0.9 dB of the 3 dB aim.
     - blocks cim3 at ss_hot
     - The drive that rises when hot was dropped. The baseband stays at 0.08 V at a gate at every corner.
     - row ``cim3`` at every corner; the ``mix1`` bench prints ``cim3_dbc``
   * - 20
     - An rsil-over-rppd gain falls only 20% at -40 C, so with a constant-current tail x + y reaches 0.76 C' at ss_cold
       and 0.78 C' at ff_cold.
     - blocks the swing rule at the cold corners
     - The tail keeps following the mobility, so C' holds at 0.19 to 0.20 V at every corner.
     - the ``mix1`` bench prints ``overdrive_v`` and ``min_current_ratio`` at every corner
   * - 21
     - The wider mix1 adds about 108 fF and 1.3 mS to each IF node, not 60 fF, so the IF gains 2.2 to 3.1 dB less than
       its current.
     - costs sideband and if_gate_level
     - The expected figures were recomputed from a scratch mix1 bench at tt (+1.6 dB at the IF node). As built, the IF
       at an upper gate rose 16 to 19% at the four corners (mix1 bench).
     - ``tx`` prints ``if_node_mv`` and ``if_gate_mv`` at every corner; the ``mix1`` bench
   * - 22
     - At ss_hot and 1.08 V a constant 13 mA tail, with its larger C' and IF swing, needs 150 to 170 mV more of the
       stack than revision 2, which had 50 mV to spare.
     - blocks cim3 at ss_hot
     - The constant-current tail was dropped. mix1 scales in width at its revision-2 current density, and the IF
       common-mode reference sits just below halfway, which leaves the PMOS sources 67.8 mV and the quads 71.4 mV at
       ss_hot.
     - the ``mix1`` bench's operating points at ss_hot and ss_cold
   * - 23
     - The threshold-referenced line does not hold within 10% over the corners (0.97 to 1.22 for rppd, 0.89 to 1.53 for
       rsil).
     - costs margin
     - The line is not used for mix1.
     - the ``bias`` bench prints each output's ratio to tt
   * - 24
     - 0.16 V per side at lobuf's outputs passes 0.048 V to a mix1 gate, not 0.06 V, so a plan that needs 0.06 V there
       has to raise lobuf to 0.20 V per side.
     - minor
     - The LO at a mix1 gate stays where revision 2 has it, and lobuf holds 0.16 V per side under the heavier gates.
     - the ``lobuf`` bench prints its level and HD3 with the new mix1 gates as its load
   * - 25
     - The out-of-reach analysis gave the wrong reason for the LO at the mix2 tails. On the drawn core 1.5 times the
       LO gives +3.5 dB of sideband with 31.6 dBc of image and tails 17 mV out of saturation at the LO crest, and twice
       the LO +5.8 dB with 27.5 dBc and 74 mV. The lever is real but costs the main figure, and cannot close 10.8 dB
       at ss_hot.
     - the reason is wrong, the conclusion holds
     - The sideband rows of both configurations are held out of reach with three attempt records each, and the records
       carry the measured lever.
     - ``signoff/attempts/sideband-3.md`` and ``mix2-sideband-3.md``, named by the locked rows; the tail LO sweep of
       ``make lo-sweeps``
   * - 26
     - ``make sim``, the README's first command, stopped on a fresh clone with "there is no file build/gds/mix2.gds" at
       every row, because only ``make model`` and ``make test`` drew the layout first.
     - a newcomer cannot run the modulator
     - Every target that simulates a transistor bench draws mix2 first.
     - ``make sim`` on a fresh clone
   * - 27
     - signoff leaves out every bench that no row reads, so the bias, lobuf, bbgm and mix1 benches, on which the
       crossings and the design notes rest, never ran in CI.
     - block budgets unguarded
     - One project row a block bench, on the figure that its part of the budget rests on: ``lobuf_hd3`` (third
       harmonic of opposite rotation, at most -46 dBc), ``bbgm_hd3`` (at most -50 dBc), ``mix1_if_level`` (at least
       43 mV at the IF node, the drawn core's drive), and ``bias_lo_current`` and ``bias_bb_current`` (within 20% of
       the design current).
     - those five rows at every corner in every CI run
   * - 28
     - The lobuf, model_lobuf and bbgm benches held three hand copies of mix1's gate network, and revision 3 missed one
       copy of its tail at first. The copies also had their drains on vdd, which gave bbgm's HD3 0.5 to 1.3 dB of
       margin that the real quad drains do not leave.
     - a bench can drift from the circuit
     - The three benches load their block with the real mix1.
     - rows ``lobuf_hd3`` and ``bbgm_hd3``; row ``model_agreement``, whose fits run these decks
   * - 29
     - The out-of-reach list left out the LO at the mix1 gates (0.048 V), which no attempt changed. The mix1 bench
       with 1.35 times the LO (scratch) gave 2.4 to 2.5 dB more IF at every corner with CIM3 within 0.3 dB. With smaller cascode
       drains and a little more tail LO, tt, ss_cold and ff_cold could pass -12 dBm, while ss_hot stays near
       -14.5 dBm (estimate).
     - the row's best figure is not the best that the architecture gives
     - A fourth attempt takes the levers in the order of their cost to the main figure, within 35 dBc of image with no
       mismatch, 31 dBc at the worst of 30 samples and -42 dBc of CIM3.
     - ``make lo-sweeps`` (the LO at the mix1 gates on the ``mix1`` bench and at the tails on ``mix2_block``, four
       corners, outside CI); ``signoff/attempts/sideband-4.md``
   * - 30
     - mix2_block's IF source (300 ohm with 350 fF) came from a single-device estimate, not from a bench. mix1's own
       output at the IF line is 484 ohm with 414 fF at ss_hot, and its resistance spans 237 to 484 ohm over the
       corners because it follows the tail current.
     - the drawn core's row was driven through the wrong source
     - The mix1 bench prints ``if_source_ohm`` and ``if_source_ff`` from a small-signal run at its operating point, and
       mix2_block takes the ss_hot values, with its level set again to the 43.1 mV that tx delivers at ss_hot. The
       block's sideband rose by about 0.2 dB at every corner.
     - the ``mix1`` bench at every corner; row ``sideband`` of ``signoff/mix2.toml``
   * - 31
     - tools/spectrum.py imported the mix2_block and saturation scripts, which import it back, so the measurement
       primitives could not be used without the block figures.
     - minor
     - tx has its own post script (tools/tx.py), and spectrum.py keeps the primitives.
     - a test that imports spectrum.py and finds no block module loaded
   * - 32
     - An 85 to 140 fF change of mix1's LO couplings gave 1.35 to 1.40 times the LO at a gate in tx, not 1.5 times,
       and 2.6 to 3.1 dB of sideband, not 3.3 dB. The plan had sized the couplings from an estimated gate
       capacitance. The mix1 bench also raises the LO at the mix2 tails when it raises ``lo_node``, and its fixed
       baseband source reads the IF 1.3 dB high at ss_hot and 1.05 dB low at ff_cold against tx.
     - the plan's figures were 0.2 to 0.7 dB high
     - The couplings are 169 fF, sized on the mix1 bench from its new ``gate_lo_mv`` figure (1.50 times at tt, 1.47
       to 1.54 elsewhere). Every figure of the attempt comes from tx. The mix1 bench's sweep is read for the first
       stage's own figures, which the tail LO does not move.
     - the ``mix1`` bench prints ``gate_lo_mv``; ``make lo-sweeps``; rows ``sideband`` and ``mix1_if_level``
   * - 33
     - With 1.4 times the IF at the upper gates, the upper device at the IF crest leaves saturation at ss_cold
       (XMU7 at -10.8 mV, upper gate at 1.015 V, scratch tx, extracted), where the whole stack has 1.08 V, and image
       rejection there falls from 36.2 to 34.1 dBc.
     - the square-root cell compresses its IF input at ss_cold
     - No fix within the stack. Lowering the tail drains takes the same millivolts from the tails, and wider
       cascodes load the tank. The IF of a single sideband has a constant envelope, so the I and Q cells compress
       alike, and image rejection at ss_cold stays above 33 dBc. Listed as the open item mix2-headroom.
     - tx at ss_cold (rows ``irr``, ``cim3``, ``function``); the margins are in ``sideband-4.md``
   * - 34
     - Smaller cascodes keep their own margin, because their Vds and Vdsat grow together, and lower the cascode node
       instead. Halving them to 60 um lowers it by 77 to 101 mV and takes the upper quad 108 mV out of saturation
       at ss_cold, for 0.4 dB of sideband there (scratch, schematic).
     - the second lever's budget was wrong
     - The cascodes keep their width and take L = 0.35 um (112 um in eight fingers), which lowers both their drain
       capacitance and their Vgs. The upper margins stay within 1 mV of revision 3 at every corner, and the
       extracted block gains 0.6 to 1.3 dB of sideband and 1.6 to 2.2 dB of image rejection (scratch sign-off run
       of the candidate at revision 3's drive).
     - row ``sideband`` of ``signoff/mix2.toml`` (extracted, with DRC and LVS of the redrawn core); tx at every corner
   * - 35
     - After the first lever alone, the cascodes leave saturation at the rf trough at ff_cold (XMC4 at -22.8 mV, rf
       from 1.001 to 1.629 V, scratch tx), since ff_cold delivers 1.8 dB more than the row asks and its cascode source sits at
       0.84 V. A larger coil raises the rf swing further.
     - the output compresses at ff_cold
     - The tap is 0.30 pF (8.68 nH coils) rather than the 0.26 pF that gave the most output, which kept 40 mV on
       the cascodes at tt at the first lever's drive for 0.1 dB (scratch tx), and 11.6 mV in the final circuit. At ff_cold the cascodes still leave saturation at the trough. The output of
       a single sideband has a constant envelope, and image rejection, CIM3 and the 1.2 GHz output at ff_cold
       hold their rows. Listed as the open item mix2-headroom.
     - tx at ff_cold; the margins are in ``sideband-4.md``
   * - 36
     - The image at tt was already 35.6 dBc after the first lever, so the tail LO had room for about 1.05 times, not
       1.1 times.
     - the third lever's budget
     - The cascode change returned 1.8 dB of image, and the tails take 1.15 times the LO (0.28 pF couplings). tx at
       tt gives 35.8 dBc with no mismatch and 32.9 dBc at the worst of 30 samples, against 35 and 31 (CI run of
       67f7497).
     - rows ``irr_typ`` and ``irr_mismatch``; ``irr_mismatch_stretch`` is printed
   * - 37
     - The tails keep about 11 mV at the fast, hot, low-supply crossings as built, and more tail LO would take them
       out of saturation there (estimate).
     - headroom at a crossing
     - Checked at the crossings with the final tail coupling: the tails keep 1.7 and 0.8 mV there at the drive of
       ss_hot, and the margin is part of the open item mix2-headroom.
     - ``make crossings`` (``mix2_block`` at fast_hot_low and fast_wcs)
   * - 38
     - Even with every lever, tt reaches about -12.8 to -13.2 dBm (estimate), short of -12 dBm.
     - the attempt's aim at tt
     - bbgm's gain rises by 9% (1.78 kohm of degeneration), as far as CIM3 keeps 3 dB inside its row at ss_cold
       (-43.0 dBc). tx gives -11.6 dBm at tt (CI run of 67f7497).
     - row ``sideband`` at tt; row ``cim3``; row ``bbgm_hd3``
   * - 39
     - With the larger IF the IF cubic line at 2 fLO + 3 fBB rises to -35.6 dBc (-45.8 dBm) at ff_cold after the first
       lever alone, the strongest in-band line after the image.
     - costs purity, no row broken
     - None in revision 4. The line reads -39.6 dBc at tt and -31.7 dBc at ff_cold in the final circuit, and sets the
       function row there (31.7 dB against 20 dB). The in-band mask applies to the GFSK record, which the model carries
       with its cubic terms.
     - rows ``function`` and ``gfsk_3ch``; tx prints ``if_cubic_dbc``
   * - 40
     - With the baseband common mode at 0.85 V, CIM3 reads -35.9 dBc at ff, 85 C, 1.08 V (bcs).
     - costs cim3 above 0.80 V
     - The datasheet states 0.70 to 0.80 V.
     - configuration ``bb_common_mode``, both ends; stretch row ``cim3_above_range``
   * - 41
     - The documents said the sideband misses only at ss_hot, called CIM3 at the fast, hot crossing unsimulated, and
       traced the image to the LO buffer alone.
     - misleads a user
     - Corrected.
     - rows ``sideband`` and ``irr``; ``make lo-sweeps``
