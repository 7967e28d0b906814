megring tuning: vd stepped -0.1 to +0.1 V in 11 steps, ring frequencies from crossing times
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include benches/harness_analog.spi
.include benches/wavefront_analog.spi

* STIMULUS
* Two steps below full scale come first, so every measured step has the same history, because the ring
* bias's stacks settle in about 100 ns. 100 ns a step.
* vin reaches the pins through 10 kOhm and about 3 pF of pair gate (31 to 33 ns). Each step therefore
* overdrives the source by 2.15 times for 20 ns, which lands the pins on the new level, because the
* C dV/dt currents of a pin still settling in the window read as curvature.
* The source below is written by scripts/tuning_stimulus.py with its defaults.
vsup vsupply 0 {vdd}
vinsrc vinsrc 0 PWL(0 0.56 100n 0.56 100.1n 0.60303 120n 0.60303 120.1n 0.58 200n 0.58 200.1n 0.62303
+ 220n 0.62303 220.1n 0.6 300n 0.6 300.1n 0.64303 320n 0.64303 320.1n 0.62 400n 0.62 400.1n 0.66303
+ 420n 0.66303 420.1n 0.64 500n 0.64 500.1n 0.68303 520n 0.68303 520.1n 0.66 600n 0.66 600.1n 0.70303
+ 620n 0.70303 620.1n 0.68 700n 0.68 700.1n 0.72303 720n 0.72303 720.1n 0.7 800n 0.7 800.1n 0.74303
+ 820n 0.74303 820.1n 0.72 900n 0.72 900.1n 0.76303 920n 0.76303 920.1n 0.74 1000n 0.74 1000.1n 0.78303
+ 1020n 0.78303 1020.1n 0.76 1100n 0.76 1100.1n 0.80303 1120n 0.80303 1120.1n 0.78 1200n 0.78
+ 1200.1n 0.82303 1220n 0.82303 1220.1n 0.8 1300n 0.8)
vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})

.control
set num_threads=1
save v(vinsrc) v(vrefsrc) v(vin) v(vref) v(vdd)
+ v(xanalog.xcore.xringp_n0) v(xanalog.xcore.xringp_n1) v(xanalog.xcore.xringp_n2) v(xanalog.xcore.xringp_n3) v(xanalog.xcore.xringp_n4) v(xanalog.xcore.xringp_n5) v(xanalog.xcore.xringp_n6) v(xanalog.xcore.xringp_n7) v(xanalog.xcore.xringp_n8) v(xanalog.xcore.xringp_n9) v(xanalog.xcore.xringp_n10) v(xanalog.xcore.xringp_n11) v(xanalog.xcore.xringp_n12) v(xanalog.xcore.xringp_n13) v(xanalog.xcore.xringp_n14)
+ v(xanalog.xcore.xringn_n0) v(xanalog.xcore.xringn_n1) v(xanalog.xcore.xringn_n2) v(xanalog.xcore.xringn_n3) v(xanalog.xcore.xringn_n4) v(xanalog.xcore.xringn_n5) v(xanalog.xcore.xringn_n6) v(xanalog.xcore.xringn_n7) v(xanalog.xcore.xringn_n8) v(xanalog.xcore.xringn_n9) v(xanalog.xcore.xringn_n10) v(xanalog.xcore.xringn_n11) v(xanalog.xcore.xringn_n12) v(xanalog.xcore.xringn_n13) v(xanalog.xcore.xringn_n14)
tran 20p 1300n
rusage time
let vstep = v(vinsrc) - v(vrefsrc)
let vd = v(vin) - v(vref)
foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let rp$stage = v(xanalog.xcore.xringp_n$stage)
  let rn$stage = v(xanalog.xcore.xringn_n$stage)
end
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata tuning.dat vstep vd vdd
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14

let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
