# Design notes

Each note is a failure met while building the first cut, with its cause and what we did about it. Figures name the bench and corner that made them, and all are schematic simulations. Figures marked scratch come from block benches that were run outside the repository while designing, and the committed benches do not reproduce them.

## Second stage

- **The upper quads load the tank.** With ideal IF and LO drive at the planned levels, mix2 with 0.13 um upper devices gave -19.5 dBm (scratch mix2 bench, tt, 9.8 mA). An AC probe at the drains showed a differential output resistance near 450 ohm. For a differential drain swing the common source of each upper pair does not move, so the tail gives no cascode gain and every upper device shows its own gds, about 0.5 /V times its current at L = 0.13 um. A cascode would need a gate above 1.08 V at ss_cold, so we moved the upper devices to L = 0.3 um and kept the stack at two. The loss is still the main reason the sideband row is open.
- **Drain-gate feedback adds to that load.** Cgd feeds the drain swing back to the AC-coupled upper gates, and the upper gm turns it into a conductance of about gm Cgd / Cgate. Grounding the gates at 2.4 GHz raised the drain resistance from 282 to 355 ohm, and cross-coupled 22 fF neutralising MIMs gave 369 ohm (mix2_block deck, tt, edited in scratch). Neutralisation is not in the design yet, because its match to the bias-dependent Cgd needs a corner check.
- **Image from the LO port.** With ideal quadrature drive the image still fell from 45.7 to 34 dBc as the tail-gate LO rose from 63 to 127 mV per side (scratch mix2 sweep, tt). The upper pair's common source swings with its Vgs, about 0.15 V at the LO, and the short tail device's output conductance turns that swing into a cubic term of the LO. We kept the tail-gate LO near 1.0 C' and the upper devices near 0.2 V Veff, where this swing is smallest.
- **The tank is broad.** With the drains loaded as above, its loaded Q is near 1, and the coil value and tap moved the sideband by only 1 dB (7 nH with a 0.5 pF tap, against 6 to 10 nH). The coil model is 7 nH with Q 8 at 2.42 GHz.
- **The square-law prediction holds.** The mix2 bench gives +0.2 dB between the measured sideband and the square-root-domain prediction from the devices' own gm and current (mix2_block, tt). The velocity-saturation loss that the plan carried is therefore already inside gm, and designing with Veff = 2 Id / gm costs nothing extra.

## First stage

- **The IF at the mix2 gates is low.** At tt the IF reaches 31 mV at one upper gate, against about 50 mV planned (tx, tt). The IF node carries about 460 fF, mostly the two coupled upper gates and the 120 um PMOS loads, so at 1.2 GHz it presents about 280 ohm whatever the resistive load.
- **More current alone does not raise the IF.** A quad's output is 8 K x y, so at fixed devices and drive levels a larger tail only raises the overdrive. Raising both drives to the 0.75 C' rule and widening the devices by a third gave +4 dB at 8 mA (scratch core deck, tt), which the 30 mA budget could not carry.
- **IF common-mode reference.** The reference sits halfway between vdd and the shared tail, so the quads and the PMOS loads share the headroom at every supply.

## LO buffer

- **HD3 follows the share of each side's current that swings.** The 0.42 pF load needs about 0.9 mA peak per side at 0.19 V, which gave -42 dBc on a 1.24 mA side (scratch lobuf bench, 0.4 pF load, tt). We traded gain for linearity at the largest current that the budget allows: the gain is 1.08 (0.160 V per side, -48.8 dBc, scratch lobuf bench, tt).
- **rsil loads pushed the pair into triode at ss_hot.** rsil is 34% higher there, which left 0.09 V on the pair and -35 dBc (scratch lobuf bench). The loads are rppd.
- **The tails left saturation at the bottom of the swing.** The source nodes swing about 0.1 V, so the tails were widened to a 0.15 V Vdsat and their drain voltage is set by the gate-bias replica.
- **A cosine source that steps at zero corrupts the bench.** The 40 ns input coupling kept an offset that read as a 3% I/Q error and 6 dB more HD3 (scratch lobuf bench). The LO sources of tx and mix2_block ramp up over 4 ns.

## Baseband transconductor

- **The five-transistor common-mode amplifier went into triode.** The tail gates sit about 0.35 V below vcm1, so its input pair lost saturation and the output common mode was 20 to 36 mV off (scratch bbgm bench). It is a mirror OTA now.
- **The tail sinks left saturation at the input trough** with 60 um tails and a large source-resistor drop. They are 200 um over a 200 ohm resistor.
- **HD3 follows the output common mode.** A low common mode left the pair drains near triode at the input crest, and HD3 fell to about -50 dBc. An accurate loop and a narrower pair restored -61 dBc at tt (scratch bbgm bench).
- **The loop had 40 to 51 degrees of margin** with a 16 um mirror. An 8 um mirror and a 0.94 pF MIM give 63 to 77 degrees over the corners (cmfb bench).
- **Offset.** The output offset sigma is 0.84 mV at tt (scratch bbgm bench, 30 seeds), against about 0.3 mV that the carrier budget assumed, with the tail sinks the largest part. The carrier rows still pass at 30 samples, so we left it.

## Bias

- **The core started without its start-up device.** The supply ramp coupled into the core and the loop built up from nanoamps, so a disabled start-up could not be seen. A 1 pF MIM from the PMOS gate line to vdd holds the gates at the supply during the ramp. It also improves supply rejection, and at ss_cold the core now stays off without the start-up device.
- **The start-up device leaked 2.8 uA at ff_cold.** A long, narrow core diode raises vbn, and a long start-up device cut the leak to 4.4 nA (scratch bias bench).
- **Headroom resistors of rppd left too little tail drain at ss_cold,** because the constant-gm current falls to 0.57 of tt there (scratch bias bench). They are rhigh, whose resistance rises when cold.
- **The mix2 tail ran 25% over its design current with the LO on.** Under the square law the mean current rises by the LO's square, and the supply reached 29.94 mA (tx, tt). The vg2l replica is now 2.4 um wide, for 28.3 mA in all.
