megring convert: megring_adc on transistors with megring_dsp in d_cosim, vd = -0.09, 0 and +0.09 V
.include spice/megring_sampler.spice
.include spice/megring_counter.spice
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include spice/megring_adc.spice
.include benches/harness.spi
.include benches/wavefront_adc.spi

* SOLVER
* The 46 flip-flops of the samplers and counters set the cost. KLU and a relative tolerance of 1e-3 cut it by
* a quarter against the other benches' options (cpu bench, 50 ns at tt). ngspice takes the print step as its
* largest step, and at 20 ps that cap, not the ring edges, set the step: 80 ps takes the cpu bench from 2,553 to
* 722 steps and from 161 to 77 CPU-s, and convert at ss_cold from 3,071 to 1,456 CPU-s. The checks compare
* the logic with the same simulated rings, so they need no tighter step. The benches that measure frequency
* keep 20 ps: at 80 ps tuning read 0.0487% of span at ff_hot against 0.0400%.
.option klu reltol=1e-3

* STIMULUS
* Three levels of about 11 clocks inside the first word after reset. rst_n rises between clock edges, with
* the clock already running. The run stops just after clock edge 32 from rst_n, because the check reads the word of
* edge 31 halfway to the next edge.
vsup vsupply 0 {vdd}
vinsrc vinsrc 0 PWL(0 0.61 232n 0.61 232.1n 0.70 452n 0.70 452.1n 0.79 665n 0.79)
vclk clksrc 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
vrst rstsrc 0 PWL(0 0 15n 0 15.1n {vdd})

* DSP IN D_COSIM
* The Makefile builds the vvp from rtl/.
* Both bridges switch at half the supply, so the dsp never sees an unknown bit.
abits [clk rst_n qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0
+ ap1 ap0 bp1 bp0 an1 an0 bn1 bn0]
+ [dclk drst_n dqp14 dqp13 dqp12 dqp11 dqp10 dqp9 dqp8 dqp7 dqp6 dqp5 dqp4 dqp3 dqp2 dqp1 dqp0
+ dqn14 dqn13 dqn12 dqn11 dqn10 dqn9 dqn8 dqn7 dqn6 dqn5 dqn4 dqn3 dqn2 dqn1 dqn0
+ dap1 dap0 dbp1 dbp0 dan1 dan0 dbn1 dbn0] halfsupply
.model halfsupply adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

adsp [dclk drst_n dqp14 dqp13 dqp12 dqp11 dqp10 dqp9 dqp8 dqp7 dqp6 dqp5 dqp4 dqp3 dqp2 dqp1 dqp0
+ dqn14 dqn13 dqn12 dqn11 dqn10 dqn9 dqn8 dqn7 dqn6 dqn5 dqn4 dqn3 dqn2 dqn1 dqn0
+ dap1 dap0 dbp1 dbp0 dan1 dan0 dbn1 dbn0]
+ [dstep7 dstep6 dstep5 dstep4 dstep3 dstep2 dstep1 dstep0
+ ddata15 ddata14 ddata13 ddata12 ddata11 ddata10 ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid dover] megring_dsp
.model megring_dsp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/megring_dsp.vvp"] delay=100p

* Outputs are recorded at 0 V and 1 V. An unknown bit shows as 0.5 V.
aword [dstep7 dstep6 dstep5 dstep4 dstep3 dstep2 dstep1 dstep0
+ ddata15 ddata14 ddata13 ddata12 ddata11 ddata10 ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid dover]
+ [step7 step6 step5 step4 step3 step2 step1 step0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid over] onevolt
.model onevolt dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p


.control
set num_threads=1
* XSPICE would drop trtol to 1 for the whole circuit. Keep the analog benches' default of 7.
set xtrtol=7
save v(vdd) v(rst_n) v(xadc.xsampp.clkb)
+ v(xadc.tp0) v(xadc.tp1) v(xadc.tp2) v(xadc.tp3) v(xadc.tp4) v(xadc.tp5) v(xadc.tp6) v(xadc.tp7)
+ v(xadc.tp8) v(xadc.tp9) v(xadc.tp10) v(xadc.tp11) v(xadc.tp12) v(xadc.tp13) v(xadc.tp14)
+ v(xadc.tn0) v(xadc.tn1) v(xadc.tn2) v(xadc.tn3) v(xadc.tn4) v(xadc.tn5) v(xadc.tn6) v(xadc.tn7)
+ v(xadc.tn8) v(xadc.tn9) v(xadc.tn10) v(xadc.tn11) v(xadc.tn12) v(xadc.tn13) v(xadc.tn14)
+ v(ap1) v(ap0) v(bp1) v(bp0) v(an1) v(an0) v(bn1) v(bn0)
+ v(qp0) v(qp1) v(qp2) v(qp3) v(qp4) v(qp5) v(qp6) v(qp7) v(qp8) v(qp9) v(qp10) v(qp11) v(qp12) v(qp13) v(qp14)
+ v(qn0) v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7) v(qn8) v(qn9) v(qn10) v(qn11) v(qn12) v(qn13) v(qn14)
+ v(step7) v(step6) v(step5) v(step4) v(step3) v(step2) v(step1) v(step0)
+ v(data15) v(data14) v(data13) v(data12) v(data11) v(data10) v(data9) v(data8)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(valid) v(over)
tran 80p 665n
rusage time

* RECORD FOR convert_check.py
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp$tap = v(xadc.tp$tap)
  let tn$tap = v(xadc.tn$tap)
end
let vdd = v(vdd)
let sampclk = v(xadc.xsampp.clkb)
let rstn = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata convert.dat vdd sampclk rstn
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
+ ap1 ap0 bp1 bp0 an1 an0 bn1 bn0
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14
+ step0 step1 step2 step3 step4 step5 step6 step7
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 valid over
let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
