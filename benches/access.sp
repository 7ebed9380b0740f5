BARIL access: alternating writes and reads at 100 MHz through the sequencer gates
.include ../spice/baril_macro.spice
.include ../spice/baril_array.spice
.include ../spice/baril_retention_core.spice
.include ../build/sequencer/baril_sequencer_gates.spice
.include access_stimulus.inc

* Supplies; the sequencer, drivers and loads have their own, so the macro's draw stands apart.
* They ramp up over 2 ns, because a step from 0 V under uic left the kit's clock buffer unable to take
* its first edge at -40 C ("timestep too small").
vvdd vdd 0 pwl(0 0 2n {vdd})
vvddarray vddarray 0 pwl(0 0 2n {vdd})
vvladder vladder 0 pwl(0 0 2n {vladder})
vvseq vseq 0 pwl(0 0 2n {vdd})
vvio vio 0 pwl(0 0 2n {vdd})

* sequencer
xsequencer clk rst_n req we ret_req cen_n wen_n foot_en reg_en ready retained vseq 0 baril_sequencer_gates

* trim code 13 in active mode
xtrim0 trim0 vio 0 sg13g2_tiehi
xtrim1 trim1 vio 0 sg13g2_tielo
xtrim2 trim2 vio 0 sg13g2_tiehi
xtrim3 trim3 vio 0 sg13g2_tiehi

xmacro clk cen_n wen_n a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ foot_en reg_en trim0 trim1 trim2 trim3 vdd vddarray vladder 0 baril_macro

* next stage on Q
xload0 qn0 q0 vio 0 sg13g2_inv_1
xload1 qn1 q1 vio 0 sg13g2_inv_1
xload2 qn2 q2 vio 0 sg13g2_inv_1
xload3 qn3 q3 vio 0 sg13g2_inv_1
xload4 qn4 q4 vio 0 sg13g2_inv_1
xload5 qn5 q5 vio 0 sg13g2_inv_1
xload6 qn6 q6 vio 0 sg13g2_inv_1
xload7 qn7 q7 vio 0 sg13g2_inv_1
xload8 qn8 q8 vio 0 sg13g2_inv_1
xload9 qn9 q9 vio 0 sg13g2_inv_1
xload10 qn10 q10 vio 0 sg13g2_inv_1
xload11 qn11 q11 vio 0 sg13g2_inv_1
xload12 qn12 q12 vio 0 sg13g2_inv_1
xload13 qn13 q13 vio 0 sg13g2_inv_1
xload14 qn14 q14 vio 0 sg13g2_inv_1
xload15 qn15 q15 vio 0 sg13g2_inv_1

* The macro runs from all nodes at 0 V, because its operating point converges only by source stepping and
* leaves the control's pulse loop unsettled. Reset and the first writes set every state. The looser reltol
* halves the run time and still resolves the edges to a few picoseconds. rshunt ties every node to ground
* through 1 TOhm. Without it the slow corner at -40 C stopped at the first clock edge with "timestep too
* small", and it adds at most a few nA over the whole macro.
.options reltol=1e-3 rshunt=1e12
.tran 0.2n {t_stop} uic

.control
set filetype=binary
save v(clk) v(xmacro.sae) i(vvdd) i(vvddarray) i(vvladder)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7)
+ v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15)
+ v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7)
+ v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15)
run
write access.raw
.endc
.end
