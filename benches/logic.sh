#!/bin/sh
set -eu

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# SELF-CHECKING BENCH
python3 tools/gfsk_reference.py --bits 511 --out "$work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/gfsk_tx_tb.vvp" rtl/gfsk_tx.sv benches/gfsk_tx_tb.sv
vvp -n "$work/gfsk_tx_tb.vvp" +bits="$work/bits.txt" +expected="$work/expected.txt"

# RESET TEST
iverilog -g2012 -Wall -Wno-timescale -o "$work/gfsk_tx_reset_tb.vvp" rtl/gfsk_tx.sv benches/gfsk_tx_reset_tb.sv
vvp -n "$work/gfsk_tx_reset_tb.vvp"
