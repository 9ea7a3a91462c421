.subckt mix2_in vss ifi_p ifi_n ifq_p ifq_n loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4

* IF COUPLING TO THE UPPER GATES
XCU1 ifi_p gu1 cap_cmim w=18.26u l=18.26u $ 0.5 pF, four times the upper gate, passes 80% of the IF
XCU2 ifi_n gu2 cap_cmim w=18.26u l=18.26u $ as XCU1
XCU3 ifi_n gu3 cap_cmim w=18.26u l=18.26u $ as XCU1
XCU4 ifi_p gu4 cap_cmim w=18.26u l=18.26u $ as XCU1
XCU5 ifq_p gu5 cap_cmim w=18.26u l=18.26u $ as XCU1
XCU6 ifq_n gu6 cap_cmim w=18.26u l=18.26u $ as XCU1
XCU7 ifq_n gu7 cap_cmim w=18.26u l=18.26u $ as XCU1
XCU8 ifq_p gu8 cap_cmim w=18.26u l=18.26u $ as XCU1

* UPPER GATE BIAS
XRU1 vg2u gu1 vss rppd w=0.5u l=19u b=0 $ 10 kohm, far above the 1.2 GHz gate impedance
XRU2 vg2u gu2 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU3 vg2u gu3 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU4 vg2u gu4 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU5 vg2u gu5 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU6 vg2u gu6 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU7 vg2u gu7 vss rppd w=0.5u l=19u b=0 $ as XRU1
XRU8 vg2u gu8 vss rppd w=0.5u l=19u b=0 $ as XRU1

* LO COUPLING TO THE TAIL GATES
XCL1 loi_p gl1 cap_cmim w=25.8u l=25.8u $ 1 pF, about four times the tail gate
XCL2 loi_n gl2 cap_cmim w=25.8u l=25.8u $ as XCL1
XCL3 loq_p gl3 cap_cmim w=25.8u l=25.8u $ as XCL1
XCL4 loq_n gl4 cap_cmim w=25.8u l=25.8u $ as XCL1

* TAIL GATE BIAS
XRL1 vg2l gl1 vss rppd w=0.5u l=19u b=0 $ 10 kohm, corner near 16 MHz with the coupling capacitor
XRL2 vg2l gl2 vss rppd w=0.5u l=19u b=0 $ as XRL1
XRL3 vg2l gl3 vss rppd w=0.5u l=19u b=0 $ as XRL1
XRL4 vg2l gl4 vss rppd w=0.5u l=19u b=0 $ as XRL1

* WIRE LOADS
XCW1 gu1 vss cparasitic c=15f
XCW2 gu2 vss cparasitic c=15f
XCW3 gu3 vss cparasitic c=15f
XCW4 gu4 vss cparasitic c=15f
XCW5 gu5 vss cparasitic c=15f
XCW6 gu6 vss cparasitic c=15f
XCW7 gu7 vss cparasitic c=15f
XCW8 gu8 vss cparasitic c=15f
XCW9 gl1 vss cparasitic c=20f
XCW10 gl2 vss cparasitic c=20f
XCW11 gl3 vss cparasitic c=20f
XCW12 gl4 vss cparasitic c=20f
.ends mix2_in
