.subckt lobuf vdd vss lo_ip lo_in lo_qp lo_qn loi_p loi_n loq_p loq_n ib_lo

* REFERENCE
* XMC sets the drain of XMB to vg less a pair Vgs, which is where the tails' drains sit, so the tails copy
* ib_lo at their own Vds. A plain diode ran the short tails 20% low at ss_cold.
XMB reference_drain ib_lo vss vss sg13_lv_nmos w=10u l=0.2u ng=1 $ unit, 50 uA at 5 uA/um
XMC ib_lo vg reference_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 $ 1/38 of a pair device
XMM pd ib_lo vss vss sg13_lv_nmos w=10u l=0.2u ng=1 $ one unit into the PMOS mirror
XMP1 pd pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ long L for copy accuracy
XMP2 vg pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ copy of XMP1 into the replica

* GATE BIAS REPLICA
XMR vg vg vs_rep vss sg13_lv_nmos w=5u l=0.13u ng=1 $ 1/38 of a pair device at the tail current density
XRR vs_rep vss vss rppd w=1u l=14.5u b=0 $ 3.8 kohm puts the pair sources at 0.25 to 0.32 V
XCG vg vss cap_cmim w=36u l=36u $ 1.9 pF, holds vg against the four gate feeds

* COMMON-MODE REFERENCE
XRC1 vdd reference vss rppd w=0.5u l=95u b=0 $ 48 kohm
XRC2 reference vs_rep vss rppd w=0.5u l=95u b=0 $ halfway between vdd and the pair sources

* COMMON-MODE LOOP
XMA1 mirror sense amp vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 20 uA a side
XMA2 cmfb reference amp vss sg13_lv_nmos w=4u l=0.5u ng=1 $ matched to XMA1
XMA3 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror load
XMA4 cmfb mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matched to XMA3
XMA5 amp ib_lo vss vss sg13_lv_nmos w=8u l=0.2u ng=1 $ 40 uA tail
XCC vdd cmfb cap_cmim w=36u l=36u $ 1.9 pF sets the dominant pole, near 70 degrees at every corner

* I INPUT COUPLING
XCIP lo_ip gi_p cap_cmim w=36u l=36u $ 1.9 pF against the pair gate
XCIN lo_in gi_n cap_cmim w=36u l=36u $ as XCIP
XRIP vg gi_p vss rppd w=0.5u l=38u b=0 $ 19 kohm, corner near 4 MHz with XCIP
XRIN vg gi_n vss rppd w=0.5u l=38u b=0 $ as XRIP

* I PAIR
XMI1 loi_p gi_n si_p vss sg13_lv_nmos w=190u l=0.13u ng=38 $ 1.9 mA, wide for a low Vdsat at the crest
XMI2 loi_n gi_p si_n vss sg13_lv_nmos w=190u l=0.13u ng=38 $ matched to XMI1
XRSI si_p si_n vss rppd w=6.1u l=3.6u b=0 $ 164 ohm sets the gain with the loads
XTI1 si_p ib_lo vss vss sg13_lv_nmos w=380u l=0.2u ng=38 $ 38 units of XMB
XTI2 si_n ib_lo vss vss sg13_lv_nmos w=380u l=0.2u ng=38 $ as XTI1

* I LOADS
XPI1 loi_p cmfb vdd vdd sg13_lv_pmos w=204u l=0.2u ng=34 $ carries the side current, wide for a Vdsat under 0.25 V
XPI2 loi_n cmfb vdd vdd sg13_lv_pmos w=204u l=0.2u ng=34 $ matched to XPI1
XRLI1 loi_p sense vss rsil w=1u l=85u b=0 $ 590 ohm, above the node reactance, so the level moves little with the rsil corner
XRLI2 sense loi_n vss rsil w=1u l=85u b=0 $ matched to XRLI1

* Q INPUT COUPLING
XCQP lo_qp gq_p cap_cmim w=36u l=36u $ as XCIP
XCQN lo_qn gq_n cap_cmim w=36u l=36u $ as XCIP
XRQP vg gq_p vss rppd w=0.5u l=38u b=0 $ as XRIP
XRQN vg gq_n vss rppd w=0.5u l=38u b=0 $ as XRIP

* Q PAIR
XMQ1 loq_p gq_n sq_p vss sg13_lv_nmos w=190u l=0.13u ng=38 $ as XMI1
XMQ2 loq_n gq_p sq_n vss sg13_lv_nmos w=190u l=0.13u ng=38 $ as XMI1
XRSQ sq_p sq_n vss rppd w=6.1u l=3.6u b=0 $ as XRSI
XTQ1 sq_p ib_lo vss vss sg13_lv_nmos w=380u l=0.2u ng=38 $ as XTI1
XTQ2 sq_n ib_lo vss vss sg13_lv_nmos w=380u l=0.2u ng=38 $ as XTI1

* Q LOADS
XPQ1 loq_p cmfb vdd vdd sg13_lv_pmos w=204u l=0.2u ng=34 $ as XPI1
XPQ2 loq_n cmfb vdd vdd sg13_lv_pmos w=204u l=0.2u ng=34 $ as XPI1
XRLQ1 loq_p sense vss rsil w=1u l=85u b=0 $ as XRLI1
XRLQ2 sense loq_n vss rsil w=1u l=85u b=0 $ as XRLI1

* WIRE LOADS
XCW1 ib_lo vss cparasitic c=20f
XCW2 vg vss cparasitic c=10f
XCW3 pd vss cparasitic c=5f
XCW4 vs_rep vss cparasitic c=5f
XCW5 gi_p vss cparasitic c=5f
XCW6 gi_n vss cparasitic c=5f
XCW7 gq_p vss cparasitic c=5f
XCW8 gq_n vss cparasitic c=5f
XCW9 si_p vss cparasitic c=10f
XCW10 si_n vss cparasitic c=10f
XCW11 sq_p vss cparasitic c=10f
XCW12 sq_n vss cparasitic c=10f
XCW13 loi_p vss cparasitic c=30f $ route to four mix1 gates and one mix2 tail coupling
XCW14 loi_n vss cparasitic c=30f $ as XCW13
XCW15 loq_p vss cparasitic c=30f $ as XCW13
XCW16 loq_n vss cparasitic c=30f $ as XCW13
XCW17 cmfb vss cparasitic c=10f
XCW18 sense vss cparasitic c=5f
XCW19 reference_drain vss cparasitic c=5f
XCW20 reference vss cparasitic c=5f
XCW21 mirror vss cparasitic c=5f
.ends
