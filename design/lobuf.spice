.subckt lobuf vdd vss lo_ip lo_in lo_qp lo_qn loi_p loi_n loq_p loq_n ib_lo

* REFERENCE
XMB ib_lo ib_lo vss vss sg13_lv_nmos w=10u l=0.2u ng=1 $ unit diode, 50 uA at 5 uA/um, gate 0.40 V at tt
XMM pd ib_lo vss vss sg13_lv_nmos w=10u l=0.2u ng=1 $ one unit into the PMOS mirror
XMP1 pd pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ long L for copy accuracy, 0.2 V Vdsat
XMP2 vg pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ copy of XMP1 into the replica

* GATE BIAS REPLICA
* The replica sits on a resistor, so the tails get about 0.25 V of drain at tt. Rhigh rises when cold,
* where the slow tails need the extra Vds.
XMR vg vg vs_rep vss sg13_lv_nmos w=3.5u l=0.13u ng=1 $ 1/32 of a pair device, as the tails are 32 units
XRR vs_rep vss vss rhigh w=1u l=2.6u b=0 $ 4.0 kohm, 0.24 V at tt
XCG vg vss cap_cmim w=36u l=36u $ 1.9 pF, holds vg against the four gate feeds

* I INPUT COUPLING
XCIP lo_ip gi_p cap_cmim w=36u l=36u $ 1.9 pF, loses 5% of the LO into the pair gate
XCIN lo_in gi_n cap_cmim w=36u l=36u $ as XCIP
XRIP vg gi_p vss rppd w=0.5u l=38u b=0 $ 19 kohm, corner near 4 MHz with XCIP
XRIN vg gi_n vss rppd w=0.5u l=38u b=0 $ as XRIP

* I PAIR
XMI1 loi_p gi_n si_p vss sg13_lv_nmos w=112u l=0.13u ng=28 $ 1.4 mA in moderate inversion for a low Vdsat
XMI2 loi_n gi_p si_n vss sg13_lv_nmos w=112u l=0.13u ng=28 $ matched to XMI1
XRSI si_p si_n vss rppd w=4u l=2.7u b=0 $ 190 ohm, sets the gain and keeps HD3 under -46 dBc
XTI1 si_p ib_lo vss vss sg13_lv_nmos w=320u l=0.2u ng=32 $ 32 units of XMB, wide for a 0.15 V Vdsat
XTI2 si_n ib_lo vss vss sg13_lv_nmos w=320u l=0.2u ng=32 $ as XTI1
* Loads are rppd because rsil, 34% higher at ss_hot, drops the drains into triode at 1.08 V.
XRLI1 vdd loi_p vss rppd w=4u l=4.3u b=0 $ 300 ohm, pole near 1.2 GHz with the 0.42 pF load
XRLI2 vdd loi_n vss rppd w=4u l=4.3u b=0 $ as XRLI1

* Q INPUT COUPLING
XCQP lo_qp gq_p cap_cmim w=36u l=36u $ as XCIP
XCQN lo_qn gq_n cap_cmim w=36u l=36u $ as XCIP
XRQP vg gq_p vss rppd w=0.5u l=38u b=0 $ as XRIP
XRQN vg gq_n vss rppd w=0.5u l=38u b=0 $ as XRIP

* Q PAIR
XMQ1 loq_p gq_n sq_p vss sg13_lv_nmos w=112u l=0.13u ng=28 $ as XMI1
XMQ2 loq_n gq_p sq_n vss sg13_lv_nmos w=112u l=0.13u ng=28 $ as XMI1
XRSQ sq_p sq_n vss rppd w=4u l=2.7u b=0 $ as XRSI
XTQ1 sq_p ib_lo vss vss sg13_lv_nmos w=320u l=0.2u ng=32 $ as XTI1
XTQ2 sq_n ib_lo vss vss sg13_lv_nmos w=320u l=0.2u ng=32 $ as XTI1
XRLQ1 vdd loq_p vss rppd w=4u l=4.3u b=0 $ as XRLI1
XRLQ2 vdd loq_n vss rppd w=4u l=4.3u b=0 $ as XRLI1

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
XCW13 loi_p vss cparasitic c=10f
XCW14 loi_n vss cparasitic c=10f
XCW15 loq_p vss cparasitic c=10f
XCW16 loq_n vss cparasitic c=10f
.ends
