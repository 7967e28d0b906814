megring steered: both ring frequencies with the pair fully steered, vin held at 0 V or at vdd
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include benches/harness_analog.spi
.include benches/wavefront_analog.spi

* STIMULUS
* vin = level x vdd, set by --at level=0 or --at level=1. Each level runs from its own operating point,
* because the ring bias's stacks take about 100 ns to follow a step.
.param level = 0
vsup vsupply 0 {vdd}
vinsrc vinsrc 0 {level * vdd}
vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})

.control
set num_threads=1
save v(vin) v(vdd)
+ v(xanalog.xcore.xringp_n0) v(xanalog.xcore.xringp_n1) v(xanalog.xcore.xringp_n2) v(xanalog.xcore.xringp_n3) v(xanalog.xcore.xringp_n4) v(xanalog.xcore.xringp_n5) v(xanalog.xcore.xringp_n6) v(xanalog.xcore.xringp_n7) v(xanalog.xcore.xringp_n8) v(xanalog.xcore.xringp_n9) v(xanalog.xcore.xringp_n10) v(xanalog.xcore.xringp_n11) v(xanalog.xcore.xringp_n12) v(xanalog.xcore.xringp_n13) v(xanalog.xcore.xringp_n14)
+ v(xanalog.xcore.xringn_n0) v(xanalog.xcore.xringn_n1) v(xanalog.xcore.xringn_n2) v(xanalog.xcore.xringn_n3) v(xanalog.xcore.xringn_n4) v(xanalog.xcore.xringn_n5) v(xanalog.xcore.xringn_n6) v(xanalog.xcore.xringn_n7) v(xanalog.xcore.xringn_n8) v(xanalog.xcore.xringn_n9) v(xanalog.xcore.xringn_n10) v(xanalog.xcore.xringn_n11) v(xanalog.xcore.xringn_n12) v(xanalog.xcore.xringn_n13) v(xanalog.xcore.xringn_n14)
tran 20p 160n
rusage time

* RECORD FOR ringmeas
foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let rp$stage = v(xanalog.xcore.xringp_n$stage)
  let rn$stage = v(xanalog.xcore.xringn_n$stage)
end
let vin = v(vin)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata steered.dat vin vdd
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14

let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
