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

* OUTPUT MIRRORS
XM5 ib_lo vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ 1:1 with XM4, saturated down to 0.3 V drop at 1.08 V
XM6 ib_bb vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as XM5
XM7 ib_m1 vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as XM5

* MIX1 GATE BIAS
* The replica stands on the headroom resistor, so it sees the same body bias as the quads on their tail.
XM8 vcm1 vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as XM5
XM11 vcm1 vcm1 head1 vss sg13_lv_nmos w=3.2u l=0.3u ng=1 $ quad density, 50 uA against 0.375 mA in w=24u
XR2 head1 vss vss rhigh w=1u l=4.4u b=0 $ 0.32 V at tt, rhigh rises at cold where the current falls
XC1 vcm1 vss cap_cmim w=40u l=40u $ 2.4 pF, 55 ohm at 1.2 GHz

* MIX2 TAIL BIAS
XM9 vg2l vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as XM5
XM12 vg2l vg2l vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 $ 1/50 of the tail, so its 50 uA sets 3.4 mA with the LO on, as the LO raises the mean current
XC2 vg2l vss cap_cmim w=40u l=40u $ as XC1

* MIX2 UPPER BIAS
XM10 vg2u vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as XM5
XM13 vg2u vg2u head2 vss sg13_lv_nmos w=1.4u l=0.3u ng=1 $ 1/34 of an upper device, at its current density
XR3 head2 vss vss rhigh w=1u l=5.65u b=0 $ tail drain near 0.39 V at tt, above Veff + 0.1 V at every corner
XC3 vg2u vss cap_cmim w=40u l=40u $ as XC1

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
.ends
