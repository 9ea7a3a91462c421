First stage with its real bias, driven as lobuf and bbgm drive it, into the real second stage and 100 ohm

.include ../design/bias.spice
.include ../design/mix1.spice
.include ../design/mix2_in.spice
.include ../design/mix2.spice
.include ../design/tank.spice
.include ../design/coil.spice

.param vdd=1.2
.param flo=1.2e9 fbb=18.75e6 fif={flo+fbb}
* lobuf's output resistance per side. The open-circuit level alo is set before the transient so that each LO
* node carries 0.16 V peak under its real load.
.param rlo=450 alo=0.24 lo_node=0.16
.csparam flo={flo}
.csparam fif={fif}
.csparam lo_node={lo_node}
* bbgm's output resistance per side, and its 81 mV per side at tt for the 200 mV differential input tone
.param rbb=1050 abb=0.081

vdd vdd 0 {vdd}
* mix1 has its own supply source, so that its current can be read
vdd_mix1 vdd_mix1 0 {vdd}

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
rbbip bbi_p_s bbi_p {rbb}
rbbin bbi_n_s bbi_n {rbb}
rbbqp bbq_p_s bbq_p {rbb}
rbbqn bbq_n_s bbq_n {rbb}

xmix1 vdd_mix1 0 loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n ifi_p ifi_n ifq_p ifq_n ib_m1 mix1

* IF SOURCE IMPEDANCE PROBES
* The injections carry no current in the transient and are switched on only for the IF impedance run
vifip ifi_p ifi_p_load 0
vifin ifi_n ifi_n_load 0
vifqp ifq_p ifq_p_load 0
vifqn ifq_n ifq_n_load 0
iifip 0 ifi_p dc 0 ac 0 0
iifin 0 ifi_n dc 0 ac 0 180
iifqp 0 ifq_p dc 0 ac 0 -90
iifqn 0 ifq_n dc 0 ac 0 90

