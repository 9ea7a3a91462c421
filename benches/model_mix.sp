Both mixing stages with their real bias, driven as lobuf and bbgm drive them, into the tank and 100 ohm

.include ../design/bias.spice
.include ../design/mix1.spice
.include ../design/mix2_in.spice
.include ../design/mix2.spice
.include ../design/tank.spice
.include ../design/coil.spice

.param vdd=1.2
.param flo=1.2e9 fbb=18.75e6
* lobuf's and bbgm's output resistance per side. The open-circuit levels alo and abb are set before the
* transient, from an AC run, so that the nodes carry lo_node and bb_node per side under their real loads.
.param rlo=450 alo=0.24 lo_node=0.16
.param rbb=1050 abb=0.08 bb_node=0.08
.csparam lo_node={lo_node}
.csparam bb_node={bb_node}

vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias
xlo ib_lo ib_lo 0 0 sg13_lv_nmos w=10u l=1u ng=1
xbb ib_bb ib_bb 0 0 sg13_lv_nmos w=10u l=1u ng=1

* QUADRATURE LO
* The LO ramps up over 4 ns, because a cosine that steps at zero leaves a slow offset behind the couplings
bloip loi_p_s 0 v = {alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloin loi_n_s 0 v = {-alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloqp loq_p_s 0 v = {alo}*min(time/4n, 1)*sin(2*pi*flo*time)
bloqn loq_n_s 0 v = {-alo}*min(time/4n, 1)*sin(2*pi*flo*time)
vacip loi_p_s loi_p_a dc 0 ac 1 0
vacin loi_n_s loi_n_a dc 0 ac 1 180
vacqp loq_p_s loq_p_a dc 0 ac 1 -90
vacqn loq_n_s loq_n_a dc 0 ac 1 90
rloip loi_p_a loi_p {rlo}
rloin loi_n_a loi_n {rlo}
rloqp loq_p_a loq_p {rlo}
rloqn loq_n_a loq_n {rlo}

* BASEBAND TONE
* bbgm's common-mode loop holds its outputs at vcm1, so the tone rides on vcm1 from the bias block
bbbip bbi_p_s 0 v = v(vcm1) + {abb}*cos(2*pi*fbb*time)
bbbin bbi_n_s 0 v = v(vcm1) - {abb}*cos(2*pi*fbb*time)
bbbqp bbq_p_s 0 v = v(vcm1) + {abb}*sin(2*pi*fbb*time)
bbbqn bbq_n_s 0 v = v(vcm1) - {abb}*sin(2*pi*fbb*time)
vacbip bbi_p_s bbi_p_a dc 0 ac 1 0
vacbin bbi_n_s bbi_n_a dc 0 ac 1 180
vacbqp bbq_p_s bbq_p_a dc 0 ac 1 -90
vacbqn bbq_n_s bbq_n_a dc 0 ac 1 90
rbbip bbi_p_a bbi_p {rbb}
rbbin bbi_n_a bbi_n {rbb}
rbbqp bbq_p_a bbq_p {rbb}
rbbqn bbq_n_a bbq_n {rbb}

xmix1 vdd 0 loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n ifi_p ifi_n ifq_p ifq_n ib_m1 mix1

* SECOND STAGE AND LOAD
xmix2_in 0 ifi_p ifi_n ifq_p ifq_n loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 vdd 0 gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n mix2
xtank vdd rf_p rf_n out_p out_n tank
rloadp out_p 0 50
rloadn out_n 0 50

* Trapezoidal steps of 1/64 of an LO period, as in tx
.option method=trap reltol=1e-4
.end
