.subckt mix2 vss gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n

* I CELL TAIL PAIR
XMT1 ti1 gl1 vss vss sg13_lv_nmos w=120u l=0.13u ng=24 $ 3 mA at 0.2 V Veff, short L keeps the LO gate load low
XMT2 ti2 gl2 vss vss sg13_lv_nmos w=120u l=0.13u ng=24 $ matched to XMT1

* I CELL UPPER QUAD
XMU1 rf_p gu1 ti1 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ half the tail current at 0.2 V Veff, L of 0.3 um halves the output conductance
XMU2 rf_n gu2 ti1 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matched to XMU1
XMU3 rf_p gu3 ti2 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matched to XMU1
XMU4 rf_n gu4 ti2 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matched to XMU1

* Q CELL TAIL PAIR
XMT3 tq1 gl3 vss vss sg13_lv_nmos w=120u l=0.13u ng=24 $ matched to XMT1
XMT4 tq2 gl4 vss vss sg13_lv_nmos w=120u l=0.13u ng=24 $ matched to XMT1

* Q CELL UPPER QUAD
* Drains cross over, so the Q product is subtracted
XMU5 rf_n gu5 tq1 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matched to XMU1
XMU6 rf_p gu6 tq1 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matched to XMU1
XMU7 rf_n gu7 tq2 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matched to XMU1
XMU8 rf_p gu8 tq2 vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matched to XMU1

* WIRE LOADS
XCW1 ti1 vss cparasitic c=10f
XCW2 ti2 vss cparasitic c=10f
XCW3 tq1 vss cparasitic c=10f
XCW4 tq2 vss cparasitic c=10f
XCW5 rf_p vss cparasitic c=20f
XCW6 rf_n vss cparasitic c=20f
.ends mix2
