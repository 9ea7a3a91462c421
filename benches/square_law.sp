Square-law fit of sg13_lv_nmos at the lengths of the multiplier and cascode devices

* Vds of 0.8 V keeps every device saturated up to 0.6 V of overdrive, the top of the fit window
.param vds=0.8

vgs gate 0 0

* DEVICES
* One device for each length in mix1 and mix2, each with its own drain source so that its current can be read.
* The width and finger (5 um) are those of the mix2 tails.
vd013 drain013 0 {vds}
vd030 drain030 0 {vds}
vd035 drain035 0 {vds}
x013 drain013 gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 $ mix2 tails and upper quads
x030 drain030 gate 0 0 sg13_lv_nmos w=10u l=0.3u ng=2 $ mix1 quads
x035 drain035 gate 0 0 sg13_lv_nmos w=10u l=0.35u ng=2 $ mix2 cascodes

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CORNER TEMPERATURE
dc vgs 0 1.3 5m
let id_l013 = -i(vd013)
let id_l030 = -i(vd030)
let id_l035 = -i(vd035)
wrdata square_law.dat id_l013 id_l030 id_l035

* BOTH ENDS OF THE TEMPERATURE RANGE
option temp=-40
dc vgs 0 1.3 5m
let id_l013 = -i(vd013)
let id_l030 = -i(vd030)
let id_l035 = -i(vd035)
wrdata square_law_cold.dat id_l013 id_l030 id_l035

option temp=85
dc vgs 0 1.3 5m
let id_l013 = -i(vd013)
let id_l030 = -i(vd030)
let id_l035 = -i(vd035)
wrdata square_law_hot.dat id_l013 id_l030 id_l035
.endc
.end
