# Real-number model

The model in `model/` follows the modulator stage by stage as complex envelopes. Each quadrature pair of rails (I + jQ) is carried as a forward envelope about its carrier, the term in exp(+j w t), and, where it matters, a backward one. The baseband is the pair itself, the IF is carried about fLO and the output about 2 fLO, with the output at fLO as a second output. For an ideal pair of multipliers the first stage gives IF = b lo and the second RF = Re(IF lo), which is what each stage's equation starts from. Every coefficient is complex and is fitted at the same corner from block runs.

## Equations

With x the baseband at the pins, p the forward phasor of the LO pins, lambda and mu the forward and backward LO phasors at the LO nodes and lambda3 the backward third harmonic there:

| Stage | Equation |
|---|---|
| bbgm | b = A x + B conj(x) + K (xi^3 + j xq^3) + O |
| lobuf | lambda = A_lo p, mu = B_lo conj(p), lambda3 = C_lo conj(p)^3 |
| mix1 | Z = lambda (G1 b + S1 (bi^3 + j bq^3) + H1 conj(b) + F1), W = mu G1 b |
| mix2, tank and load | R = G2 (Z lambda + conj(W mu) + conj(Z lambda3)) + T2 conj(Z) lambda^3 + E2 lambda^2 |
| output at fLO | Y = D1 Z + D0 lambda |

The per-rail cube I^3 + jQ^3 equals 3/4 |x|^2 x + 1/4 conj(x)^3. Its first term is the compression and its second the counter-intermodulation line at 2 fLO - 3 fBB. The image reaches the output through conj(b) in either stage and through the backward third harmonic of the LO. A quadrature error of the LO (mu) cancels to first order in a double-quadrature chain and appears only through conj(W mu). The carrier comes from a baseband offset (O), from the first stage's LO feedthrough (F1) and from the second stage's own leakage (E2).

| Parameter | Term | Fitted from |
|---|---|---|
| bbgm_gain, bbgm_image, bbgm_cubic, bbgm_offset | A, B, K, O | bbgm run, pins to the mix1 baseband nodes |
| lobuf_gain, lobuf_image, lobuf_third | A_lo, B_lo, C_lo | lobuf run, LO pins to the LO nodes |
| mix1_gain, mix1_cubic, mix1_image, mix1_feedthrough | G1, S1, H1, F1 | mix run, baseband and LO nodes to the IF nodes |
| mix2_gain, mix2_third, mix2_carrier | G2, T2, E2 | mix run, IF and LO nodes to the output about 2 fLO |
| leak_if, leak_lo | D1, D0 | mix run, IF and LO nodes to the output about fLO |

All fits are complex least squares over the 17 lines nearest each carrier, on 64 envelope samples of one baseband period. Each parameter reaches the simulator as a pair of plusargs (`+mix2_gain_re=`, `+mix2_gain_im=`), and a missing one stops the run. The bench writes them to `model.params` in its run folder.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| baseband | in | I + jQ at the baseband pins, V differential |
| lo_pins | in | forward phasor of the LO pins, V peak differential |
| rf | out | out_p - out_n about 2 fLO, V peak |
| lo_out | out | out_p - out_n about fLO, V peak |

Complex values are packed pairs of doubles (`envelope::complex_t`), so the stage modules pass them through ports in Icarus and Verilator alike. The model is combinational and is evaluated once for each input sample.

## Fit

The bench is `model` in `signoff/modulator.toml` (`tools/model.py`, `make model` at tt). At each corner it writes its decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the drawn mix2 extracted, and runs them two at a time: the transistor tx run beside the three block runs in turn.

| Run | Deck | Circuit | Drive | Transient |
|---|---|---|---|---|
| bbgm | `benches/bbgm.sp` | bias, bbgm and copies of the 16 mix1 gates | the tx tone through 50 ohm | two baseband periods at 50 ps, the second sampled |
| lobuf | `benches/model_lobuf.sp` | bias, lobuf, copies of the mix1 gates, mix2_in, mix2, the tank and 100 ohm | the tx LO through 50 ohm | 12 ns, then 8 LO periods sampled, at 13.02 ps |
| mix | `benches/model_mix.sp` | bias, mix1, mix2_in, mix2, the tank and 100 ohm | LO through 450 ohm and baseband through 1050 ohm, set by an AC run so that the nodes carry the levels of the two runs above | 15 ns, then one baseband period sampled, at 13.02 ps |
| tx | `benches/tx.sp`, circuit and tran line | the whole modulator | as tx | as tx |

