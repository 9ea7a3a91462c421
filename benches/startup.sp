Start-up of the bias block from a supply ramp, with the whole modulator as its load
.include ../design/modulator.spice

.param vdd=1.2 ramp_us=100 vbb=0.8
.param iref_design=50u
.csparam iref_design={iref_design}

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* LO PINS AT REST, BASEBAND AT ITS COMMON MODE FROM THE START
rloip lo_ip 0 50
rloin lo_in 0 50
rloqp lo_qp 0 50
rloqn lo_qn 0 50
vbb bb_s 0 {vbb}
rbbip bb_s bb_ip 50
rbbin bb_s bb_in 50
rbbqp bb_s bb_qp 50
rbbqn bb_s bb_qn 50

xdut vdd 0 lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn out_p out_n modulator
rloadp out_p 0 50
rloadn out_n 0 50

.option method=gear reltol=1e-4
* The maximum step is a thousandth of the ramp, but never under 10 ns. The slow ramp then takes about 1300
* steps instead of 12000, and the fast ramp runs as before.
.tran 10n {ramp_us*1u+20u} 0 {max(10n, ramp_us*1n)} uic

.control
set num_threads=1
* The core current is read from XM2 itself, so the figure does not follow the corner of XR1
save v(vdd) @n.xdut.xbias.xm2.nsg13_lv_nmos[ids]
run
let iref = @n.xdut.xbias.xm2.nsg13_lv_nmos[ids]
let design = iref_design + 0*time
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) iref design
.endc
.end
