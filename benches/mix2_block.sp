Second stage with its coupling, bias and tank, driven as the modulator drives it at ss_hot

.include ../design/bias.spice
.include ../design/mix2_in.spice
.include ../design/mix2.spice
.include ../design/coil.spice
.include ../design/tank.spice

.param vdd=1.2
.param flo=1.2e9 fbb=18.75e6 fif={flo+fbb}

* SOURCE IMPEDANCES AND LEVELS
* An IF node of mix1 is 459 ohm with 415 fF of its own (mix1 bench, ss_hot, at the operating point with the LO
* off). The open-circuit level leaves 61.6 mV per side at the node behind the extracted core's 176 fF of
* couplings and gate wiring, the level that the whole modulator delivers at ss_hot (tx, extracted).
* A lobuf output is about 300 ohm with about 320 fF of mix1 couplings and wiring (estimates). The open-circuit level leaves 0.149 V
* per side behind the tail coupling, lobuf's level at ss_hot on its own bench, with the third harmonic of
* opposite rotation at -46 dBc, lobuf's limit.
.param rif=458.6 cif=415.4f aif=0.1437
.param rlo=300 clo=320f alo=0.2227 hd3=0.005

* SUPPLY
* Every mix2 current flows through the coils, so vtank reads the block's supply current
vdd vdd 0 {vdd}
vtank vdd vdd_tank 0

* BIAS
xbias vdd 0 ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias
xlo ib_lo ib_lo 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbb ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u ng=1
xm1 ib_m1 ib_m1 0 0 sg13_lv_nmos w=2u l=1u ng=1

* QUADRATURE IF FROM MIX1
* The sources ramp up over 4 ns, because a cosine that steps at zero leaves an offset behind the couplings.
bifip ifi_p_s 0 v = {aif}*min(time/4n, 1)*cos(2*pi*fif*time)
bifin ifi_n_s 0 v = {-aif}*min(time/4n, 1)*cos(2*pi*fif*time)
bifqp ifq_p_s 0 v = {aif}*min(time/4n, 1)*sin(2*pi*fif*time)
bifqn ifq_n_s 0 v = {-aif}*min(time/4n, 1)*sin(2*pi*fif*time)
rifip ifi_p_s ifi_p {rif}
rifin ifi_n_s ifi_n {rif}
rifqp ifq_p_s ifq_p {rif}
rifqn ifq_n_s ifq_n {rif}
cifip ifi_p 0 {cif}
cifin ifi_n 0 {cif}
cifqp ifq_p 0 {cif}
cifqn ifq_n 0 {cif}
vifip ifi_p ifi_p_load 0

* QUADRATURE LO FROM LOBUF
bloip loi_p_s 0 v = {alo}*min(time/4n, 1)*(cos(2*pi*flo*time)+{hd3}*cos(6*pi*flo*time))
bloin loi_n_s 0 v = {-alo}*min(time/4n, 1)*(cos(2*pi*flo*time)+{hd3}*cos(6*pi*flo*time))
bloqp loq_p_s 0 v = {alo}*min(time/4n, 1)*(sin(2*pi*flo*time)-{hd3}*sin(6*pi*flo*time))
bloqn loq_n_s 0 v = {-alo}*min(time/4n, 1)*(sin(2*pi*flo*time)-{hd3}*sin(6*pi*flo*time))
rloip loi_p_s loi_p {rlo}
rloin loi_n_s loi_n {rlo}
rloqp loq_p_s loq_p {rlo}
rloqn loq_n_s loq_n {rlo}
cloip loi_p 0 {clo}
cloin loi_n 0 {clo}
cloqp loq_p 0 {clo}
cloqn loq_n 0 {clo}
vloip loi_p loi_p_load 0

* SECOND STAGE
xmix2_in 0 ifi_p_load ifi_n ifq_p ifq_n loi_p_load loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 vdd 0 gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n mix2
xtank vdd_tank rf_p rf_n out_p out_n tank

* PA INPUT, 100 OHM DIFFERENTIAL
rloadp out_p 0 50
rloadn out_n 0 50

* THRESHOLD PROBES
.include threshold_probes.inc

* Trapezoidal steps of 1/64 of an LO period, as in tx
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* One baseband period settles the couplings, the second is sampled
tran 13.0208e-12 106.67e-9 50e-9 13.0208e-12
let out_p = v(out_p)
let out_n = v(out_n)
let idd = i(vtank)
let if_node = v(ifi_p)
let if_load = i(vifip)
let lo_node = v(loi_p)
let lo_load = i(vloip)
let vdd = v(vdd)
let gu1 = v(gu1)
let gu2 = v(gu2)
let gu3 = v(gu3)
let gu4 = v(gu4)
let gu5 = v(gu5)
let gu6 = v(gu6)
let gu7 = v(gu7)
let gu8 = v(gu8)
let gl1 = v(gl1)
let gl2 = v(gl2)
let gl3 = v(gl3)
let gl4 = v(gl4)
let tail_i1 = v(xmix2.tail_i1)
let tail_i2 = v(xmix2.tail_i2)
let tail_q1 = v(xmix2.tail_q1)
let tail_q2 = v(xmix2.tail_q2)
let casc_ip = v(xmix2.casc_ip)
let casc_in = v(xmix2.casc_in)
let casc_qp = v(xmix2.casc_qp)
let casc_qn = v(xmix2.casc_qn)
let rf_p = v(rf_p)
let rf_n = v(rf_n)
let pa0 = v(pa0)
let pa1 = v(pa1)
let pa2 = v(pa2)
let pa3 = v(pa3)
let pa4 = v(pa4)
let sa0 = v(sa0)
let sa1 = v(sa1)
let sa2 = v(sa2)
let sa3 = v(sa3)
let sa4 = v(sa4)
let pc0 = v(pc0)
let pc1 = v(pc1)
let pc2 = v(pc2)
let pc3 = v(pc3)
let pc4 = v(pc4)
let sc0 = v(sc0)
let sc1 = v(sc1)
let sc2 = v(sc2)
let sc3 = v(sc3)
let sc4 = v(sc4)
wrdata mix2_block.dat out_p out_n idd if_node if_load lo_node lo_load vdd gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 tail_i1 tail_i2 tail_q1 tail_q2 casc_ip casc_in casc_qp casc_qn rf_p rf_n pa0 pa1 pa2 pa3 pa4 sa0 sa1 sa2 sa3 sa4 pc0 pc1 pc2 pc3 pc4 sc0 sc1 sc2 sc3 sc4
.endc
.end
