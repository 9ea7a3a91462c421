.include bias.spice
.include lobuf.spice
.include bbgm.spice
.include mix1.spice
.include mix2_in.spice
.include mix2.spice
.include coil.spice
.include tank.spice

.subckt modulator vdd vss lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn out_p out_n
xbias vdd vss ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias
xlobuf vdd vss lo_ip lo_in lo_qp lo_qn loi_p loi_n loq_p loq_n ib_lo lobuf
xbbgm vdd vss bb_ip bb_in bb_qp bb_qn bbi_p bbi_n bbq_p bbq_n vcm1 ib_bb bbgm
xmix1 vdd vss loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n ifi_p ifi_n ifq_p ifq_n ib_m1 mix1
xmix2_in vss ifi_p ifi_n ifq_p ifq_n loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 vdd vss gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n mix2
xtank vdd rf_p rf_n out_p out_n tank
.ends modulator
