.subckt bias vdd vss ib_lo ib_bb ib_m1 vcm1 vg2u vg2l

* START-UP
* XMS1 pulls vbn up while the PMOS gate line still sits near vdd. Once the core runs, vbp - vbn stays
* below its threshold at every corner, so it carries only leakage.
XMS1 vdd vbp vbn vss sg13_lv_nmos w=0.3u l=4u ng=1 $ weak and long, under 10 nA leakage at ff_cold

* CORE
XM1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 $ strong inversion lifts vbn, which keeps XMS1 off
XM2 vbp vbn nsrc vss sg13_lv_nmos w=8u l=2u ng=4 $ four fingers the size of XM1
XR1 nsrc vss vss rppd w=1u l=18.4u b=0 $ 4.8 kohm sets 50 uA at tt, rppd for its low tc so gm holds over temperature
XM3 vbn vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ 0.15 V Veff, same unit as every mirror
XM4 vbp vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as XM3
XC4 vdd vbp cap_cmim w=25.8u l=25.8u $ 1 pF ties the mirror gates to vdd, for supply rejection and a quiet ramp

* THRESHOLD REFERENCE
* The constant-gm current falls to 0.57 of tt at ss_cold. XR4 carries the Vgs of XM14, which rises with
* slow process and at cold, so ib_lo and ib_bb take three quarters of their current from it.
XM5 vt_drain vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ 1:1 with XM4, saturated down to 0.3 V drop at 1.08 V
XM14 vt_drain vt_gate vss vss sg13_lv_nmos w=40u l=1u ng=4 $ near weak inversion, so its Vgs follows the threshold
XM15 vt_mirror vt_drain vt_gate vss sg13_lv_nmos w=20u l=1u ng=2 $ follower holds the Vgs of XM14 across XR4
XR4 vt_gate vss vss rppd w=0.5u l=22.5u b=0 $ 11.7 kohm, 24 uA at tt, rppd for its low tc
XM16 vt_mirror vt_mirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ same finger as the vbp units
XC5 vt_drain vss cap_cmim w=30u l=30u $ 1.35 pF, dominant pole of the XM14 and XM15 loop

* OUTPUT MIRRORS
XM17 ib_lo vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 $ a quarter unit of constant-gm current
XM18 ib_lo vt_mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 $ 1.5 times XM16
XM6 ib_bb vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 $ as XM17
XM19 ib_bb vt_mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 $ as XM18
XM7 ib_m1 m1_mirror vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 $ 1.5 times XMK4 of the mix1 tail reference

* MIX1 TAIL REFERENCE
* XRK1 carries the Vgs of XMK2, which follows the threshold, and rsil's +3100 ppm/K turns it into a current
* that follows the mobility. XM7 takes 1.5 times that current and XMK9 returns half a constant-gm unit, which
* falls at ss_cold, so ib_m1 is 0.68 of tt at ss_hot and 1.53 at ss_cold. The mix1 tail then holds the quads
* at C' = 0.19 to 0.2 V, where a constant-gm current would let C' fall to 0.13 V at ss_cold.
XMK1 m1_drain vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ one vbp unit
XMK2 m1_drain m1_gate vss vss sg13_lv_nmos w=40u l=1u ng=4 $ near weak inversion, so its Vgs follows the threshold
XMK3 m1_mirror m1_drain m1_gate vss sg13_lv_nmos w=40u l=1u ng=4 $ follower holds the Vgs of XMK2 across XRK1
XRK1 m1_gate vss vss rsil w=0.5u l=380u b=0 $ 5.1 kohm, 56 uA at tt
XMK4 m1_mirror m1_mirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ gate line of the mix1 currents
XCK1 m1_drain vss cap_cmim w=40u l=40u $ 2.4 pF, dominant pole of the XMK2 and XMK3 loop
XMK7 m1_sink vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ one vbp unit
XMK8 m1_sink m1_sink vss vss sg13_lv_nmos w=8u l=1u ng=2 $ diode
XMK9 ib_m1 m1_sink vss vss sg13_lv_nmos w=4u l=1u ng=1 $ half of XMK8, 25 uA at tt
XCWK1 m1_drain vss cparasitic c=5f $ local to XMK2
XCWK2 m1_gate vss cparasitic c=5f $ local to XRK1
XCWK3 m1_mirror vss cparasitic c=10f $ gate line along three mirrors
XCWK4 m1_sink vss cparasitic c=5f $ local to XMK8

* MIX1 GATE BIAS
* The replica runs at the quad current density and stands on a head whose drop comes mostly from the
* constant-gm current. That drop falls at ss_cold while the replica Vgs rises, so vcm1 stays within 0.76 to
* 0.82 V at every corner, where bbgm keeps its linearity and the mix1 tail keeps its drain.
XM8 vcm1 m1_mirror vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ a quarter of XMK4, 14 uA at tt
XM11 vcm1 vcm1 head1 vss sg13_lv_nmos w=1u l=0.3u ng=1 $ the quad density, 0.5 mA in w=32u
XMK5 head1 vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ one vbp unit into the head
XMK6 head1 vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as XMK5
XR2 head1 vss vss rppd w=1u l=8.6u b=0 $ 2.3 kohm, 0.27 V at tt
XC1 vcm1 vss cap_cmim w=40u l=40u $ 2.4 pF, 55 ohm at 1.2 GHz

* MIX2 TAIL BIAS
* Both mix2 replicas draw from the threshold-referenced line vt_mirror, whose units stay within 10% of tt at
* every corner. A constant-gm unit falls to 0.57 at ss_cold and would leave the tails at 0.09 V Veff there.
XM9 vg2l vt_mirror vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 $ three vt_mirror units, 75 uA at tt
XM12 vg2l vg2l vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ two tail fingers, so each tail carries 1 mA at 0.13 V Veff
XC2 vg2l vss cap_cmim w=40u l=40u $ 2.4 pF holds vg2l against the four LO gate feeds

* MIX2 UPPER BIAS
* The replica stands on the head resistors, so its source sits at the tail drains with their body bias.
XM10 vg2u vt_mirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ two vt_mirror units, 50 uA at tt
XM13 vg2u vg2u head2 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 $ 50 uA in 4.5 um, the uppers' current density
XR3 head2 m2_head vss rppd w=0.5u l=9u b=0 $ with XR3B, 0.29 V of tail drain at tt
XR3B m2_head vss vss rsil w=0.5u l=108u b=0 $ a quarter of the drop in rsil lifts the tail drains when hot and lowers them when cold
XC3 vg2u vss cap_cmim w=40u l=40u $ as XC2

* WIRE LOADS
XCW1 vbp vss cparasitic c=20f $ gate line along eight mirrors
XCW2 vbn vss cparasitic c=10f $ short core wiring
XCW3 nsrc vss cparasitic c=5f $ local to XR1
XCW4 head1 vss cparasitic c=5f $ local to XR2
XCW5 head2 vss cparasitic c=5f $ local to XR3
XCW6 ib_lo vss cparasitic c=20f $ route to the receiving block
XCW7 ib_bb vss cparasitic c=20f $ as XCW6
XCW8 ib_m1 vss cparasitic c=20f $ as XCW6
XCW9 vcm1 vss cparasitic c=20f $ as XCW6
XCW10 vg2l vss cparasitic c=20f $ as XCW6
XCW11 vg2u vss cparasitic c=20f $ as XCW6
XCW12 vt_gate vss cparasitic c=5f $ local to XR4
XCW13 vt_mirror vss cparasitic c=15f $ gate line along the ib_lo, ib_bb and mix2 replica mirrors
.ends
