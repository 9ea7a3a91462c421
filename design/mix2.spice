.subckt mix2 vdd vss gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n

* I CELL TAIL PAIR
XMT1 tail_i1 gl1 vss vss sg13_lv_nmos w=180u l=0.13u ng=36 $ 1 mA at 0.13 V Veff, 5 um fingers, 0.23 pF of gate for lobuf
XMT2 tail_i2 gl2 vss vss sg13_lv_nmos w=180u l=0.13u ng=36 $ matched to XMT1

* I CELL UPPER QUAD
XMU1 casc_ip gu1 tail_i1 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ widest upper whose two couplings stay under 130 fF on an IF node, 12 fingers for two rows of whole units
XMU2 casc_in gu2 tail_i1 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ matched to XMU1
XMU3 casc_ip gu3 tail_i2 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ matched to XMU1
XMU4 casc_in gu4 tail_i2 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ matched to XMU1

* Q CELL TAIL PAIR
XMT3 tail_q1 gl3 vss vss sg13_lv_nmos w=180u l=0.13u ng=36 $ matched to XMT1
XMT4 tail_q2 gl4 vss vss sg13_lv_nmos w=180u l=0.13u ng=36 $ matched to XMT1

* Q CELL UPPER QUAD
* Drains cross over, so the Q product is subtracted
XMU5 casc_qn gu5 tail_q1 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ matched to XMU1
XMU6 casc_qp gu6 tail_q1 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ matched to XMU1
XMU7 casc_qn gu7 tail_q2 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ matched to XMU1
XMU8 casc_qp gu8 tail_q2 vss sg13_lv_nmos w=45u l=0.13u ng=12 $ matched to XMU1

* CASCODES
* Gates on vdd, because a replica for them would need its own drop below the supply. L of 0.35 um puts a
* third less channel capacitance on the cascode nodes than 0.5 um, which gave 0.7 dB of sideband and 2 dB
* of image rejection (extracted, tt). 14 um fingers lower the threshold, so the sources still sit near
* 0.55 V at ss_cold.
* Fingers wider than 16 um must be avoided. The taller array then sends the upper-gate ports out past the
* LO spines, and the carrier rises by about 5 dB (extracted, tt).
XMC1 rf_p vdd casc_ip vss sg13_lv_nmos w=112u l=0.35u ng=8 $ 1 mA at 0.17 V Veff
XMC2 rf_n vdd casc_in vss sg13_lv_nmos w=112u l=0.35u ng=8 $ matched to XMC1
XMC3 rf_p vdd casc_qp vss sg13_lv_nmos w=112u l=0.35u ng=8 $ matched to XMC1
XMC4 rf_n vdd casc_qn vss sg13_lv_nmos w=112u l=0.35u ng=8 $ matched to XMC1
.ends mix2