* SECOND STAGE AND LOAD
xmix2_in 0 ifi_p_load ifi_n_load ifq_p_load ifq_n_load loi_p loi_n loq_p loq_n vg2u vg2l gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 mix2_in
xmix2 vdd 0 gu1 gu2 gu3 gu4 gu5 gu6 gu7 gu8 gl1 gl2 gl3 gl4 rf_p rf_n mix2
xtank vdd rf_p rf_n out_p out_n tank
rloadp out_p 0 50
rloadn out_n 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* Quad B rests at t = 0, where its baseband sine and the LO ramp are both zero
let overdrive_v = 2*@n.xmix1.xmb1.nsg13_lv_nmos[ids]/@n.xmix1.xmb1.nsg13_lv_nmos[gm]
let vcm1_v = v(vcm1)
let tail_v = v(xmix1.tail)
let tail_ma = @n.xmix1.xmtail.nsg13_lv_nmos[ids]*1e3
print overdrive_v vcm1_v tail_v tail_ma
ac lin 1 $&flo $&flo
let lo_open = lo_node/mag(v(loi_p))
print lo_open
alterparam alo = $&lo_open
reset
save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(gu1) v(loi_p) v(xmix1.ga1) i(vdd_mix1)
+ @n.xmix1.xma1.nsg13_lv_nmos[ids] @n.xmix1.xma2.nsg13_lv_nmos[ids] @n.xmix1.xma3.nsg13_lv_nmos[ids]
+ @n.xmix1.xma4.nsg13_lv_nmos[ids] @n.xmix1.xmb1.nsg13_lv_nmos[ids] @n.xmix1.xmb2.nsg13_lv_nmos[ids]
+ @n.xmix1.xmb3.nsg13_lv_nmos[ids] @n.xmix1.xmb4.nsg13_lv_nmos[ids] @n.xmix1.xmc1.nsg13_lv_nmos[ids]
+ @n.xmix1.xmc2.nsg13_lv_nmos[ids] @n.xmix1.xmc3.nsg13_lv_nmos[ids] @n.xmix1.xmc4.nsg13_lv_nmos[ids]
+ @n.xmix1.xmd1.nsg13_lv_nmos[ids] @n.xmix1.xmd2.nsg13_lv_nmos[ids] @n.xmix1.xmd3.nsg13_lv_nmos[ids]
+ @n.xmix1.xmd4.nsg13_lv_nmos[ids]
+ @n.xmix1.xma1.nsg13_lv_nmos[vds] @n.xmix1.xma1.nsg13_lv_nmos[vdss] @n.xmix1.xma2.nsg13_lv_nmos[vds]
+ @n.xmix1.xma2.nsg13_lv_nmos[vdss] @n.xmix1.xma3.nsg13_lv_nmos[vds] @n.xmix1.xma3.nsg13_lv_nmos[vdss]
+ @n.xmix1.xma4.nsg13_lv_nmos[vds] @n.xmix1.xma4.nsg13_lv_nmos[vdss] @n.xmix1.xmb1.nsg13_lv_nmos[vds]
+ @n.xmix1.xmb1.nsg13_lv_nmos[vdss] @n.xmix1.xmb2.nsg13_lv_nmos[vds] @n.xmix1.xmb2.nsg13_lv_nmos[vdss]
+ @n.xmix1.xmb3.nsg13_lv_nmos[vds] @n.xmix1.xmb3.nsg13_lv_nmos[vdss] @n.xmix1.xmb4.nsg13_lv_nmos[vds]
+ @n.xmix1.xmb4.nsg13_lv_nmos[vdss] @n.xmix1.xmc1.nsg13_lv_nmos[vds] @n.xmix1.xmc1.nsg13_lv_nmos[vdss]
+ @n.xmix1.xmc2.nsg13_lv_nmos[vds] @n.xmix1.xmc2.nsg13_lv_nmos[vdss] @n.xmix1.xmc3.nsg13_lv_nmos[vds]
+ @n.xmix1.xmc3.nsg13_lv_nmos[vdss] @n.xmix1.xmc4.nsg13_lv_nmos[vds] @n.xmix1.xmc4.nsg13_lv_nmos[vdss]
+ @n.xmix1.xmd1.nsg13_lv_nmos[vds] @n.xmix1.xmd1.nsg13_lv_nmos[vdss] @n.xmix1.xmd2.nsg13_lv_nmos[vds]
+ @n.xmix1.xmd2.nsg13_lv_nmos[vdss] @n.xmix1.xmd3.nsg13_lv_nmos[vds] @n.xmix1.xmd3.nsg13_lv_nmos[vdss]
+ @n.xmix1.xmd4.nsg13_lv_nmos[vds] @n.xmix1.xmd4.nsg13_lv_nmos[vdss] @n.xmix1.xmtail.nsg13_lv_nmos[vds]
+ @n.xmix1.xmtail.nsg13_lv_nmos[vdss] @n.xmix1.xmpi1.nsg13_lv_pmos[vds] @n.xmix1.xmpi1.nsg13_lv_pmos[vdss]
+ @n.xmix1.xmpi2.nsg13_lv_pmos[vds] @n.xmix1.xmpi2.nsg13_lv_pmos[vdss] @n.xmix1.xmpq1.nsg13_lv_pmos[vds]
+ @n.xmix1.xmpq1.nsg13_lv_pmos[vdss] @n.xmix1.xmpq2.nsg13_lv_pmos[vds] @n.xmix1.xmpq2.nsg13_lv_pmos[vdss]
* Two baseband periods settle the couplings and the common-mode loops, the third is sampled
tran 6.5104e-12 160e-9 0 6.5104e-12
linearize
let ifi_p = v(ifi_p)
let ifi_n = v(ifi_n)
let ifq_p = v(ifq_p)
let ifq_n = v(ifq_n)
let gate_if = v(gu1)
let lo = v(loi_p)
let gate_lo = v(xmix1.ga1)
let idd = -i(vdd_mix1)
let ids_a1 = @n.xmix1.xma1.nsg13_lv_nmos[ids]
let ids_a2 = @n.xmix1.xma2.nsg13_lv_nmos[ids]
let ids_a3 = @n.xmix1.xma3.nsg13_lv_nmos[ids]
let ids_a4 = @n.xmix1.xma4.nsg13_lv_nmos[ids]
let ids_b1 = @n.xmix1.xmb1.nsg13_lv_nmos[ids]
let ids_b2 = @n.xmix1.xmb2.nsg13_lv_nmos[ids]
let ids_b3 = @n.xmix1.xmb3.nsg13_lv_nmos[ids]
let ids_b4 = @n.xmix1.xmb4.nsg13_lv_nmos[ids]
let ids_c1 = @n.xmix1.xmc1.nsg13_lv_nmos[ids]
let ids_c2 = @n.xmix1.xmc2.nsg13_lv_nmos[ids]
let ids_c3 = @n.xmix1.xmc3.nsg13_lv_nmos[ids]
let ids_c4 = @n.xmix1.xmc4.nsg13_lv_nmos[ids]
let ids_d1 = @n.xmix1.xmd1.nsg13_lv_nmos[ids]
let ids_d2 = @n.xmix1.xmd2.nsg13_lv_nmos[ids]
let ids_d3 = @n.xmix1.xmd3.nsg13_lv_nmos[ids]
let ids_d4 = @n.xmix1.xmd4.nsg13_lv_nmos[ids]
* PSP gives PMOS Vds and Vdsat as magnitudes, so one difference serves both kinds
let sat_a1 = @n.xmix1.xma1.nsg13_lv_nmos[vds] - @n.xmix1.xma1.nsg13_lv_nmos[vdss]
let sat_a2 = @n.xmix1.xma2.nsg13_lv_nmos[vds] - @n.xmix1.xma2.nsg13_lv_nmos[vdss]
let sat_a3 = @n.xmix1.xma3.nsg13_lv_nmos[vds] - @n.xmix1.xma3.nsg13_lv_nmos[vdss]
let sat_a4 = @n.xmix1.xma4.nsg13_lv_nmos[vds] - @n.xmix1.xma4.nsg13_lv_nmos[vdss]
let sat_b1 = @n.xmix1.xmb1.nsg13_lv_nmos[vds] - @n.xmix1.xmb1.nsg13_lv_nmos[vdss]
let sat_b2 = @n.xmix1.xmb2.nsg13_lv_nmos[vds] - @n.xmix1.xmb2.nsg13_lv_nmos[vdss]
let sat_b3 = @n.xmix1.xmb3.nsg13_lv_nmos[vds] - @n.xmix1.xmb3.nsg13_lv_nmos[vdss]
let sat_b4 = @n.xmix1.xmb4.nsg13_lv_nmos[vds] - @n.xmix1.xmb4.nsg13_lv_nmos[vdss]
let sat_c1 = @n.xmix1.xmc1.nsg13_lv_nmos[vds] - @n.xmix1.xmc1.nsg13_lv_nmos[vdss]
let sat_c2 = @n.xmix1.xmc2.nsg13_lv_nmos[vds] - @n.xmix1.xmc2.nsg13_lv_nmos[vdss]
let sat_c3 = @n.xmix1.xmc3.nsg13_lv_nmos[vds] - @n.xmix1.xmc3.nsg13_lv_nmos[vdss]
let sat_c4 = @n.xmix1.xmc4.nsg13_lv_nmos[vds] - @n.xmix1.xmc4.nsg13_lv_nmos[vdss]
let sat_d1 = @n.xmix1.xmd1.nsg13_lv_nmos[vds] - @n.xmix1.xmd1.nsg13_lv_nmos[vdss]
let sat_d2 = @n.xmix1.xmd2.nsg13_lv_nmos[vds] - @n.xmix1.xmd2.nsg13_lv_nmos[vdss]
let sat_d3 = @n.xmix1.xmd3.nsg13_lv_nmos[vds] - @n.xmix1.xmd3.nsg13_lv_nmos[vdss]
let sat_d4 = @n.xmix1.xmd4.nsg13_lv_nmos[vds] - @n.xmix1.xmd4.nsg13_lv_nmos[vdss]
let sat_tail = @n.xmix1.xmtail.nsg13_lv_nmos[vds] - @n.xmix1.xmtail.nsg13_lv_nmos[vdss]
let sat_pi1 = @n.xmix1.xmpi1.nsg13_lv_pmos[vds] - @n.xmix1.xmpi1.nsg13_lv_pmos[vdss]
let sat_pi2 = @n.xmix1.xmpi2.nsg13_lv_pmos[vds] - @n.xmix1.xmpi2.nsg13_lv_pmos[vdss]
let sat_pq1 = @n.xmix1.xmpq1.nsg13_lv_pmos[vds] - @n.xmix1.xmpq1.nsg13_lv_pmos[vdss]
let sat_pq2 = @n.xmix1.xmpq2.nsg13_lv_pmos[vds] - @n.xmix1.xmpq2.nsg13_lv_pmos[vdss]
wrdata mix1.dat ifi_p ifi_n ifq_p ifq_n gate_if lo gate_lo idd ids_a1 ids_a2 ids_a3 ids_a4 ids_b1 ids_b2 ids_b3 ids_b4
+ ids_c1 ids_c2 ids_c3 ids_c4 ids_d1 ids_d2 ids_d3 ids_d4
+ sat_a1 sat_a2 sat_a3 sat_a4 sat_b1 sat_b2 sat_b3 sat_b4 sat_c1 sat_c2
+ sat_c3 sat_c4 sat_d1 sat_d2 sat_d3 sat_d4 sat_tail sat_pi1 sat_pi2 sat_pq1 sat_pq2

* IF SOURCE IMPEDANCE
* Taken at the operating point with the LO off, with the IF injected at all four nodes as the real IF turns.
* The current into mix2_in is subtracted, which leaves mix1's own output admittance per side at ifi_p.
alter @vacip[acmag]=0
alter @vacin[acmag]=0
alter @vacqp[acmag]=0
alter @vacqn[acmag]=0
alter @iifip[acmag]=1
alter @iifin[acmag]=1
alter @iifqp[acmag]=1
alter @iifqn[acmag]=1
save i(vifip)
ac lin 1 $&fif $&fif
let admittance = (1 - i(vifip))/v(ifi_p)
let if_source_ohm = 1/real(admittance)
let if_source_ff = imag(admittance)/(2*pi*fif)*1e15
print if_source_ohm if_source_ff
.endc
.end
