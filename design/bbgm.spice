.subckt bbgm vdd vss bb_ip bb_in bb_qp bb_qn bbi_p bbi_n bbq_p bbq_n vcm1 ib_bb

* BIAS REFERENCE
XMB0 ib_bb ib_bb vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 50 uA diode, gate 0.41 V tt and 0.46 V ss_cold

* I CHANNEL PAIR
* Drains are crossed so that bbi_p - bbi_n follows bb_ip - bb_in in phase.
* At the 0.9 V input crest the drain sits only 20 to 40 mV above triode, so HD3 depends on the output common mode meeting vcm1.
XMI1 bbi_n bb_ip source_ip vss sg13_lv_nmos w=120u l=1u ng=12 $ 0.4 mA in moderate inversion, low Vgs keeps 1/gm small against the degeneration
XMI2 bbi_p bb_in source_in vss sg13_lv_nmos w=120u l=1u ng=12 $ 0.4 mA in moderate inversion, low Vgs keeps 1/gm small against the degeneration
XRDI source_ip source_in vss rppd w=2u l=13.45u b=0 $ 1.78 kohm against the loads sets a gain of 0.87

* I CHANNEL LOADS
XRLI1 vdd bbi_p vss rppd w=12u l=51u b=0 $ 1.11 kohm drops vdd - vcm1 at 0.4 mA, wide for matching
XRLI2 vdd bbi_n vss rppd w=12u l=51u b=0 $ 1.11 kohm drops vdd - vcm1 at 0.4 mA, wide for matching

* I CHANNEL TAILS
* Each side has its own sink, so sink mismatch appears in full at the output. Area and degeneration are spent here first.
XMTI1 source_ip cmfb_i tail_ip vss sg13_lv_nmos w=200u l=2u ng=20 $ 0.4 mA, low Vdsat holds 70 mV margin at the 0.7 V input trough
XMTI2 source_in cmfb_i tail_in vss sg13_lv_nmos w=200u l=2u ng=20 $ 0.4 mA, low Vdsat holds 70 mV margin at the 0.7 V input trough
XRTI1 tail_ip vss vss rppd w=24u l=18u b=0 $ 200 ohm, 80 mV drop roughly halves the sink current mismatch
XRTI2 tail_in vss vss rppd w=24u l=18u b=0 $ 200 ohm, 80 mV drop roughly halves the sink current mismatch

* I CHANNEL COMMON-MODE SENSE
XRSI1 bbi_p sense_i vss rppd w=1u l=77u b=0 $ 20 kohm, light differential load
XRSI2 bbi_n sense_i vss rppd w=1u l=77u b=0 $ 20 kohm, light differential load

* I CHANNEL COMMON-MODE AMPLIFIER
* A mirror OTA is used because the tail gates sit about 0.35 V below vcm1, which would push the input pair of a five-transistor OTA into triode.
XMCI1 mirror_si sense_i pair_i vss sg13_lv_nmos w=12u l=0.5u ng=2 $ short channel for higher Vt, saturated with vcm1 at 0.85 V and vdd at 1.08 V
XMCI2 mirror_ri vcm1 pair_i vss sg13_lv_nmos w=12u l=0.5u ng=2 $ short channel for higher Vt, saturated with vcm1 at 0.85 V and vdd at 1.08 V
XMPI1 mirror_si mirror_si vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 12.5 uA diode, small gate area keeps the mirror pole near 300 MHz
XMPI2 mirror_ri mirror_ri vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ 12.5 uA diode, small gate area keeps the mirror pole near 300 MHz
XMPI3 cmfb_i mirror_si vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ unit copy of the sense side
XMPI4 mirror_ni mirror_ri vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ unit copy of the reference side
XMNI1 mirror_ni mirror_ni vss vss sg13_lv_nmos w=4u l=2u ng=1 $ long channel so that its Vds tracks cmfb_i, which removes most of the systematic offset
XMNI2 cmfb_i mirror_ni vss vss sg13_lv_nmos w=4u l=2u ng=1 $ long channel so that its Vds tracks cmfb_i, which removes most of the systematic offset
XMBI pair_i ib_bb vss vss sg13_lv_nmos w=5u l=1u ng=1 $ half of ib_bb
XCCI cmfb_i vss cap_cmim w=33u l=33u $ 1.64 pF with the tail gates gives 62 degrees at ff_cold

