.subckt tank vdd rf_p rf_n out_p out_n

* COILS
Xcoil_p vdd rf_p coil $ 8.68 nH, Rp near 1.06 kohm a side
Xcoil_n vdd rf_n coil $ matched to Xcoil_p

* TAP
* The tap and the cascode drains hold all the capacitance that resonates the coils, so there is no
* separate tuning capacitor. A larger tap would load the coils harder but pull the resonance below the line.
* The coils are tuned with the extracted core, which adds about 45 fF to each rf node, so the schematic
* alone peaks above the line. A 0.26 pF tap with 9.36 nH gave 0.1 dB more at tt, but its larger rf swing
* left the cascodes 16 mV at the trough at tt, against 40 mV with this tap at the same drive (scratch tx).
XCS1 rf_p out_p cap_cmim w=14u l=14u $ 0.30 pF shows 50 ohm as 1.0 kohm and tunes the coils to 2.42 GHz
XCS2 rf_n out_n cap_cmim w=14u l=14u $ matched to XCS1

* WIRE LOADS
* The cell has no ground pin, so its wire loads return to vdd
XCW1 rf_p vdd cparasitic c=20f
XCW2 rf_n vdd cparasitic c=20f
XCW3 out_p vdd cparasitic c=30f
XCW4 out_n vdd cparasitic c=30f
.ends tank
