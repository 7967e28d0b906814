megring offset: ring frequency difference at vd = 0 and +0.05 V, one mismatch sample a run
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include benches/harness_analog.spi
.include benches/wavefront_analog.spi

* LEVELS
* Each level is a transient of its own from its operating point, so the ring bias starts settled at that
* vd. A stepped run read the gain 28% under the tuning bench's, because the ring bias's stacks were still
* settling 100 ns after the step. The rings settle from their start in about 15 ns.
.param dwell = 50n
.csparam dwell = {dwell}

* STIMULUS
vsup vsupply 0 {vdd}
vinsrc vinsrc 0 0.70
vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinsrc) v(vrefsrc) v(vin) v(vref) v(vdd)
+ v(xanalog.xcore.xringp_n0) v(xanalog.xcore.xringp_n1) v(xanalog.xcore.xringp_n2) v(xanalog.xcore.xringp_n3) v(xanalog.xcore.xringp_n4) v(xanalog.xcore.xringp_n5) v(xanalog.xcore.xringp_n6) v(xanalog.xcore.xringp_n7) v(xanalog.xcore.xringp_n8) v(xanalog.xcore.xringp_n9) v(xanalog.xcore.xringp_n10) v(xanalog.xcore.xringp_n11) v(xanalog.xcore.xringp_n12) v(xanalog.xcore.xringp_n13) v(xanalog.xcore.xringp_n14)
+ v(xanalog.xcore.xringn_n0) v(xanalog.xcore.xringn_n1) v(xanalog.xcore.xringn_n2) v(xanalog.xcore.xringn_n3) v(xanalog.xcore.xringn_n4) v(xanalog.xcore.xringn_n5) v(xanalog.xcore.xringn_n6) v(xanalog.xcore.xringn_n7) v(xanalog.xcore.xringn_n8) v(xanalog.xcore.xringn_n9) v(xanalog.xcore.xringn_n10) v(xanalog.xcore.xringn_n11) v(xanalog.xcore.xringn_n12) v(xanalog.xcore.xringn_n13) v(xanalog.xcore.xringn_n14)

* vd = 0 and +0.05 V
foreach level 0 1
  let source = 0.70 + 0.05 * $level
  alter vinsrc dc = $&source
  tran 20p $&dwell
  let vstep = v(vinsrc) - v(vrefsrc)
  let vd = v(vin) - v(vref)
  foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let rp$stage = v(xanalog.xcore.xringp_n$stage)
    let rn$stage = v(xanalog.xcore.xringn_n$stage)
  end
  let vdd = v(vdd)
  wrdata offset_{$level}.dat vstep vd vdd
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14
  let steps = length(time)
  set steps_$level = "$&steps"
end
rusage time
let steps = $steps_0 + $steps_1
echo "time_steps = $&steps"
.endc
.end
