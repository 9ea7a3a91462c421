.subckt tank vdd rf_p rf_n out_p out_n

* COILS
Xcoil_p vdd rf_p coil $ 7 nH, Q 8, resonates with the drains and the tap near 2.42 GHz
Xcoil_n vdd rf_n coil $ matched to Xcoil_p

* TAP
XCS1 rf_p out_p cap_cmim w=18.26u l=18.26u $ 0.5 pF turns 50 ohm into about 600 ohm, near the source resistance of coil and drains
XCS2 rf_n out_n cap_cmim w=18.26u l=18.26u $ matched to XCS1

* WIRE LOADS
* The cell has no ground pin, so its wire loads return to vdd
XCW1 rf_p vdd cparasitic c=20f
XCW2 rf_n vdd cparasitic c=20f
XCW3 out_p vdd cparasitic c=30f
XCW4 out_n vdd cparasitic c=30f
.ends tank
