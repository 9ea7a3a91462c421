Baseband transconductor into copies of its mix1 gate loads, quadrature tone through 50 ohm

.include ../design/bias.spice
.include ../design/bbgm.spice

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

* MIX1 GATE COPIES
* Sixteen gates as in mix1, each fed through its 10 kohm resistor. The LO couplings go to ground and the IF
* couplings to vdd, the baseband level of the nodes that drive them. Drains go to vdd, sources to a copy of
* the shared tail.
xra1 bbi_p ga1 0 rppd w=0.5u l=19u b=0
xra2 bbi_n ga2 0 rppd w=0.5u l=19u b=0
xra3 bbi_n ga3 0 rppd w=0.5u l=19u b=0
xra4 bbi_p ga4 0 rppd w=0.5u l=19u b=0
xrb1 bbq_p gb1 0 rppd w=0.5u l=19u b=0
xrb2 bbq_n gb2 0 rppd w=0.5u l=19u b=0
xrb3 bbq_n gb3 0 rppd w=0.5u l=19u b=0
xrb4 bbq_p gb4 0 rppd w=0.5u l=19u b=0
xrc1 bbi_p gc1 0 rppd w=0.5u l=19u b=0
xrc2 bbi_n gc2 0 rppd w=0.5u l=19u b=0
xrc3 bbi_n gc3 0 rppd w=0.5u l=19u b=0
xrc4 bbi_p gc4 0 rppd w=0.5u l=19u b=0
xrd1 bbq_p gd1 0 rppd w=0.5u l=19u b=0
xrd2 bbq_n gd2 0 rppd w=0.5u l=19u b=0
xrd3 bbq_n gd3 0 rppd w=0.5u l=19u b=0
xrd4 bbq_p gd4 0 rppd w=0.5u l=19u b=0
xca1 0 ga1 cap_cmim w=7.49u l=7.49u
xca2 0 ga2 cap_cmim w=7.49u l=7.49u
xca3 0 ga3 cap_cmim w=7.49u l=7.49u
xca4 0 ga4 cap_cmim w=7.49u l=7.49u
xcb1 0 gb1 cap_cmim w=7.49u l=7.49u
xcb2 0 gb2 cap_cmim w=7.49u l=7.49u
xcb3 0 gb3 cap_cmim w=7.49u l=7.49u
xcb4 0 gb4 cap_cmim w=7.49u l=7.49u
xcc1 0 gc1 cap_cmim w=7.49u l=7.49u
xcc2 0 gc2 cap_cmim w=7.49u l=7.49u
xcc3 0 gc3 cap_cmim w=7.49u l=7.49u
xcc4 0 gc4 cap_cmim w=7.49u l=7.49u
xcd1 0 gd1 cap_cmim w=7.49u l=7.49u
xcd2 0 gd2 cap_cmim w=7.49u l=7.49u
xcd3 0 gd3 cap_cmim w=7.49u l=7.49u
xcd4 0 gd4 cap_cmim w=7.49u l=7.49u
xna1 vdd ga1 cap_cmim w=4.23u l=4.23u
xna2 vdd ga2 cap_cmim w=4.23u l=4.23u
xna3 vdd ga3 cap_cmim w=4.23u l=4.23u
xna4 vdd ga4 cap_cmim w=4.23u l=4.23u
xnb1 vdd gb1 cap_cmim w=4.23u l=4.23u
xnb2 vdd gb2 cap_cmim w=4.23u l=4.23u
xnb3 vdd gb3 cap_cmim w=4.23u l=4.23u
xnb4 vdd gb4 cap_cmim w=4.23u l=4.23u
xnc1 vdd gc1 cap_cmim w=4.23u l=4.23u
xnc2 vdd gc2 cap_cmim w=4.23u l=4.23u
xnc3 vdd gc3 cap_cmim w=4.23u l=4.23u
xnc4 vdd gc4 cap_cmim w=4.23u l=4.23u
xnd1 vdd gd1 cap_cmim w=4.23u l=4.23u
xnd2 vdd gd2 cap_cmim w=4.23u l=4.23u
xnd3 vdd gd3 cap_cmim w=4.23u l=4.23u
xnd4 vdd gd4 cap_cmim w=4.23u l=4.23u
xma1 vdd ga1 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xma2 vdd ga2 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xma3 vdd ga3 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xma4 vdd ga4 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmb1 vdd gb1 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmb2 vdd gb2 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmb3 vdd gb3 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmb4 vdd gb4 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmc1 vdd gc1 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmc2 vdd gc2 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmc3 vdd gc3 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmc4 vdd gc4 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmd1 vdd gd1 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmd2 vdd gd2 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmd3 vdd gd3 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmd4 vdd gd4 tail 0 sg13_lv_nmos w=56u l=0.3u ng=7
xmref reference_drain ib_m1 0 0 sg13_lv_nmos w=16u l=0.5u ng=2
xrs ib_m1 reference_drain 0 rhigh w=2u l=3u b=0
xmtail tail ib_m1 0 0 sg13_lv_nmos w=3392u l=0.5u ng=424
xcwt tail 0 cparasitic c=26f
xcwa1 ga1 0 cparasitic c=8f
xcwa2 ga2 0 cparasitic c=8f
xcwa3 ga3 0 cparasitic c=8f
xcwa4 ga4 0 cparasitic c=8f
xcwb1 gb1 0 cparasitic c=8f
xcwb2 gb2 0 cparasitic c=8f
xcwb3 gb3 0 cparasitic c=8f
xcwb4 gb4 0 cparasitic c=8f
xcwc1 gc1 0 cparasitic c=8f
xcwc2 gc2 0 cparasitic c=8f
xcwc3 gc3 0 cparasitic c=8f
xcwc4 gc4 0 cparasitic c=8f
xcwd1 gd1 0 cparasitic c=8f
xcwd2 gd2 0 cparasitic c=8f
xcwd3 gd3 0 cparasitic c=8f
xcwd4 gd4 0 cparasitic c=8f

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
