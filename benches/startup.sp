Start-up of the bias block from a supply ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../design/bias.spice

.param vdd=1.2 ramp_us=100
.param iref_design=50u
* XR1 of the bias block at tt, 27 C (rppd w=1u l=18.4u). The core current is read off its voltage.
.param rcore=4800
.csparam iref_design={iref_design}
.csparam rcore={rcore}

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* BIAS BLOCK AND RECEIVERS
xbias vdd 0 ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias
xlo ib_lo ib_lo 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbb ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u ng=1
xm1 ib_m1 ib_m1 0 0 sg13_lv_nmos w=2u l=1u ng=1

.option method=gear reltol=1e-4
.tran 10n {ramp_us*1u+20u} 0 10n uic

.control
run
let iref = v(xbias.nsrc)/rcore
let design = iref_design + 0*time
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) iref design
.endc
.end
