.subckt mix2_in vss ifi_p ifi_n ifq_p ifq_n loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4

* IF COUPLING TO THE UPPER GATES
* Bottom plates face the IF nodes, which are driven
XCU1 gu1 ifi_p cap_cmim w=17.5u l=17.5u $ 0.46 pF passes 86% of the IF into a 70 fF gate at ff_cold
XCU2 gu2 ifi_n cap_cmim w=17.5u l=17.5u $ as XCU1
XCU3 gu3 ifi_n cap_cmim w=17.5u l=17.5u $ as XCU1
XCU4 gu4 ifi_p cap_cmim w=17.5u l=17.5u $ as XCU1
XCU5 gu5 ifq_p cap_cmim w=17.5u l=17.5u $ as XCU1
XCU6 gu6 ifq_n cap_cmim w=17.5u l=17.5u $ as XCU1
XCU7 gu7 ifq_n cap_cmim w=17.5u l=17.5u $ as XCU1
XCU8 gu8 ifq_p cap_cmim w=17.5u l=17.5u $ as XCU1

* UPPER GATE BIAS
XRU1 vg2u gu1 vss rppd w=0.5u l=19u b=0 $ 10 kohm, corner near 30 MHz with the coupling
XRU2 vg2u gu2 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU3 vg2u gu3 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU4 vg2u gu4 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU5 vg2u gu5 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU6 vg2u gu6 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU7 vg2u gu7 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU8 vg2u gu8 vss rppd w=0.5u l=19u b=0 $ as XRU1

* LO COUPLING TO THE TAIL GATES
XCL1 gl1 loi_p cap_cmim w=13.45u l=13.45u $ 0.28 pF against the 0.25 pF tail gate and its drawn wiring, 125 mV of differential LO at tt, 0.16 pF on lobuf
XCL2 gl2 loi_n cap_cmim w=13.45u l=13.45u $ as XCL1
XCL3 gl3 loq_p cap_cmim w=13.45u l=13.45u $ as XCL1
XCL4 gl4 loq_n cap_cmim w=13.45u l=13.45u $ as XCL1

* TAIL GATE BIAS
XRL1 vg2l gl1 vss rppd w=0.5u l=19u b=0 $ 10 kohm, corner near 40 MHz with the coupling
XRL2 vg2l gl2 vss rppd w=0.5u l=19u b=0 $ as XRL1
XRL3 vg2l gl3 vss rppd w=0.5u l=19u b=0 $ as XRL1
XRL4 vg2l gl4 vss rppd w=0.5u l=19u b=0 $ as XRL1

* WIRE LOADS
XCW1 gu1 vss cparasitic c=10f
XCW2 gu2 vss cparasitic c=10f
XCW3 gu3 vss cparasitic c=10f
XCW4 gu4 vss cparasitic c=10f
XCW5 gu5 vss cparasitic c=10f
XCW6 gu6 vss cparasitic c=10f
XCW7 gu7 vss cparasitic c=10f
XCW8 gu8 vss cparasitic c=10f
XCW9 gl1 vss cparasitic c=20f
XCW10 gl2 vss cparasitic c=20f
XCW11 gl3 vss cparasitic c=20f
XCW12 gl4 vss cparasitic c=20f
.ends mix2_in
