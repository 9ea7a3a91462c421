.subckt mix1 vdd vss loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n ifi_p ifi_n ifq_p ifq_n ib_m1

* QUAD A (I BASEBAND, I LO, INTO IFI)
XMA1 ifi_p ga1 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ 0.82 mA at C' = 0.2 V, L of 0.3 um for offset
XMA2 ifi_p ga2 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMA3 ifi_n ga3 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMA4 ifi_n ga4 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1

* QUAD B (Q BASEBAND, Q LO, SUBTRACTED FROM IFI)
XMB1 ifi_n gb1 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMB2 ifi_n gb2 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMB3 ifi_p gb3 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMB4 ifi_p gb4 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1

* QUAD C (I BASEBAND, Q LO, INTO IFQ)
XMC1 ifq_p gc1 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMC2 ifq_p gc2 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMC3 ifq_n gc3 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMC4 ifq_n gc4 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1

* QUAD D (Q BASEBAND, I LO, INTO IFQ)
XMD1 ifq_p gd1 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMD2 ifq_p gd2 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMD3 ifq_n gd3 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1
XMD4 ifq_n gd4 tail vss sg13_lv_nmos w=56u l=0.3u ng=7 $ matched to XMA1

* GATE SUMMING
* Each gate takes the LO through XC, the baseband and its bias through XR, and the opposite IF node through
* XN. XN cancels the IF that Cgd feeds back onto the gate, which the device's gm would otherwise turn into
* about 0.9 mS of load on its own IF node.
XCA1 loi_p ga1 cap_cmim w=10.55u l=10.55u $ 169 fF, passes about 0.5 of the LO to the gate
XRA1 bbi_p ga1 vss rppd w=0.5u l=19u b=0 $ 10 kohm, corner near 47 MHz with the gate
XNA1 ifi_n ga1 cap_cmim w=4.23u l=4.23u $ 27.5 fF, the Cgd of XMA1 in saturation
XCA2 loi_n ga2 cap_cmim w=10.55u l=10.55u $ as XCA1
XRA2 bbi_n ga2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNA2 ifi_n ga2 cap_cmim w=4.23u l=4.23u $ as XNA1
XCA3 loi_p ga3 cap_cmim w=10.55u l=10.55u $ as XCA1
XRA3 bbi_n ga3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNA3 ifi_p ga3 cap_cmim w=4.23u l=4.23u $ as XNA1
XCA4 loi_n ga4 cap_cmim w=10.55u l=10.55u $ as XCA1
XRA4 bbi_p ga4 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNA4 ifi_p ga4 cap_cmim w=4.23u l=4.23u $ as XNA1
XCB1 loq_p gb1 cap_cmim w=10.55u l=10.55u $ as XCA1
XRB1 bbq_p gb1 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNB1 ifi_p gb1 cap_cmim w=4.23u l=4.23u $ as XNA1
XCB2 loq_n gb2 cap_cmim w=10.55u l=10.55u $ as XCA1
XRB2 bbq_n gb2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNB2 ifi_p gb2 cap_cmim w=4.23u l=4.23u $ as XNA1
XCB3 loq_p gb3 cap_cmim w=10.55u l=10.55u $ as XCA1
XRB3 bbq_n gb3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNB3 ifi_n gb3 cap_cmim w=4.23u l=4.23u $ as XNA1
XCB4 loq_n gb4 cap_cmim w=10.55u l=10.55u $ as XCA1
XRB4 bbq_p gb4 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNB4 ifi_n gb4 cap_cmim w=4.23u l=4.23u $ as XNA1
XCC1 loq_p gc1 cap_cmim w=10.55u l=10.55u $ as XCA1
XRC1 bbi_p gc1 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNC1 ifq_n gc1 cap_cmim w=4.23u l=4.23u $ as XNA1
XCC2 loq_n gc2 cap_cmim w=10.55u l=10.55u $ as XCA1
XRC2 bbi_n gc2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNC2 ifq_n gc2 cap_cmim w=4.23u l=4.23u $ as XNA1
XCC3 loq_p gc3 cap_cmim w=10.55u l=10.55u $ as XCA1
XRC3 bbi_n gc3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNC3 ifq_p gc3 cap_cmim w=4.23u l=4.23u $ as XNA1
XCC4 loq_n gc4 cap_cmim w=10.55u l=10.55u $ as XCA1
XRC4 bbi_p gc4 vss rppd w=0.5u l=19u b=0 $ as XRA1
XNC4 ifq_p gc4 cap_cmim w=4.23u l=4.23u $ as XNA1
XCD1 loi_p gd1 cap_cmim w=10.55u l=10.55u $ as XCA1
XRD1 bbq_p gd1 vss rppd w=0.5u l=19u b=0 $ as XRA1
XND1 ifq_n gd1 cap_cmim w=4.23u l=4.23u $ as XNA1
XCD2 loi_n gd2 cap_cmim w=10.55u l=10.55u $ as XCA1
XRD2 bbq_n gd2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XND2 ifq_n gd2 cap_cmim w=4.23u l=4.23u $ as XNA1
XCD3 loi_p gd3 cap_cmim w=10.55u l=10.55u $ as XCA1
XRD3 bbq_n gd3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XND3 ifq_p gd3 cap_cmim w=4.23u l=4.23u $ as XNA1
XCD4 loi_n gd4 cap_cmim w=10.55u l=10.55u $ as XCA1
XRD4 bbq_p gd4 vss rppd w=0.5u l=19u b=0 $ as XRA1
XND4 ifq_p gd4 cap_cmim w=4.23u l=4.23u $ as XNA1

