LO buffer into mix1 and the real second stage, quadrature tone through 50 ohm

.include ../design/bias.spice
.include ../design/lobuf.spice
.include ../design/mix1.spice
.include ../design/mix2_in.spice
.include ../design/mix2.spice
.include ../design/tank.spice
.include ../design/coil.spice

.param vdd=1.2
.param flo=1.2e9 alo=0.15

vdd vdd 0 {vdd}

* QUADRATURE LO, 50 OHM
* The amplitude ramps up over 4 ns, because a cosine that steps at zero leaves a slow offset behind the
* input coupling capacitors.
bloip lo_ip_s 0 v = {alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloin lo_in_s 0 v = {-alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloqp lo_qp_s 0 v = {alo}*min(time/4n, 1)*sin(2*pi*flo*time)
bloqn lo_qn_s 0 v = {-alo}*min(time/4n, 1)*sin(2*pi*flo*time)
rloip lo_ip_s lo_ip 50
rloin lo_in_s lo_in 50
rloqp lo_qp_s lo_qp 50
rloqn lo_qn_s lo_qn 50

xbias vdd 0 ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias
xdut vdd 0 lo_ip lo_in lo_qp lo_qn loi_p loi_n loq_p loq_n ib_lo lobuf

* BBGM REFERENCE DIODE
xbb ib_bb ib_bb 0 0 sg13_lv_nmos w=10u l=1u ng=2

* MIX1
* The baseband ports rest on vcm1, the level that bbgm's outputs hold
xmix1 vdd 0 loi_p loi_n loq_p loq_n vcm1 vcm1 vcm1 vcm1 ifi_p ifi_n ifq_p ifq_n ib_m1 mix1

* SECOND STAGE
* The tail gates load lobuf at their real drain voltage. Copies with their drains on vdd read the LO 0.26 dB
* higher than the whole modulator carries at tt.
xmix2_in 0 ifi_p ifi_n ifq_p ifq_n loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 vdd 0 gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n mix2
xtank vdd rf_p rf_n out_p out_n tank
rloadp out_p 0 50
rloadn out_n 0 50

* Trapezoidal steps of 1/64 of an LO period, as in tx
.option method=trap reltol=1e-4
.end