* I CHANNEL WIRING
XCWI1 bbi_p vss cparasitic c=10f $ estimated wire
XCWI2 bbi_n vss cparasitic c=10f $ estimated wire
XCWI3 source_ip vss cparasitic c=10f $ estimated wire
XCWI4 source_in vss cparasitic c=10f $ estimated wire
XCWI5 cmfb_i vss cparasitic c=10f $ estimated wire

* Q CHANNEL PAIR
XMQ1 bbq_n bb_qp source_qp vss sg13_lv_nmos w=120u l=1u ng=12 $ copy of XMI1
XMQ2 bbq_p bb_qn source_qn vss sg13_lv_nmos w=120u l=1u ng=12 $ copy of XMI2
XRDQ source_qp source_qn vss rppd w=2u l=13.45u b=0 $ copy of XRDI

* Q CHANNEL LOADS
XRLQ1 vdd bbq_p vss rppd w=12u l=51u b=0 $ copy of XRLI1
XRLQ2 vdd bbq_n vss rppd w=12u l=51u b=0 $ copy of XRLI2

* Q CHANNEL TAILS
XMTQ1 source_qp cmfb_q tail_qp vss sg13_lv_nmos w=200u l=2u ng=20 $ copy of XMTI1
XMTQ2 source_qn cmfb_q tail_qn vss sg13_lv_nmos w=200u l=2u ng=20 $ copy of XMTI2
XRTQ1 tail_qp vss vss rppd w=24u l=18u b=0 $ copy of XRTI1
XRTQ2 tail_qn vss vss rppd w=24u l=18u b=0 $ copy of XRTI2

* Q CHANNEL COMMON-MODE SENSE
XRSQ1 bbq_p sense_q vss rppd w=1u l=77u b=0 $ copy of XRSI1
XRSQ2 bbq_n sense_q vss rppd w=1u l=77u b=0 $ copy of XRSI2

* Q CHANNEL COMMON-MODE AMPLIFIER
XMCQ1 mirror_sq sense_q pair_q vss sg13_lv_nmos w=12u l=0.5u ng=2 $ copy of XMCI1
XMCQ2 mirror_rq vcm1 pair_q vss sg13_lv_nmos w=12u l=0.5u ng=2 $ copy of XMCI2
XMPQ1 mirror_sq mirror_sq vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ copy of XMPI1
XMPQ2 mirror_rq mirror_rq vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ copy of XMPI2
XMPQ3 cmfb_q mirror_sq vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ copy of XMPI3
XMPQ4 mirror_nq mirror_rq vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ copy of XMPI4
XMNQ1 mirror_nq mirror_nq vss vss sg13_lv_nmos w=4u l=2u ng=1 $ copy of XMNI1
XMNQ2 cmfb_q mirror_nq vss vss sg13_lv_nmos w=4u l=2u ng=1 $ copy of XMNI2
XMBQ pair_q ib_bb vss vss sg13_lv_nmos w=5u l=1u ng=1 $ copy of XMBI
XCCQ cmfb_q vss cap_cmim w=33u l=33u $ copy of XCCI

* Q CHANNEL WIRING
XCWQ1 bbq_p vss cparasitic c=10f $ estimated wire
XCWQ2 bbq_n vss cparasitic c=10f $ estimated wire
XCWQ3 source_qp vss cparasitic c=10f $ estimated wire
XCWQ4 source_qn vss cparasitic c=10f $ estimated wire
XCWQ5 cmfb_q vss cparasitic c=10f $ estimated wire
.ends