* SHARED TAIL
* ib_m1 follows the mobility, so the tail holds the quads at C' = 0.2 V rather than at constant gm. The
* reference drain sits one resistor drop below its gate, nearer the tail's own drain. rhigh gives the largest
* drop at ss_cold, where the tail drain is lowest and the mirror would otherwise lose 12%.
XMREF reference_drain ib_m1 vss vss sg13_lv_nmos w=16u l=0.5u ng=2 $ 1/212 of the tail
XRS ib_m1 reference_drain vss rhigh w=2u l=3u b=0 $ 2.3 kohm, 0.14 V at tt
XMTAIL tail ib_m1 vss vss sg13_lv_nmos w=3392u l=0.5u ng=424 $ 13.2 mA at tt, saturated down to 0.2 V drain at ss_cold

* IF LOADS
* The PMOS sources carry the DC and the sense resistors are the only resistive load. The drains of mix1 and
* of the PMOS already load each node with about 2.9 mS against 4.3 mS of susceptance, so any lower resistor
* would only lose IF.
XMPI1 ifi_p cmfb_i vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20 $ 3.3 mA near 0.3 V Veff, L of 0.2 um for the least load
XMPI2 ifi_n cmfb_i vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20 $ matched to XMPI1
XMPQ1 ifq_p cmfb_q vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20 $ matched to XMPI1
XMPQ2 ifq_n cmfb_q vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20 $ matched to XMPI1
XRLI1 ifi_p sense_i vss rppd w=0.5u l=19u b=0 $ 10 kohm senses the common mode
XRLI2 sense_i ifi_n vss rppd w=0.5u l=19u b=0 $ matched to XRLI1
XRLQ1 ifq_p sense_q vss rppd w=0.5u l=19u b=0 $ matched to XRLI1
XRLQ2 sense_q ifq_n vss rppd w=0.5u l=19u b=0 $ matched to XRLI1

* COMMON-MODE REFERENCE
* Just below halfway between the shared tail and vdd. The quads need C' + x + y and the IF swing above the
* tail, the PMOS sources their Vdsat and the swing below vdd, and both fit at 1.08 V with 50 mV to spare.
* The PMOS sources need the larger share at ss_hot, where a reference just above halfway left them 36 mV.
XRR1 vdd reference vss rhigh w=0.5u l=37.4u b=0 $ 104 kohm
XRR2 reference tail vss rhigh w=0.5u l=34.6u b=0 $ 96 kohm, 5 uA through both