We chose these runs for what a fit needs.

- The LO nodes are a single line, so eight LO periods after 12 ns hold the level within 0.001 dB of a 60 ns run (tt).
- The mix run needs a whole baseband period for the image and counter-intermodulation lines, but only 10 ns of settling held the sideband within 0.01 dB of a 160 ns run (tt). It costs about 0.8 of a tx run for each nanosecond, because the extracted core dominates both.
- A lobuf run into copies of the mix2 tail gates with their drains on vdd, as the lobuf bench then held, read the LO 0.26 dB higher than the whole modulator at tt (scratch). The sideband follows the LO squared, so the model was 0.5 dB high. With the real second stage as its load the LO node agrees within 0.02 dB.
- A bench's own `.param vdd=1.2` comes after the header's corner value in a deck that a command writes, and ngspice keeps the last one. The bench therefore repeats the header's `.param` lines at the end of every deck. A first ss_hot run without them ran at 1.2 V.

## GFSK record

The same bench runs the model on a record from `rtl/gfsk_tx.sv` (`model/gfsk_tb.sv`). The data is a PN15 sequence (x^15 + x^14 + 1, all-ones seed), and the record starts after 8 bits, once the Gaussian pulse has filled. It holds 4096 bits at 16 samples a bit, and 480 LSB of envelope maps to the 0.2 V differential of the tx tone. The channel is centred on 2 fLO.

The spectrum is Welch's average of Hann windows of 3200 samples overlapping by half, a bin every 5 kHz. The span of 16 MS/s is +-8 MHz, so the far channels are three to seven channels off on each side.

| Figure | Definition | Specification |
|---|---|---|
| mask_550k_dbc | power in 100 kHz at +-550 kHz over the strongest 100 kHz within the channel, worse side | -20 dBc |
| mask_2ch_dbm | power in the 1 MHz channel two channels off, worse side | -20 dBm |
| mask_3ch_dbm | the strongest 1 MHz channel three to seven channels off | -40 dBm |
| mask_settling_db | largest change of the three figures between the first half of the record and the whole | |

## Results

The model's figures at every corner, next to the transistors' from the same bench, are tabulated in the datasheet and the README (section Results), written by `make datasheet` from a CI run. In the CI run of d2332b2 the sideband agreed within 0.023 to 0.035 dB, and the GFSK record met every part of the in-band mask at every corner.

- The image reads 1.1 to 2.1 dB better in the model than in the transistors, and the CIM3 0.4 to 1.1 dB better, except at ff_cold where it reads 0.2 dB worse.
- The mask figures settle within 0.5 dB at 4096 bits. With the ss_hot fit the three figures moved by at most 0.22 dB from 4096 to 8192 bits and 0.34 dB from 2048 to 4096 (scratch), and the bench prints the change from the first half of its record as mask_settling_db (0.26 dB at every corner in the CI run). The far channels hold the 10-bit words' quantization floor, which the bits of a longer record only average.
- The lobuf and mix runs take trapezoidal steps of 13.02 ps, as tx does. Against gear steps of 6.51 ps this moved the agreement by at most 0.003 dB and halved the block runs' CPU time, to 114 s at tt and 120 s at ss_cold, beside 141 and 151 s for the bench's own tx run and about 45 s for the two Icarus runs (`signoff sim signoff/modulator.toml model --corner tt,ss_cold`).

The planted fault of the model, mix1's Q IF pair crossed where it enters mix2_in in the top cell, leaves every block run unchanged, because each bench instantiates mix1 and mix2_in itself. The second stage then adds the Q product where it should subtract it, the products at 2 fLO cancel, and the transistors' wanted line falls to -53.7 dBm at tt while the model stays at -18.7 dBm. The agreement figure reads 34.6 to 35.8 dB over the four corners (CI run of d2332b2, the fault's own run).

## What the model leaves out

- The gains are fitted at the tone's level and offset (fBB). A GFSK record has the same constant envelope and stays within 1 MHz of the carrier, where the tank's slope is not carried.
- The model is nominal. Mismatch is not fitted, so its carrier and image figures stand for the corner without mismatch.
- The LO's third harmonic is carried through the second stage only, with the fundamental's gain, and the mix run is driven with a pure LO. The model's image is 1.1 to 2.1 dB better than the transistors' at the corners.
- The second stage's IF cubic (the line at 2 fLO + 3 fBB) is not carried.
