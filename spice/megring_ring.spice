.subckt megring_ring vsn rst_n
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vdd vss

* BIAS
* The mirror's current enters at vsn.
xbias vsn vsp vdd vss megring_ringbias

* STAGES
* Only stage 0 takes rst_n. The others have their start device tied off so that every node carries the same load.
xstage0 n14 n0 vsp vsn rst_n vdd vss megring_stage
xstage1 n0 n1 vsp vsn vdd vdd vss megring_stage
xstage2 n1 n2 vsp vsn vdd vdd vss megring_stage
xstage3 n2 n3 vsp vsn vdd vdd vss megring_stage
xstage4 n3 n4 vsp vsn vdd vdd vss megring_stage
xstage5 n4 n5 vsp vsn vdd vdd vss megring_stage
xstage6 n5 n6 vsp vsn vdd vdd vss megring_stage
xstage7 n6 n7 vsp vsn vdd vdd vss megring_stage
xstage8 n7 n8 vsp vsn vdd vdd vss megring_stage
xstage9 n8 n9 vsp vsn vdd vdd vss megring_stage
xstage10 n9 n10 vsp vsn vdd vdd vss megring_stage
xstage11 n10 n11 vsp vsn vdd vdd vss megring_stage
xstage12 n11 n12 vsp vsn vdd vdd vss megring_stage
xstage13 n12 n13 vsp vsn vdd vdd vss megring_stage
xstage14 n13 n14 vsp vsn vdd vdd vss megring_stage

* TAPS
xtap0 n0 t0 vdd vss megring_tap
xtap1 n1 t1 vdd vss megring_tap
xtap2 n2 t2 vdd vss megring_tap
xtap3 n3 t3 vdd vss megring_tap
xtap4 n4 t4 vdd vss megring_tap
xtap5 n5 t5 vdd vss megring_tap
xtap6 n6 t6 vdd vss megring_tap
xtap7 n7 t7 vdd vss megring_tap
xtap8 n8 t8 vdd vss megring_tap
xtap9 n9 t9 vdd vss megring_tap
xtap10 n10 t10 vdd vss megring_tap
xtap11 n11 t11 vdd vss megring_tap
xtap12 n12 t12 vdd vss megring_tap
xtap13 n13 t13 vdd vss megring_tap
xtap14 n14 t14 vdd vss megring_tap
.ends megring_ring
