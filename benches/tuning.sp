megring tuning: vd at 11 levels from -0.1 to +0.1 V, each from its own operating point, ring frequencies from crossing times
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include benches/harness_analog.spi
.include benches/wavefront_analog.spi

* LEVELS
* vd = -0.1 + 0.02 k V for k = 0 .. 10, each a transient of its own from its operating point, 80 ns, of
* which tuning_fit.py reads the last 45 ns. The rings settle from their start in about 30 ns. A sweep stepped
* every 100 ns read the differential quadratic at 0.18 MHz/V^2 at tt against 1.51 from settled levels and
* 1.53 in the model's fit, and so read the linearity at 0.012% of span against 0.041% (doc/failures.md).
vsup vsupply 0 {vdd}
vinsrc vinsrc 0 0.6
vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinsrc) v(vrefsrc) v(vin) v(vref) v(vdd)
+ v(xanalog.xcore.xringp_n0) v(xanalog.xcore.xringp_n1) v(xanalog.xcore.xringp_n2) v(xanalog.xcore.xringp_n3) v(xanalog.xcore.xringp_n4) v(xanalog.xcore.xringp_n5) v(xanalog.xcore.xringp_n6) v(xanalog.xcore.xringp_n7) v(xanalog.xcore.xringp_n8) v(xanalog.xcore.xringp_n9) v(xanalog.xcore.xringp_n10) v(xanalog.xcore.xringp_n11) v(xanalog.xcore.xringp_n12) v(xanalog.xcore.xringp_n13) v(xanalog.xcore.xringp_n14)
+ v(xanalog.xcore.xringn_n0) v(xanalog.xcore.xringn_n1) v(xanalog.xcore.xringn_n2) v(xanalog.xcore.xringn_n3) v(xanalog.xcore.xringn_n4) v(xanalog.xcore.xringn_n5) v(xanalog.xcore.xringn_n6) v(xanalog.xcore.xringn_n7) v(xanalog.xcore.xringn_n8) v(xanalog.xcore.xringn_n9) v(xanalog.xcore.xringn_n10) v(xanalog.xcore.xringn_n11) v(xanalog.xcore.xringn_n12) v(xanalog.xcore.xringn_n13) v(xanalog.xcore.xringn_n14)
foreach level 0 1 2 3 4 5 6 7 8 9 10
  let source = 0.6 + 0.02 * $level
  alter vinsrc dc = $&source
  tran 20p 80n
  let vstep = v(vinsrc) - v(vrefsrc)
  let vd = v(vin) - v(vref)
  foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let rp$stage = v(xanalog.xcore.xringp_n$stage)
    let rn$stage = v(xanalog.xcore.xringn_n$stage)
  end
  let vdd = v(vdd)
  wrdata tuning_{$level}.dat vstep vd vdd
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14
  let steps = length(time)
  set steps_$level = "$&steps"
end
rusage time
let steps = $steps_0 + $steps_1 + $steps_2 + $steps_3 + $steps_4 + $steps_5 + $steps_6 + $steps_7 + $steps_8 + $steps_9 + $steps_10
echo "time_steps = $&steps"
.endc
.end
