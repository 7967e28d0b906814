megring dead_band: both rings held at one vd near a k/15 point of the clock, a package lead on every supply pin
.include spice/megring_counter.spice
.include spice/megring_sampler.spice
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include spice/megring_adc.spice
.include benches/wavefront_adc.spi

* LEVEL
* vd is held for the whole run. make dead-band sets it, from the model's tuning at the corner, where each
* ring runs a few hundred kHz off a k/15 point, so its phase at the clock edges slips slowly through the pull.
.param vd = 0.023
.param settle = 60n
.param dwell = 500n
.param stop = {settle+dwell}
.csparam stop = {stop}

* tied = 1 joins vddd to vdd on the die and leaves its lead open, as the converter was before vddd had a pin.
.param tied = 0

* DUT
xadc vin vref iref clk rst_n
+ qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0
+ ap1 ap0 bp1 bp0 an1 an0 bn1 bn0
+ vdd vddd vss megring_adc

* PACKAGE
* Bond wire and pad in each lead: 1 Ohm and 2 nH in vdd and in vddd, 2 nH in vss.
vsup vboard 0 {vdd}
lbondvdd vboard vddpad 2n
rbondvdd vddpad vdd 1
lbondvddd vboard vdddpad 2n
rbondvddd vdddpad vddd {tied > 0.5 ? 1e12 : 1}
rtie vdd vddd {tied > 0.5 ? 1m : 1e12}
lbondvss vss 0 2n

* DRIVE
* vin through 10 kOhm, vref through 1 kOhm, clock and reset through 50 Ohm.
vinsrc vinsrc 0 {0.7 + vd}
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
iiref vboard iref 10u
riref vboard iref 20meg
vclk clksrc 0 PULSE(0 {vdd} 3n 100p 100p 9.9n 20n)
rclk clksrc clk 50
vrst rstsrc 0 PWL(0 0 1n 0 1.1n {vdd})
rrst rstsrc rst_n 50

* NEXT STAGE
vload vload 0 {vdd}
xloadp0 lp0 qp0 vload 0 sg13g2_inv_1
xloadp1 lp1 qp1 vload 0 sg13g2_inv_1
xloadp2 lp2 qp2 vload 0 sg13g2_inv_1
xloadp3 lp3 qp3 vload 0 sg13g2_inv_1
xloadp4 lp4 qp4 vload 0 sg13g2_inv_1
xloadp5 lp5 qp5 vload 0 sg13g2_inv_1
xloadp6 lp6 qp6 vload 0 sg13g2_inv_1
xloadp7 lp7 qp7 vload 0 sg13g2_inv_1
xloadp8 lp8 qp8 vload 0 sg13g2_inv_1
xloadp9 lp9 qp9 vload 0 sg13g2_inv_1
xloadp10 lp10 qp10 vload 0 sg13g2_inv_1
xloadp11 lp11 qp11 vload 0 sg13g2_inv_1
xloadp12 lp12 qp12 vload 0 sg13g2_inv_1
xloadp13 lp13 qp13 vload 0 sg13g2_inv_1
xloadp14 lp14 qp14 vload 0 sg13g2_inv_1
xloadn0 ln0 qn0 vload 0 sg13g2_inv_1
xloadn1 ln1 qn1 vload 0 sg13g2_inv_1
xloadn2 ln2 qn2 vload 0 sg13g2_inv_1
xloadn3 ln3 qn3 vload 0 sg13g2_inv_1
xloadn4 ln4 qn4 vload 0 sg13g2_inv_1
xloadn5 ln5 qn5 vload 0 sg13g2_inv_1
xloadn6 ln6 qn6 vload 0 sg13g2_inv_1
xloadn7 ln7 qn7 vload 0 sg13g2_inv_1
xloadn8 ln8 qn8 vload 0 sg13g2_inv_1
xloadn9 ln9 qn9 vload 0 sg13g2_inv_1
xloadn10 ln10 qn10 vload 0 sg13g2_inv_1
xloadn11 ln11 qn11 vload 0 sg13g2_inv_1
xloadn12 ln12 qn12 vload 0 sg13g2_inv_1
xloadn13 ln13 qn13 vload 0 sg13g2_inv_1
xloadn14 ln14 qn14 vload 0 sg13g2_inv_1
xloadap1 lap1 ap1 vload 0 sg13g2_inv_1
xloadap0 lap0 ap0 vload 0 sg13g2_inv_1
xloadbp1 lbp1 bp1 vload 0 sg13g2_inv_1
xloadbp0 lbp0 bp0 vload 0 sg13g2_inv_1
xloadan1 lan1 an1 vload 0 sg13g2_inv_1
xloadan0 lan0 an0 vload 0 sg13g2_inv_1
xloadbn1 lbn1 bn1 vload 0 sg13g2_inv_1
xloadbn0 lbn0 bn0 vload 0 sg13g2_inv_1

.control
set num_threads=1
save v(vin) v(vref) v(vdd) v(vddd) v(vss) v(clk)
+ v(xadc.tp0) v(xadc.tp1) v(xadc.tp2) v(xadc.tp3) v(xadc.tp4) v(xadc.tp5) v(xadc.tp6) v(xadc.tp7)
+ v(xadc.tp8) v(xadc.tp9) v(xadc.tp10) v(xadc.tp11) v(xadc.tp12) v(xadc.tp13) v(xadc.tp14)
+ v(xadc.tn0) v(xadc.tn1) v(xadc.tn2) v(xadc.tn3) v(xadc.tn4) v(xadc.tn5) v(xadc.tn6) v(xadc.tn7)
+ v(xadc.tn8) v(xadc.tn9) v(xadc.tn10) v(xadc.tn11) v(xadc.tn12) v(xadc.tn13) v(xadc.tn14)
tran 20p $&stop
rusage time

* RECORD FOR dead_band.py
* Taps and clock are taken against the die's vss, which moves with the current in its lead.
let vd = v(vin) - v(vref)
let supply = v(vdd) - v(vss)
let digital = v(vddd) - v(vss)
let clock = v(clk) - v(vss)
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp$tap = v(xadc.tp$tap) - v(vss)
  let tn$tap = v(xadc.tn$tap) - v(vss)
end
set wr_singlescale
set wr_vecnames
wrdata dead_band.dat vd supply digital clock
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
