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

* THRESHOLD PROBES
.include threshold_probes.inc

* Trapezoidal steps of 1/64 of an LO period. Gear damps the 2.4 GHz output at that step and loses 0.25 dB
* of sideband, so it needs steps of half the size and twice the CPU time for the same figures.
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* One baseband period settles the coupling networks, the second is sampled. A third period moved no
* figure by more than 0.01 dB at tt.
tran 13.0208e-12 106.67e-9 50e-9 13.0208e-12
let rcoil = @r.xdut.xtank.xcoil_p.r1[resistance]
let out_p = v(out_p)
let out_n = v(out_n)
let gate_if = v(xdut.gu1)
let node_if = v(xdut.ifi_p)
let idd = -i(vdd)
let mix2_dc = (2*v(vdd) - v(xdut.rf_p) - v(xdut.rf_n))/rcoil
let vdd = v(vdd)
let gu1 = v(xdut.gu1)
let gu2 = v(xdut.gu2)
let gu3 = v(xdut.gu3)
let gu4 = v(xdut.gu4)
let gu5 = v(xdut.gu5)
let gu6 = v(xdut.gu6)
let gu7 = v(xdut.gu7)
let gu8 = v(xdut.gu8)
let gl1 = v(xdut.gl1)
let gl2 = v(xdut.gl2)
let gl3 = v(xdut.gl3)
let gl4 = v(xdut.gl4)
let tail_i1 = v(xdut.xmix2.tail_i1)
let tail_i2 = v(xdut.xmix2.tail_i2)
let tail_q1 = v(xdut.xmix2.tail_q1)
let tail_q2 = v(xdut.xmix2.tail_q2)
let casc_ip = v(xdut.xmix2.casc_ip)
let casc_in = v(xdut.xmix2.casc_in)
let casc_qp = v(xdut.xmix2.casc_qp)
let casc_qn = v(xdut.xmix2.casc_qn)
let rf_p = v(xdut.rf_p)
let rf_n = v(xdut.rf_n)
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
wrdata tx.dat out_p out_n gate_if node_if idd mix2_dc vdd gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 tail_i1 tail_i2 tail_q1 tail_q2 casc_ip casc_in casc_qp casc_qn rf_p rf_n pa0 pa1 pa2 pa3 pa4 sa0 sa1 sa2 sa3 sa4 pc0 pc1 pc2 pc3 pc4 sc0 sc1 sc2 sc3 sc4
.endc
.end
