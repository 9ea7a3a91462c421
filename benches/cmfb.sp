Two-step modulator held still, for the loop gains of its common-mode loops

.include ../design/modulator.spice

.param vdd=1.2 vbb=0.8 dbb=0

vdd vdd 0 {vdd}

* LO PINS AT REST
rloip lo_ip 0 50
rloin lo_in 0 50
rloqp lo_qp 0 50
rloqn lo_qn 0 50

* BASEBAND PINS
* dbb holds every pin at the tone's 0.90 V crest (+0.1) or 0.70 V trough (-0.1), so each input device
* and tail sink sits at the extreme that the tone reaches on one side
vbb bb_s 0 {vbb+dbb}
rbbip bb_s bb_ip 50
rbbin bb_s bb_in 50
rbbqp bb_s bb_qp 50
rbbqn bb_s bb_qn 50

xdut vdd 0 lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn out_p out_n modulator

rloadp out_p 0 50
rloadn out_n 0 50
.end
