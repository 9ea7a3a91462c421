Baseband transconductor into mix1, quadrature tone through 50 ohm

.include ../design/bias.spice
.include ../design/bbgm.spice
.include ../design/mix1.spice

.param vdd=1.2
.param fbb=18.75e6 abb=0.1 vbb=0.8

vdd vdd 0 {vdd}

* BASEBAND TONE, 50 OHM
vbbip bb_ip_s 0 sin({vbb} {abb} {fbb} 0 0 90)
vbbin bb_in_s 0 sin({vbb} {-abb} {fbb} 0 0 90)
vbbqp bb_qp_s 0 sin({vbb} {abb} {fbb} 0 0 0)
vbbqn bb_qn_s 0 sin({vbb} {-abb} {fbb} 0 0 0)
rbbip bb_ip_s bb_ip 50
rbbin bb_in_s bb_in 50
rbbqp bb_qp_s bb_qp 50
rbbqn bb_qn_s bb_qn 50

xbias vdd 0 ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias
xdut vdd 0 bb_ip bb_in bb_qp bb_qn bbi_p bbi_n bbq_p bbq_n vcm1 ib_bb bbgm

* LOBUF REFERENCE DIODE
xlo ib_lo ib_lo 0 0 sg13_lv_nmos w=10u l=0.2u ng=1

* MIX1
* The LO ports are grounded, which is an AC ground for the LO couplings as lobuf's outputs are
xmix1 vdd 0 0 0 0 0 bbi_p bbi_n bbq_p bbq_n ifi_p ifi_n ifq_p ifq_n ib_m1 mix1

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
+ @n.xdut.xmti1.nsg13_lv_nmos[vds] @n.xdut.xmti1.nsg13_lv_nmos[vdss]
+ @n.xdut.xmti2.nsg13_lv_nmos[vds] @n.xdut.xmti2.nsg13_lv_nmos[vdss]
+ @n.xdut.xmtq1.nsg13_lv_nmos[vds] @n.xdut.xmtq1.nsg13_lv_nmos[vdss]
+ @n.xdut.xmtq2.nsg13_lv_nmos[vds] @n.xdut.xmtq2.nsg13_lv_nmos[vdss]
* Two baseband periods settle the loops, the third is sampled
tran 50p 160n 0 50p
let bb_ip = v(bb_ip)
let bb_in = v(bb_in)
let bb_qp = v(bb_qp)
let bb_qn = v(bb_qn)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
let margin_ip = @n.xdut.xmti1.nsg13_lv_nmos[vds] - @n.xdut.xmti1.nsg13_lv_nmos[vdss]
let margin_in = @n.xdut.xmti2.nsg13_lv_nmos[vds] - @n.xdut.xmti2.nsg13_lv_nmos[vdss]
let margin_qp = @n.xdut.xmtq1.nsg13_lv_nmos[vds] - @n.xdut.xmtq1.nsg13_lv_nmos[vdss]
let margin_qn = @n.xdut.xmtq2.nsg13_lv_nmos[vds] - @n.xdut.xmtq2.nsg13_lv_nmos[vdss]
wrdata bbgm.dat bb_ip bb_in bb_qp bb_qn bbi_p bbi_n bbq_p bbq_n margin_ip margin_in margin_qp margin_qn
.endc
.end
