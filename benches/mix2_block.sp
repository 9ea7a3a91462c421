Second stage alone, square-law check at the planned IF and LO levels

.include ../design/bias.spice
.include ../design/mix2_in.spice
.include ../design/mix2.spice
.include ../design/tank.spice

.param vdd=1.2
.param flo=1.2e9 fbb=18.75e6 fif={flo+fbb}
* Source levels that give about 0.5 C' of IF and 1.0 C' of LO at the gates
.param aif=0.07 alo=0.13

vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias
xlo ib_lo ib_lo 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbb ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u ng=1
xm1 ib_m1 ib_m1 0 0 sg13_lv_nmos w=2u l=1u ng=1

* QUADRATURE IF THROUGH 300 OHM, THE FIRST STAGE'S LOAD
bifip ifi_p_s 0 v = {aif}*min(time/4n, 1)*cos(2*pi*fif*time)
bifin ifi_n_s 0 v = {-aif}*min(time/4n, 1)*cos(2*pi*fif*time)
bifqp ifq_p_s 0 v = {aif}*min(time/4n, 1)*sin(2*pi*fif*time)
bifqn ifq_n_s 0 v = {-aif}*min(time/4n, 1)*sin(2*pi*fif*time)
rifip ifi_p_s ifi_p 300
rifin ifi_n_s ifi_n 300
rifqp ifq_p_s ifq_p 300
rifqn ifq_n_s ifq_n 300

* QUADRATURE LO THROUGH 150 OHM, THE LO BUFFER'S LOAD
bloip loi_p_s 0 v = {alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloin loi_n_s 0 v = {-alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloqp loq_p_s 0 v = {alo}*min(time/4n, 1)*sin(2*pi*flo*time)
bloqn loq_n_s 0 v = {-alo}*min(time/4n, 1)*sin(2*pi*flo*time)
rloip loi_p_s loi_p 150
rloin loi_n_s loi_n 150
rloqp loq_p_s loq_p 150
rloqn loq_n_s loq_n 150

xmix2_in 0 ifi_p ifi_n ifq_p ifq_n loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 0 gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n mix2
xtank vdd rf_p rf_n out_p out_n tank

rloadp out_p 0 50
rloadn out_n 0 50

* Transimpedance probe, open in the transient
iprobe rf_n rf_p dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print @n.xmix2.xmt1.nsg13_lv_nmos[ids] @n.xmix2.xmt1.nsg13_lv_nmos[gm] @n.xmix2.xmu1.nsg13_lv_nmos[gm]
alter @iprobe[acmag]=1
ac lin 1 2418.75e6 2418.75e6
let zt_re = real(v(out_p)-v(out_n))
let zt_im = imag(v(out_p)-v(out_n))
print zt_re zt_im
alter @iprobe[acmag]=0
tran 6.5104e-12 160e-9 0 6.5104e-12
linearize v(out_p) v(out_n) v(gu1) v(gu2) v(gl1) v(gl2)
let out_p = v(out_p)
let out_n = v(out_n)
let gate_if = v(gu1)-v(gu2)
let gate_lo = v(gl1)-v(gl2)
wrdata mix2_block.dat out_p out_n gate_if gate_lo
.endc
.end