* COMMON-MODE LOOP I
* A mirror OTA, because the PMOS gates sit below the input pair's sources at ss_cold. Its output copies are a
* quarter of the diodes, which puts the dominant pole low without a larger capacitor.
XMAI1 mirror_si sense_i amp_i vss sg13_lv_nmos w=10u l=0.5u ng=1 $ 5 uA a side in weak inversion
XMAI2 mirror_ri reference amp_i vss sg13_lv_nmos w=10u l=0.5u ng=1 $ matched to XMAI1
XMAI3 mirror_si mirror_si vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ diode
XMAI4 mirror_ri mirror_ri vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matched to XMAI3
XMAI5 cmfb_i mirror_si vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ quarter copy of the sense side
XMAI6 mirror_ni mirror_ri vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ quarter copy of the reference side
XMAI7 mirror_ni mirror_ni vss vss sg13_lv_nmos w=2u l=1u ng=1 $ diode
XMAI8 cmfb_i mirror_ni vss vss sg13_lv_nmos w=2u l=1u ng=1 $ matched to XMAI7
XMAI9 amp_i ib_m1 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 10 uA tail
XCCI vdd cmfb_i cap_cmim w=44u l=44u $ 2.9 pF, leaves ff_cold, the worst corner, near 70 degrees of margin

* COMMON-MODE LOOP Q
XMAQ1 mirror_sq sense_q amp_q vss sg13_lv_nmos w=10u l=0.5u ng=1 $ as XMAI1
XMAQ2 mirror_rq reference amp_q vss sg13_lv_nmos w=10u l=0.5u ng=1 $ as XMAI1
XMAQ3 mirror_sq mirror_sq vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ as XMAI3
XMAQ4 mirror_rq mirror_rq vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ as XMAI3
XMAQ5 cmfb_q mirror_sq vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ as XMAI5
XMAQ6 mirror_nq mirror_rq vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ as XMAI5
XMAQ7 mirror_nq mirror_nq vss vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMAI7
XMAQ8 cmfb_q mirror_nq vss vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMAI7
XMAQ9 amp_q ib_m1 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ as XMAI9
XCCQ vdd cmfb_q cap_cmim w=44u l=44u $ as XCCI

* WIRE LOADS
XCW1 tail vss cparasitic c=26f $ block 1.32 times as wide, the square root of its area
XCW2 ifi_p vss cparasitic c=26f $ as XCW1
XCW3 ifi_n vss cparasitic c=26f $ as XCW1
XCW4 ifq_p vss cparasitic c=26f $ as XCW1
XCW5 ifq_n vss cparasitic c=26f $ as XCW1
XCW6 ga1 vss cparasitic c=8f
XCW7 ga2 vss cparasitic c=8f
XCW8 ga3 vss cparasitic c=8f
XCW9 ga4 vss cparasitic c=8f
XCW10 gb1 vss cparasitic c=8f
XCW11 gb2 vss cparasitic c=8f
XCW12 gb3 vss cparasitic c=8f
XCW13 gb4 vss cparasitic c=8f
XCW14 gc1 vss cparasitic c=8f
XCW15 gc2 vss cparasitic c=8f
XCW16 gc3 vss cparasitic c=8f
XCW17 gc4 vss cparasitic c=8f
XCW18 gd1 vss cparasitic c=8f
XCW19 gd2 vss cparasitic c=8f
XCW20 gd3 vss cparasitic c=8f
XCW21 gd4 vss cparasitic c=8f
XCW22 cmfb_i vss cparasitic c=10f
XCW23 cmfb_q vss cparasitic c=10f
XCW24 ib_m1 vss cparasitic c=10f
.ends mix1
