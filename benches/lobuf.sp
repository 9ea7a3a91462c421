LO buffer into mix1 and the mix2 tail gates, quadrature tone through 50 ohm

.include ../design/bias.spice
.include ../design/lobuf.spice
.include ../design/mix1.spice
.include ../design/mix2_in.spice
.include ../design/mix2.spice

.param vdd=1.2
.param flo=1.2e9 alo=0.15

* SUPPLIES
* lobuf has its own source, so its current is read alone
vdd vdd 0 {vdd}
vlobuf vdd_lobuf 0 {vdd}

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
xdut vdd_lobuf 0 lo_ip lo_in lo_qp lo_qn loi_p loi_n loq_p loq_n ib_lo lobuf

* BBGM REFERENCE DIODE
xbb ib_bb ib_bb 0 0 sg13_lv_nmos w=10u l=1u ng=2

* MIX1
* The baseband ports rest on vcm1, the level that bbgm's outputs hold, and mix1 runs from the main supply.
xmix1 vdd 0 loi_p loi_n loq_p loq_n vcm1 vcm1 vcm1 vcm1 ifi_p ifi_n ifq_p ifq_n ib_m1 mix1

* SECOND STAGE
* mix2 with its drawn gate wiring and its drains on vdd. The upper gates take the IF nodes, which carry no IF here.
xmix2_in 0 ifi_p ifi_n ifq_p ifq_n loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 vdd 0 gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 vdd vdd mix2

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Two baseband periods settle the coupling networks, the third is sampled
tran 6.5104e-12 160e-9 0 6.5104e-12
linearize v(loi_p) v(loi_n) v(loq_p) v(loq_n) i(vlobuf)
let loi_p = v(loi_p)
let loi_n = v(loi_n)
let loq_p = v(loq_p)
let loq_n = v(loq_n)
let idd = -i(vlobuf)
wrdata lobuf.dat loi_p loi_n loq_p loq_n idd
.endc
.end
