Two-step modulator, single tone into 100 ohm

.include ../design/modulator.spice

.param vdd=1.2
.param flo=1.2e9 fbb=18.75e6
.param alo=0.15 abb=0.1 vbb=0.8
.param period={1/fbb}

* SUPPLY
vdd vdd 0 {vdd}

* QUADRATURE LO, 50 OHM
* The LO amplitude ramps up over 4 ns, because a cosine that steps at zero leaves a slow offset behind
* the input coupling capacitors.
bloip lo_ip_s 0 v = {alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloin lo_in_s 0 v = {-alo}*min(time/4n, 1)*cos(2*pi*flo*time)
bloqp lo_qp_s 0 v = {alo}*min(time/4n, 1)*sin(2*pi*flo*time)
bloqn lo_qn_s 0 v = {-alo}*min(time/4n, 1)*sin(2*pi*flo*time)
rloip lo_ip_s lo_ip 50
rloin lo_in_s lo_in 50
rloqp lo_qp_s lo_qp 50
rloqn lo_qn_s lo_qn 50

* BASEBAND TONE, 50 OHM
vbbip bb_ip_s 0 sin({vbb} {abb} {fbb} 0 0 90)
vbbin bb_in_s 0 sin({vbb} {-abb} {fbb} 0 0 90)
vbbqp bb_qp_s 0 sin({vbb} {abb} {fbb} 0 0 0)
vbbqn bb_qn_s 0 sin({vbb} {-abb} {fbb} 0 0 0)
rbbip bb_ip_s bb_ip 50
rbbin bb_in_s bb_in 50
rbbqp bb_qp_s bb_qp 50
rbbqn bb_qn_s bb_qn 50

xdut vdd 0 lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn out_p out_n modulator

* PA INPUT, 100 OHM DIFFERENTIAL
rloadp out_p 0 50
rloadn out_n 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Two baseband periods settle the coupling networks, the third is sampled
tran 6.5104e-12 160e-9 0 6.5104e-12
linearize v(vdd) v(out_p) v(out_n) v(xdut.gu1) v(xdut.rf_p) v(xdut.rf_n) i(vdd)
let rcoil = @r.xdut.xtank.xcoil_p.r1[resistance]
let out_p = v(out_p)
let out_n = v(out_n)
let gate_if = v(xdut.gu1)
let idd = -i(vdd)
let mix2_dc = (2*v(vdd) - v(xdut.rf_p) - v(xdut.rf_n))/rcoil
wrdata tx.dat out_p out_n gate_if idd mix2_dc
.endc
.end
