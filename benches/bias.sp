Bias block from its supply, each current output into the reference diode of its receiving block

.include ../design/bias.spice

.param vdd=1.2
.param design_lo=50u design_bb=50u design_m1=62.4u
.csparam lo_design={design_lo}
.csparam bb_design={design_bb}
.csparam m1_design={design_m1}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1u {vdd})

xbias vdd 0 ib_lo ib_bb ib_m1 vcm1 vg2u vg2l bias

* RECEIVING DIODES
* lobuf XMB, bbgm XMB0 and mix1 XMREF with its drain resistor, each behind a sense source
vsense_lo ib_lo diode_lo 0
xdiode_lo diode_lo diode_lo 0 0 sg13_lv_nmos w=10u l=0.2u ng=1
vsense_bb ib_bb diode_bb 0
xdiode_bb diode_bb diode_bb 0 0 sg13_lv_nmos w=10u l=1u ng=2
vsense_m1 ib_m1 diode_m1 0
xdiode_m1 diode_m1_drain diode_m1 0 0 sg13_lv_nmos w=16u l=0.5u ng=2
xdrop_m1 diode_m1 diode_m1_drain 0 rhigh w=2u l=3u b=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsense_lo) i(vsense_bb) i(vsense_m1) i(vdd) @n.xbias.xm2.nsg13_lv_nmos[ids]
* A transient from zero supply, so the core takes the state that its start-up gives it
tran 10n 10u 0 10n uic
let ib_lo = i(vsense_lo)
let ib_bb = i(vsense_bb)
let ib_m1 = i(vsense_m1)
let core = @n.xbias.xm2.nsg13_lv_nmos[ids]
let idd = -i(vdd)
let design_lo = lo_design + 0*time
let design_bb = bb_design + 0*time
let design_m1 = m1_design + 0*time
set wr_singlescale
set wr_vecnames
wrdata bias.dat ib_lo ib_bb ib_m1 core idd design_lo design_bb design_m1
.endc
.end
