.subckt mix1 vdd vss loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n ifi_p ifi_n ifq_p ifq_n ib_m1

* QUAD A
XMA1 ifi_p ga1 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ 0.375 mA at 0.2 V Veff, L of 0.3 um for offset
XMA2 ifi_p ga2 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMA3 ifi_n ga3 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMA4 ifi_n ga4 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1

* QUAD B
XMB1 ifi_n gb1 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMB2 ifi_n gb2 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMB3 ifi_p gb3 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMB4 ifi_p gb4 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1

* QUAD C
XMC1 ifq_p gc1 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMC2 ifq_p gc2 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMC3 ifq_n gc3 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMC4 ifq_n gc4 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1

* QUAD D
XMD1 ifq_p gd1 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMD2 ifq_p gd2 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMD3 ifq_n gd3 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1
XMD4 ifq_n gd4 tail vss sg13_lv_nmos w=24u l=0.3u ng=4 $ matched to XMA1

* GATE SUMMING
* Each gate takes the LO through a capacitor and the baseband and bias through a resistor
XCA1 loi_p ga1 cap_cmim w=5.66u l=5.66u $ 48 fF against the 66 fF gate sets the LO at 0.4 of its node
XRA1 bbi_p ga1 vss rppd w=0.5u l=19u b=0 $ 10 kohm, corner near 110 MHz with the gate capacitance
XCA2 loi_n ga2 cap_cmim w=5.66u l=5.66u $ as XCA1
XRA2 bbi_n ga2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCA3 loi_p ga3 cap_cmim w=5.66u l=5.66u $ as XCA1
XRA3 bbi_n ga3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCA4 loi_n ga4 cap_cmim w=5.66u l=5.66u $ as XCA1
XRA4 bbi_p ga4 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCB1 loq_p gb1 cap_cmim w=5.66u l=5.66u $ as XCA1
XRB1 bbq_p gb1 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCB2 loq_n gb2 cap_cmim w=5.66u l=5.66u $ as XCA1
XRB2 bbq_n gb2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCB3 loq_p gb3 cap_cmim w=5.66u l=5.66u $ as XCA1
XRB3 bbq_n gb3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCB4 loq_n gb4 cap_cmim w=5.66u l=5.66u $ as XCA1
XRB4 bbq_p gb4 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCC1 loq_p gc1 cap_cmim w=5.66u l=5.66u $ as XCA1
XRC1 bbi_p gc1 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCC2 loq_n gc2 cap_cmim w=5.66u l=5.66u $ as XCA1
XRC2 bbi_n gc2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCC3 loq_p gc3 cap_cmim w=5.66u l=5.66u $ as XCA1
XRC3 bbi_n gc3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCC4 loq_n gc4 cap_cmim w=5.66u l=5.66u $ as XCA1
XRC4 bbi_p gc4 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCD1 loi_p gd1 cap_cmim w=5.66u l=5.66u $ as XCA1
XRD1 bbq_p gd1 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCD2 loi_n gd2 cap_cmim w=5.66u l=5.66u $ as XCA1
XRD2 bbq_n gd2 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCD3 loi_p gd3 cap_cmim w=5.66u l=5.66u $ as XCA1
XRD3 bbq_n gd3 vss rppd w=0.5u l=19u b=0 $ as XRA1
XCD4 loi_n gd4 cap_cmim w=5.66u l=5.66u $ as XCA1
XRD4 bbq_p gd4 vss rppd w=0.5u l=19u b=0 $ as XRA1

* SHARED TAIL
XMREF ib_m1 ib_m1 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ reference diode
XMTAIL tail ib_m1 vss vss sg13_lv_nmos w=480u l=0.5u ng=48 $ 120 times the reference, 6 mA at 0.22 V Veff

* IF LOADS
XMPI1 ifi_p cmfb_i vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ carries the 1.5 mA of its node at 0.22 V Veff
XMPI2 ifi_n cmfb_i vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ matched to XMPI1
XMPQ1 ifq_p cmfb_q vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ matched to XMPI1
XMPQ2 ifq_n cmfb_q vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ matched to XMPI1
XRLI1 ifi_p sense_i vss rppd w=2u l=7.7u b=0 $ 1 kohm a side sets the IF load and senses its common mode
XRLI2 sense_i ifi_n vss rppd w=2u l=7.7u b=0 $ matched to XRLI1
XRLQ1 ifq_p sense_q vss rppd w=2u l=7.7u b=0 $ matched to XRLI1
XRLQ2 sense_q ifq_n vss rppd w=2u l=7.7u b=0 $ matched to XRLI1

* COMMON-MODE REFERENCE
* Halfway between vdd and the shared tail, so the quads and the PMOS loads share the headroom
XRR1 vdd reference vss rhigh w=0.5u l=36u b=0 $ 100 kohm, 5 uA
XRR2 reference tail vss rhigh w=0.5u l=36u b=0 $ matched to XRR1

* COMMON-MODE LOOP I
XMAI1 mirror_i sense_i amp_i vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 20 uA a side
XMAI2 cmfb_i reference amp_i vss sg13_lv_nmos w=4u l=0.5u ng=1 $ matched to XMAI1
XMAI3 mirror_i mirror_i vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror load
XMAI4 cmfb_i mirror_i vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matched to XMAI3
XMAI5 amp_i ib_m1 vss vss sg13_lv_nmos w=3.2u l=0.5u ng=1 $ 40 uA tail
XCCI vdd cmfb_i cap_cmim w=36u l=36u $ 2 pF sets the dominant pole of the loop

* COMMON-MODE LOOP Q
XMAQ1 mirror_q sense_q amp_q vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 20 uA a side
XMAQ2 cmfb_q reference amp_q vss sg13_lv_nmos w=4u l=0.5u ng=1 $ matched to XMAQ1
XMAQ3 mirror_q mirror_q vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror load
XMAQ4 cmfb_q mirror_q vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matched to XMAQ3
XMAQ5 amp_q ib_m1 vss vss sg13_lv_nmos w=3.2u l=0.5u ng=1 $ 40 uA tail
XCCQ vdd cmfb_q cap_cmim w=36u l=36u $ 2 pF sets the dominant pole of the loop

* WIRE LOADS
XCW1 tail vss cparasitic c=20f
XCW2 ifi_p vss cparasitic c=20f
XCW3 ifi_n vss cparasitic c=20f
XCW4 ifq_p vss cparasitic c=20f
XCW5 ifq_n vss cparasitic c=20f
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
.ends mix1
