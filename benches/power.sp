megring power: board supply current of the analog blocks, counters and samplers at vd = 0, from a transient
.include spice/megring_sampler.spice
.include spice/megring_counter.spice
.include spice/megring_core.spice
.include spice/megring_analog.spice
.include spice/megring_adc.spice
.include benches/harness.spi
.include benches/wavefront_adc.spi

* SOLVER
* The 46 flip-flops of the samplers and counters set the cost. KLU and a relative tolerance of 1e-3 cut it by
* a quarter against the other benches' options (cpu bench, 50 ns at tt). The checks compare the logic and the
* supply with the same simulated rings, so they need no tighter tolerance. Power keeps the 20 ps largest step
* that the print step sets: at 80 ps it read 1.1425 mW against 1.1371 mW at tt.
.option klu reltol=1e-3

* STIMULUS
* vdd, vddd and the reference current are all drawn from vsup, so the figure is the whole board supply.
vsup vsupply 0 {vdd}
vinsrc vinsrc 0 0.7
vclk clksrc 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
vrst rstsrc 0 PWL(0 0 3n 0 3.1n {vdd})

.control
set num_threads=1
save i(vsup) v(vsupply) v(vddd)
* The supply current settles within 40 ns of the start at tt, so 0.15 us is averaged after that.
tran 20p 190n
rusage time
let supply_power = -i(vsup) * v(vsupply)
meas tran power_w avg supply_power from=40n to=190n
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"
let digital_power = (v(vsupply) - v(vddd)) * v(vddd)
meas tran digital_w avg digital_power from=40n to=190n
let digital_mw = digital_w * 1e3
echo "digital_mw = $&digital_mw"
let steps = length(time)
echo "time_steps = $&steps"
.endc
.end
