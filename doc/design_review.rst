Design review
=============

The plan was read against the requirements by reviewers who had no part in it, and each fault below was shown by a
worked case. A second reading of the plan added case 8. Cases 9 and 10 came from the first-cut simulations and are
kept here because they change the plan's budget.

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
     - row ``carrier_mismatch``; a 300-sample run outside CI is not run yet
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
     - Confirmed: 31 mV at one upper gate against about 50 mV (tx, tt). Not fixed in the first cut, and listed.
     - row ``if_gate_level`` (pending); row ``sideband`` (pending)
   * - 9
     - For a differential drain swing the common source of each mix2 upper pair stays still, so the tank sees every
       upper device's gds and its Cgd feedback. The drains present about 280 ohm differential, and the tank's loaded Q
       is near 1.
     - blocks sideband
     - Upper devices at L = 0.3 um. A cascode does not fit under 1.08 V at ss_cold. Neutralising capacitors gave +30% of
       drain resistance in a scratch run and are not in the design yet.
     - mix2_block prints the drain transimpedance at the wanted line; row ``sideband`` (pending)
   * - 10
     - The LO raises the mean current of the square-law mix2 tails by its square, so with replicas sized for the DC
       current the supply reached 29.94 mA at tt.
     - costs supply_current margin
     - The vg2l replica was widened for 3.4 mA per tail with the LO on: 28.3 mA in all.
     - row ``supply_current``
