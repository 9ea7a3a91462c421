LO buffer into copies of its mix1 gates and into the real second stage, quadrature tone through 50 ohm

.include ../design/bias.spice
.include ../design/lobuf.spice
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

* MIX1 GATE COPIES
* Sixteen gates as in mix1, each with its LO coupling, its bias resistor to vcm1 (the DC level of the
* baseband) and its IF coupling. Drains and IF couplings go to vdd, sources to a copy of the shared tail.
xca1 loi_p ga1 cap_cmim w=7.49u l=7.49u
xca2 loi_n ga2 cap_cmim w=7.49u l=7.49u
xca3 loi_p ga3 cap_cmim w=7.49u l=7.49u
xca4 loi_n ga4 cap_cmim w=7.49u l=7.49u
xcb1 loq_p gb1 cap_cmim w=7.49u l=7.49u
xcb2 loq_n gb2 cap_cmim w=7.49u l=7.49u
xcb3 loq_p gb3 cap_cmim w=7.49u l=7.49u
xcb4 loq_n gb4 cap_cmim w=7.49u l=7.49u
xcc1 loq_p gc1 cap_cmim w=7.49u l=7.49u
xcc2 loq_n gc2 cap_cmim w=7.49u l=7.49u
xcc3 loq_p gc3 cap_cmim w=7.49u l=7.49u
xcc4 loq_n gc4 cap_cmim w=7.49u l=7.49u
xcd1 loi_p gd1 cap_cmim w=7.49u l=7.49u
xcd2 loi_n gd2 cap_cmim w=7.49u l=7.49u
xcd3 loi_p gd3 cap_cmim w=7.49u l=7.49u
xcd4 loi_n gd4 cap_cmim w=7.49u l=7.49u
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
xra1 vcm1 ga1 0 rppd w=0.5u l=19u b=0
xra2 vcm1 ga2 0 rppd w=0.5u l=19u b=0
xra3 vcm1 ga3 0 rppd w=0.5u l=19u b=0
xra4 vcm1 ga4 0 rppd w=0.5u l=19u b=0
xrb1 vcm1 gb1 0 rppd w=0.5u l=19u b=0
xrb2 vcm1 gb2 0 rppd w=0.5u l=19u b=0
xrb3 vcm1 gb3 0 rppd w=0.5u l=19u b=0
xrb4 vcm1 gb4 0 rppd w=0.5u l=19u b=0
xrc1 vcm1 gc1 0 rppd w=0.5u l=19u b=0
xrc2 vcm1 gc2 0 rppd w=0.5u l=19u b=0
xrc3 vcm1 gc3 0 rppd w=0.5u l=19u b=0
xrc4 vcm1 gc4 0 rppd w=0.5u l=19u b=0
xrd1 vcm1 gd1 0 rppd w=0.5u l=19u b=0
xrd2 vcm1 gd2 0 rppd w=0.5u l=19u b=0
xrd3 vcm1 gd3 0 rppd w=0.5u l=19u b=0
xrd4 vcm1 gd4 0 rppd w=0.5u l=19u b=0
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

* SECOND STAGE
* The tail gates load lobuf at their real drain voltage. Copies with their drains on vdd read the LO 0.26 dB
* higher than the whole modulator carries at tt. The IF nodes rest on one source, because this run carries
* no IF.
vif if_rest 0 0.7
xmix2_in 0 if_rest if_rest if_rest if_rest loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 vdd 0 gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n mix2
xtank vdd rf_p rf_n out_p out_n tank
rloadp out_p 0 50
rloadn out_n 0 50

* Trapezoidal steps of 1/64 of an LO period, as in tx
.option method=trap reltol=1e-4
.end
