# GFSK baseband generator

gfsk_tx (rtl/gfsk_tx.sv) turns a 1 Mb/s bit stream into the 16 MS/s I/Q words that drive the modulator's GFSK record. Each bit is an NRZ frequency pulse through a Gaussian filter with BT 0.5, at a modulation index of 0.32, so a long run of marks moves the carrier up by 160 kHz. A mark advances the phase, and I + jQ turns counter-clockwise.

We build the phase from two parts. A 16-bit accumulator holds the whole bits that have left the filter window, each worth h/2 of a cycle. The three bits still in the window (previous, current and next) add their partial phase from a table of the pulse integral, indexed by slot and by the sample within the bit. The sum addresses an octant table of cosine and sine with 512 entries, and two bits of the octant swap and negate the result into I = A cos(phase) and Q = A sin(phase).

- The Gaussian pulse is cut to three bit periods. The part outside them is below 1e-5 of a bit's phase.
- Octant entries sit in the middle of their phase step, so dropping the four low phase bits rounds, and an odd octant reads the table backwards through an inverted address.
- The octant table is computed at elaboration from AMPLITUDE. The pulse table and the bit step are written by `python3 tools/gfsk_reference.py --tables`, and a test compares that block of the RTL with the script.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 16 MHz clock, one I/Q word a cycle |
| rst | in | 1 | synchronous reset, active high |
| data | in | 1 | next bit, sampled on the rising edge that ends a cycle with data_take high |
| data_take | out | 1 | high for one cycle in sixteen |
| i_word | out | WIDTH, signed | A cos(phase) |
| q_word | out | WIDTH, signed | A sin(phase) |

| Parameter | Default | Rule |
|---|---|---|
| WIDTH | 10 | I/Q word width |
| AMPLITUDE | 480 | envelope in LSB, at most 2^(WIDTH-1) - 1 |

## Timing

Rising edges are counted from the last edge that sees rst high (edge 0).

| Event | Edge or cycle |
|---|---|
| data_take high | in the cycles after edges 15, 31, 47 and so on |
| bit k taken | edge 16 k + 16 |
| bit k's rectangular pulse, before the filter | from 16 k + 32 to 16 k + 48 sample times |
| word after edge n | phase at sample time n - 1 |

A bit enters the window as the next bit at its take, its rectangular pulse starts one bit period later, and the middle of its frequency pulse comes 1.5 bit periods after the take. The latency from a bit to its word is fixed and needs no handshake beyond data_take.

## Reset state

Every register has a synchronous reset, so every output bit is 0 or 1 from the first edge with rst high.

| Register | Reset value | Effect |
|---|---|---|
| sample | 0 | the first data_take follows edge 15 |
| filled | 000 | no window slot adds phase until a bit has entered it |
| marks | 000 | |
| accumulator | 0 | zero phase |
| i_word | AMPLITUDE | |
| q_word | 0 | |

After reset the words stay at (AMPLITUDE, 0) until the first bit's pulse begins.

## Verification

The `logic` bench (benches/logic.sh, `make logic`) builds both testbenches with Icarus (`iverilog -g2012`) and prints the figures of rows logic_bench and logic_reset. A failed compile, a missing reference file or a short run stops the bench with a non-zero exit.

- **Self-checking bench** (benches/gfsk_tx_tb.sv). tools/gfsk_reference.py writes 511 bits of PRBS9 (x^9 + x^5 + 1 from all ones) and the expected word at each of their 8192 sample times. The reference sums the exact Gaussian pulse integral over every bit, with no window and no tables. The bench runs 599 cycles, resets in the middle of a bit, then runs the whole pattern and compares every word. A word fails when I or Q is more than 1.25 LSB from the reference, when an output bit is unknown, or when data_take is out of step. data is unknown on every cycle but the take cycles.
- **Reset test** (benches/gfsk_tx_reset_tb.sv). The registers start unknown. Reset is held for four cycles, 40 bits of fixed-seed random data follow, and reset is asserted again for three cycles in the middle of a bit. Every unknown or floating bit of data_take, i_word and q_word is counted at every cycle from the first edge with rst high until 100 cycles after the second release.

The figures below are from the logic bench in the CI run of d2332b2 (RTL).

| Figure | Result | Row limit |
|---|---|---|
| logic.failures | 0 of 8792 words | 0 |
| largest error (no row) | 0.94 LSB | 1.25 LSB in the bench |
| logic.unknown_outputs | 0 over 756 cycles | 0 |

The largest error comes from the octant table (0.86 LSB on its own over all 65536 phases), the rounding of the pulse table and bit step to 2^-16 of a cycle, and the three-bit window.

The planted fault tests/faults/accumulator_not_reset.patch leaves the accumulator out of the reset branch. Its unknown value reaches both words from the first edge after release, and row logic_reset must fail.

## Layout flow

flow/run.sh (`make flow`) runs the stock OpenROAD-flow-scripts from `$FLOW_HOME` on platform ihp-sg13g2, with flow/config.mk and flow/constraint.sdc. It writes under the bench's run folder, or under build/flow when run by hand, and tools/flow_report.py reads the final results.

- The clock is 62.5 ns with 0.25 ns of uncertainty, and inputs and outputs take 20% of the period.
- The SDC derates cell and net delays by 5% early and late. The flow times and repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with 0.1 ns of hold margin.
- Clock tree leaves are clustered by 8 and root buffers sit 100 um apart, because the kit's Liberty allows a fanout of 8.
- Routing tracks follow the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5, global routing derates every layer by 0.3, and fill uses sg13g2_fill_1 and sg13g2_fill_2 only.
- flow/corner_slack.tcl writes the worst setup and hold slack of each corner after the final extraction. The report script takes the worse corner and fails unless both corners, the 5% derate in the final SDC and every count are present.

The slacks below are from the flow bench in the CI run of d2332b2 (routed generator). The cell counts and CPU time that follow come from a `signoff sim` of the flow bench before it landed, with the same configuration.

| Figure | slow | fast | Row |
|---|---|---|---|
| setup slack (ns) | 47.55 | 48.84 | flow.setup_slack_ns, the worse corner, at least 0 |
| hold slack (ns) | 0.568 | 0.078 | flow.hold_slack_ns, the worse corner, at least 0 |

The routed layout has no violation (flow.violations = 0, limit 0). Violations add the router's DRC markers, the antenna checker's violating nets and the final maximum slew, capacitance and fanout violations. Synthesis gives 1738 cells (17,986 um2), and after the clock tree and repair the core of 59,106 um2 holds 1850 cells (18,612 um2). A run on two threads took 6.5 CPU minutes (365 s user and 27 s system, 4.3 minutes), most of it in detailed routing. The flow now routes on four threads, and in the CI run of ffe8201 it took 4.6 minutes beside other benches, with the same slack and violation figures.
