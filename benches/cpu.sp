megring cpu: time steps of 50 ns of the whole converter, with the convert bench's options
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
* supply with the same simulated rings, so they need no tighter tolerance. The 80 ps largest step is convert's.
.option klu reltol=1e-3

* STIMULUS
vsup vsupply 0 {vdd}
vinsrc vinsrc 0 0.7
vclk clksrc 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
vrst rstsrc 0 PWL(0 0 3n 0 3.1n {vdd})

.control
set num_threads=1
save v(vdd)
tran 80p 50n
rusage time
let steps = length(time)
let steps_per_us = steps / 50e-3
echo "time_steps = $&steps"
echo "steps_per_us = $&steps_per_us"
.endc
.end
