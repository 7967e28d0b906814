megring dead_band: vd stepped by 0.1 mV around one ring's 100 MHz crossing, package inductance in the supply
.include spice/megring_sampler.spice
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include spice/megring_adc.spice
.include benches/wavefront_adc.spi

* SWEEP
* Each ring's 41 levels are split into four chunks (0 to 3 ring P, 4 to 7 ring N), one run each, set by
* --at chunk=N. The default centres lie near the tuning bench's 100 MHz crossings at tt, and make dead-band
* replaces them with those of its own short run. --at count=1 gives that run, and with dwell a ring held at one level.
.param chunk = 0
.param centre_p = 0.0993
.param centre_n = -0.0977
.param part = {chunk % 4}
.param count = {part == 3 ? 11 : 10}
.param centre = {chunk<4?centre_p:centre_n}
.param first = {centre + (10 * part - 20) * 0.1m}

* 66 ns a level, of which the last 62 ns are measured. The pins lag the source by about 31 ns, which only
* moves a level along the line, because vd is read at the pins over the same periods. The rings settle from
* the wavefront with a time constant of about 8 ns, so the first level holds 45 ns more.
.param start = 45n
.param dwell = 66n
.param stop = {count * dwell + start}
.csparam stop = {stop}

* The clock starts 2.5 ns later in each chunk of a ring, a quarter period of its second harmonic, so the
* four chunks meet the ring at four phases apart from the slow drift within each.
.param clock_delay = {3n + 2.5n * part}

* DUT
xadc vin vref iref clk rst_n
+ qp14 qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn14 qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0
+ vdd vss megring_adc

* PACKAGE
* Bond wire and pad in each supply lead, 1 Ohm and 2 nH in vdd and 2 nH in vss, with the die's own
* decoupling inside megring_analog. Every source below is tied to the board's ground.
vsup vboard 0 {vdd}
lbondvdd vboard vpad 2n
rbondvdd vpad vdd 1
lbondvss vss 0 2n

* DRIVE
* vin through 10 kOhm, vref through 1 kOhm, clock and reset through 50 Ohm.
vinsrc vinsrc 0 PWL(0 {0.7 + first}
+ {start + 1 * dwell} {0.7 + first} {start + 1 * dwell + 0.1n} {0.7 + first + 1 * 0.1m}
+ {start + 2 * dwell} {0.7 + first + 1 * 0.1m} {start + 2 * dwell + 0.1n} {0.7 + first + 2 * 0.1m}
+ {start + 3 * dwell} {0.7 + first + 2 * 0.1m} {start + 3 * dwell + 0.1n} {0.7 + first + 3 * 0.1m}
+ {start + 4 * dwell} {0.7 + first + 3 * 0.1m} {start + 4 * dwell + 0.1n} {0.7 + first + 4 * 0.1m}
+ {start + 5 * dwell} {0.7 + first + 4 * 0.1m} {start + 5 * dwell + 0.1n} {0.7 + first + 5 * 0.1m}
+ {start + 6 * dwell} {0.7 + first + 5 * 0.1m} {start + 6 * dwell + 0.1n} {0.7 + first + 6 * 0.1m}
+ {start + 7 * dwell} {0.7 + first + 6 * 0.1m} {start + 7 * dwell + 0.1n} {0.7 + first + 7 * 0.1m}
+ {start + 8 * dwell} {0.7 + first + 7 * 0.1m} {start + 8 * dwell + 0.1n} {0.7 + first + 8 * 0.1m}
+ {start + 9 * dwell} {0.7 + first + 8 * 0.1m} {start + 9 * dwell + 0.1n} {0.7 + first + 9 * 0.1m}
+ {start + 10 * dwell} {0.7 + first + 9 * 0.1m} {start + 10 * dwell + 0.1n} {0.7 + first + 10 * 0.1m})
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
iiref vboard iref 10u
riref vboard iref 20meg
vclk clksrc 0 PULSE(0 {vdd} {clock_delay} 100p 100p 9.9n 20n)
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

.control
set num_threads=1
save v(vinsrc) v(vrefsrc) v(vin) v(vref) v(vdd) v(vss) v(clk)
+ v(xadc.tp0) v(xadc.tp1) v(xadc.tp2) v(xadc.tp3) v(xadc.tp4) v(xadc.tp5) v(xadc.tp6) v(xadc.tp7)
+ v(xadc.tp8) v(xadc.tp9) v(xadc.tp10) v(xadc.tp11) v(xadc.tp12) v(xadc.tp13) v(xadc.tp14)
+ v(xadc.tn0) v(xadc.tn1) v(xadc.tn2) v(xadc.tn3) v(xadc.tn4) v(xadc.tn5) v(xadc.tn6) v(xadc.tn7)
+ v(xadc.tn8) v(xadc.tn9) v(xadc.tn10) v(xadc.tn11) v(xadc.tn12) v(xadc.tn13) v(xadc.tn14)
tran 20p $&stop
rusage time

* RECORD FOR dead_band.py
let vstep = v(vinsrc) - v(vrefsrc)
let vd = v(vin) - v(vref)
let supply = v(vdd) - v(vss)
let clock = v(clk)
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tp$tap = v(xadc.tp$tap)
  let tn$tap = v(xadc.tn$tap)
end
set wr_singlescale
set wr_vecnames
wrdata dead_band.dat vstep vd supply clock
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
