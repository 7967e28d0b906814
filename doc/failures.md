# Design failures

Each note gives what failed, its cause and the fix. Figures are schematic simulations unless a note says otherwise.

## Front end

- **Differential transconductance 85 uA/V instead of 140.** The first mirror source device IF (440/4) sat 0.14 V into triode with 0.12 V across it, and its output conductance of 0.8 mS took 37% of the pair current at x. IF became a weak-inversion device (1470/1), its degeneration was cut to 25 mV, the cascode was widened to 400/0.5, and the bias replica of IF was placed under its own cascode.
- **Ring current 113 uA instead of 100.** The bias pull-down that sets vbp ran 10% high from channel-length modulation, because its drain sits at 0.6 to 1.0 V against 0.3 V in the reference. The IF replica was given 11 fingers instead of 10.
- **Front-end linearity 0.06% of span at ss_cold.** The vin-side tail's drain follows vin, and its output conductance adds a curved current to one side only. The tail length went from 5 to 10 um and the degeneration resistor from 12.3 to 11.2 kOhm. This brought it to 0.049% (DC, front end alone), which is only a partial fix.
- **Pair margin at ss, 1.08 V, 100 C 11 mV short.** The vbpc resistor was cut from 12 to 10.8 kOhm, which raises x by about 10 mV.
- **Tail margin at ss_cold 3 mV short.** The tail degeneration was cut from 40 to 37 mV.

## Ring

- **Ring gain 0.32 MHz/uA at 69 MHz.** Starve devices at the ring-bias diode's current density (one 20/5 diode, 1 uA/um2) put triode channel charge of about ten times the ring node's on their drains, and charge sharing set the edges. The diode and the vsp branch became series stacks of L = 1 um (NMOS) and 0.5 um (PMOS) units, and each starve device is one unit.
- **Ring gain 0.60 MHz/uA at ss_cold.** A PMOS diode at Vsg 0.80 V pushed the PMOS starve device out of saturation. A wider PMOS stack (0.65 V at ss_cold) raised it to 0.71 MHz/uA.
- **Start device too weak to hold node 0 during the supply ramp.** With 1/0.13 um the ring runs under reset up to about 70% of the supply at tt, 60% at ff and almost 90% at ss_cold, where node 0 dips to 0.49 V before 0.9 us. The start-up row still passes. Fixed with a 2/0.13 um device. With a 1 us ramp at ss_cold node 0 sagged to 0.74 x vdd with 1/0.13 and to 0.89 x vdd with 2/0.13, and with the 0.2 us ramp the startup bench counts no ring edge under reset at tt, ss_cold and ff_hot (reset_edges).

## Converter

- **Tuning gain 96.2 MHz/V at ss_cold, under the 98 MHz/V floor (tuning bench, schematic).** The ring's df/diin is 0.71 MHz/uA at ss_cold against 0.86 at tt, and the front end loses 5% there too, while the typical gain sat at 118.8 MHz/V instead of the planned 135. The resistor between the pair's sources was cut from 11.2 to 9.8 kOhm to raise the gain at every corner by about 11%. The gain is now 107.8 MHz/V at ss_cold, 132.6 at tt and 131.2 at ff_hot (tuning bench, schematic).
- **Linearity 0.064% of span at ff_hot (tuning bench, schematic), against 0.05%.** The front end's cubic grows as gm R falls at 100 C with rppd at its low corner, and the lower resistor above made it worse. With 11.2 kOhm it was 0.0499% at ff_hot, with 9.8 kOhm 0.069%, and with the narrower tails below 0.064%. Fixed in the corners-and-layout work after a split of the error, see below.
- **Start-up 0.342 us at ss_cold (startup bench, schematic), against 0.3 us.** vbn carried about 50 pF of tail gate that only the 10 uA reference charges at power-up, so the mirrors and the rings stayed starved until 1.15 to 1.24 us. The tail fingers were narrowed from 8 to 4 um at the same length, which halves that gate, and start-up at ss_cold became 0.183 us. The tails' matching area halves with it, and the vin-side tail's margin at vin = 0.6 V, ss_cold, fell to 0.134 V against the 0.15 V budget (tuning bench, schematic).
- **Mirror source devices slightly in triode at ss_cold.** IF reads -0.010 V beyond its saturation edge at ss_cold (tuning bench, schematic), because 0.13 V of mirror drop cannot hold 147 uA in saturation by the model's Vdsat. The cascode keeps x fixed, so the ring currents still follow the pair, but the gain and the output conductance at x move with corner. Fixed by moving x down, see below.

## Corners and headroom

- **IF 11 to 54 mV inside triode at every corner, while the pair kept 0.36 to 0.45 V.** x sat near vdd - 0.11 V. The cascode-gate replica M5 became a 4/0.5 device at a higher current density than the cascode, with 15 kOhm above it, so x sits near vdd - 0.28 V (0.80 V at ss_cold). M5's extra Vsg grows with temperature as IF's saturation voltage does, which holds IF's margin at ff_hot without costing the pair at ss_cold. IF became 160 fingers of 10/1 over 625 ohm (0.1 V), and its replica runs at four times iref. The frontend bench (DC, schematic) now reads IF 0.063 / 0.066 / 0.055 V, cascode at least 0.069 V, tail 0.112 / 0.073 / 0.150 V and the pair 10.8 / 9.0 / 9.1 Ut at tt / ss_cold / ff_hot. On the same bench the first cut read IF -0.024 / -0.010 / -0.053 V.
- **Linearity split, first-cut sizes.** The front end alone (frontend bench, DC) read 0.032 / 0.045 / 0.031% of span at tt / ss_cold / ff_hot, with a compressive cubic of -16.7 / -12.1 / -22.2 uA/V3. One ring's odd part against its own current (ringsplit bench, `make split`) read 0.0014 to 0.018%, so the front end bends and the rings do not.
- **Linearity 0.097% at ff_hot after the headroom resize alone.** The vin pin settles through 10 kOhm and about 3 pF in 31 to 33 ns, and the pin's capacitive current inside each step's measurement window read as curvature (a transient cubic of -30.8 uA/V3 against -21.5 at DC). Each tuning step then overdrove the source for 20 ns so the pins landed within the step. The tuning bench now runs each level from its own operating point (below).
- **Linearity 0.054% at ff_hot with the overdriven steps.** The front end's cubic was the main term, and the vin-side tail fed about 6.5 uA/V into ring N alone (a 4.5% uneven split), which each ring's own curvature (f goes as I to the 0.83) turned into a differential quadratic of +1.2 to +1.8 MHz/V2. The tails went to 60 uA with 72 mV of degeneration, and the pair to 320/6. On the schematic the tuning bench then read 0.0052 / 0.0137 / 0.0311% with 136.1 / 107.6 / 144.5 MHz/V. At ss_cold the front end's own quadratic cancels the rings' part, so the 0.050% of the front end alone becomes 0.014% overall, which depends on the rings' curvature.
- **Tuning bench shortening refused.** With 75 ns steps the tt linearity moved by 0.0071% against an allowed 0.0043, and a 40 ps maximum step moved it from 0.0069 to 0.0223%. The bench keeps its 1.2 us.
- **Start-up independent of the ramp.** Without a charge path, a 0.2 us ramp left the ring current near zero at 0.3 us at tt and ss_cold. R2 became a 400 kOhm rhigh, and M8 and M9 charge the bias lines while iref sits a threshold above vbn. At DC they carry 0.09 / 0.07 / 12.7 nA against about 44 uA in M4, because R2 carries no DC current, so vbn equals iref and M8 and M9 sit at Vgs = 0. The bias keeps its single operating point. The 400 kOhm makes vbn slow to recover from a disturbance (about 20 us), seen only as a 0.3 mV common-mode drift over the tuning sweep.
- **Unbiased ring nodes settle under reset.** Before the bias is up at tt and ss_cold the nodes settle into the parked word with 19 to 37 tap transitions. reset_edges counts every tap edge once a ring has parked with its wavefront at node 0, and any fall of node 0 once it has read high, so that settling is not counted and any later movement is.

- **Tuning gain 100.7 MHz/V at ss_cold with the extracted core, 2.7% over the floor.** The drawn ring nodes carry 15.8 to 17.1 fF of wire against the 5 fF estimated on the schematic, which lowered the gain from 107.6 to 100.7 MHz/V at ss_cold and from 136.1 to 127.5 at tt (tuning bench, extracted core, first clean-clone CI run). The resistor between the pair's sources went from 9.8 to 9.2 kOhm. A scratch run with it read 106.1 MHz/V and 0.0098% at ss_cold, and 146.4 MHz/V and 0.039% at ff_hot (tuning bench, extracted core), with the IF margin at ff_hot moving from 0.0551 to 0.0550 V (frontend bench).

- **Tuning gain 89.1 MHz/V at ss, 1.08 V, 100 C (crossing, extracted core), against 98.** Both mirror cascodes sit 19 to 20 mV inside triode there, with x at 0.769 V over the ring bias's input, and the vin-side pair keeps 2.9 Ut at vin = 0.8 V (frontend bench at the crossing). The other five crossings and five mismatch samples at tt hold gain and linearity (doc/crossings.md). Fixed by the headroom work below.
- **No room for both margins at ss, 1.08 V, 100 C within the cascode path alone.** IF and the cascode each need about 0.14 V of saturation voltage there (4.4 Ut, weak inversion) plus their 0.05 V, over a ring-bias diode at 0.60 to 0.61 V, and IF's degeneration took 0.11 V with rppd at its high corner. That came to about 30 mV more than 1.08 V, wherever x sat. With the ring bias's series resistor gone (31 mV back) the frontend bench (DC, schematic) still read the cascodes at 0.010 V and IF at 0.059 V there, while IF at ff, 1.08 V, 100 C read 0.051 V, so raising x by R5 alone could not serve both. A wider cascode helps little (80 fingers save 7 mV of Vdsat, 160 fingers 11 mV), and so does a wider IF (6 mV at twice the gate). IF's degeneration therefore went from 625 to 400 ohm (64 mV at 160 uA), the cascode from 40 to 80 fingers, and R5 from 15 to 8.6 kOhm, which raises x by about 40 mV. The frontend bench then reads at least 0.055 V for IF and 0.053 V for the cascodes at 1.08 V, 0 C and 100 C, at every process corner. The cost is IF noise: 39.7 nV/rtHz white and 25.7 of 1/f at ss_cold against 36.5 and 20.2 with 625 ohm (model bench .noise, estimates). The model's SNDR at ss_cold fell from 59.67 to 59.09 dB (scratch runs, extracted core), which the next note recovers.
- **Tuning gain 95.5 MHz/V at ss, 1.08 V, 100 C with the cascodes in saturation (crossing, extracted core), against 98.** The cascodes keep 0.054 V there, but the ring's own df/dI is 0.705 MHz/uA against 0.796 at ss_cold (ringsplit bench, schematic, `make split`), and the front end's transconductance is 158 uA/V against 171 (frontend bench, DC). With 7.9 kOhm between the pair's sources the gain there became 100.2 MHz/V, but the linearity at ff_hot read 0.048% of span against 0.05 (tuning bench, extracted core, scratch runs), and 150 ns steps left it at 0.049%, so the curvature is real and not the bench's. We kept 8.4 kOhm, and the crossing stays listed in signoff/pending.

## Logic and its check

- **Decode bubbles on tap 0 away from its own transitions.** Under the decode rule, such a bubble mirrors the state (7 reads as 24). A metastable sampler cannot cause it, because tap 0 is stable in those states, so the rule was kept. Bubbles on taps 1 to 14 in every state, and on tap 0 at its own transitions, stay within one state while tap 0's edges keep their order with tap 1's (the next note).
- **Tap 0's edges after tap 1's on ring N at ss_cold.** A run of 54 clocks with 2 nH package leads, outside the benches, read 2 of 108 ring advances 3 states off against the rings' own phase, while the convert bench, whose reference decodes the same taps, saw none. Tap 0 alone also drove its counter's inverter, two clock pins and 3 fF of wire, 11.5 fF over the other taps' 17.5 fF, which delayed its edges by about 55 ps. The state between tap 0's fall and tap 1's rise is one of the narrow ones, 36 to 57 ps on ring N at ss_cold, vd = -0.09 V, so tap 1 rose 12.9 ps before tap 0 fell there (convert bench; 20.6 ps at tt). The convert check now reads the least such time as the tap_order row. Scratch runs of megring_adc at ss_cold, vd = -0.09 V (200 ns, 1 Ohm leads) read the gap on ring N against 36 to 57 ps for the other narrow states: tap 0's output inverter 1.66, 2.0 and 2.2 times wider gave 26.3, 26.5 and 23.7 ps, because its larger gate slows the weak first inverter; each counter's clock through its own inverter pair gave 19.4 ps, and with tap 0's inverter 1.33 times wider 41.5 ps, which needs the core drawn again. A kit buf_1 at tap 0's sampler input, driving the counter's clock wire, leaves 2.8 fF on tap 0 and gives 39.2 ps on ring N and 61.8 ps on ring P, with no change to the core, so it was kept. The same scratch runs at vd = -0.09 and +0.09 V read that gap at 29.5 ps or more at the three corners and the seven crossings of `make crossings` (least at ff, 1.08 V, 100 C, where the other narrow states read 30.8 ps or more), against -25.4 ps at ss, 1.08 V, 100 C and -16.0 ps at ss, 1.08 V, 0 C with rppd best before the change. At ff, 1.32 V, 0 C and vd = -0.09 V the scratch run with KLU and a relative tolerance of 1e-3 stopped on a time step too small at 180 ns, so that point ran with Sparse and 1e-4 (84.8 ps). The convert bench then reads tap_order 59.1, 37.2 and 92.2 ps at tt, ss_cold and ff_hot (single runs).
- **One clock 3 states off in the convert bench at tt with the extracted core.** The reference read the taps at the buffered clock's mid-swing, but a flip-flop takes D about one setup time earlier. Shifting the reference on that record showed every one of its 30 steps matching exactly at 100 ps early, and a spread of 60 to 120 ps early keeping every step within one state, against 10 exact steps and one off by 3 at the mid-swing. The first clean-clone CI run of the extracted core then missed the function row at tt (1 clock) and ss_cold (3 clocks). On its records the steps match exactly at 100 ps early at tt, near 150 ps at ss_cold and near 75 ps at ff_hot, which follows the flip-flop's setup time over corners. The check now reads the taps 0.11 ns early at every corner, the sampler's setup time with the sharpest slews in the kit's typical Liberty, which leaves no clock off by more than 2 states on those records at any of the three corners (at most 1 at tt, 2 at ss_cold and ff_hot).
- **Two clocks 3 states off in the convert bench at ss_cold with the counters (clean-clone CI run of commit 9ae08b3).** The check still read the taps 0.11 ns early at every corner. A scratch run at ss_cold with the sampled taps written into the record showed the taps matching the samplers' bits best 160 ps early there, and the two clocks were those where a state boundary lay between 110 and 160 ps before the edge. The check now takes one lead a run, the middle of the leads on a 10 ps grid from -200 to +500 ps at which the taps' levels best match the sampled taps, and fails where the best match lies at an end of the grid. The convert record now holds the sampled taps. On that scratch record the check reads 0 clocks off at 160 ps, with 4 sampled tap bits differing from the taps there.
- **The convert check refused a real ngspice record.** wrdata prints nine digits, so close time points repeat. Equal times are now accepted and only decreasing time fails.
- **An inverted sampling clock went almost unseen by the check's tests (9 errors).** The dither of the synthetic rings was too small. It was widened to +-4 states, which gives 37 errors.
- **Removing the step window went unnoticed by the check's tests.** A case with steps of 15 to 16 states after the first word was added. That case (a true step of 16) is overrange for the fixed window below and now folds to -14, so it stays in the tests as a listed expected failure. The full-scale and +-15 cases cover the window instead.
- **The centred step window locked onto the wrong alias after a full-scale input step.** From vin = 0.6 V a jump to 0.8 V gave steps of +7 to +10 that decoded as -23 to -20, and the window, centred on the last word's mean step, followed them. The window is now fixed at -15 to +14, with a residue of 15 read by the sign of the previous step. The rtl bench gives 1,448 failures with the old RTL and 0 with the new one.
- **A step of +15 right after a step of zero or less reads as -15.** The residue of 15 is then ambiguous on the taps alone. For the worst part (182 MHz/V, +21 mV) with full-scale input steps at random points in the clock, the rtl bench counts 2 wrong steps in 2,046 clocks (worst_step_wrong_steps), which spoil 4 words by up to 3.8% of span. The ring cycle counters removed the window, and the same case now reads 0 wrong steps in 2,046 clocks (rtl bench).
- **The model ignored its parameter file.** A case statement on a string compiled in Icarus 13 but matched no name, so every run kept the model's built-in values. The names are now compared one by one, and an unknown name stops the run.
- **The model did not park when rst_n started low.** Its reset block waits for a change of rst_n, which never comes if rst_n is low from time zero. The model now parks from its initial block too, and the rtl bench leaves rst_n unknown until its first reset.
- **The first counter decoder could hold valid low for good.** It zeroed every step until both rings had shown a state where both counters are settled (3 to 13 or 18 to 28), so a ring that sat from reset in 29 to 2 or 14 to 17, as a ring locked at twice the clock can, never let valid rise. The model's tone testbench stopped with valid low for both rings held at exactly 100 MHz and parked at state 15 (tests/test_model_tb.py). An advance is now also taken as known where both of its phases came through the same counter before the offset was first learned, because the offset then cancels, and the sinc2 restarts its word count after any word that held an unknown step.
- **The reset word of the retimed taps taught the decoder a false counter offset.** The samplers and the retiming flops leave reset cleared, and a cleared tap word decodes as state 23, where both counters look settled, so the first decoder learned an offset of zero before any real sample and read whole turns wrong until the next safe state (scratch bench of the decoder with ideal rings). The decoder now ignores the word of the first rising edge after reset.

## Layout

- **Stale Magic views were read back.** `load` picked up .mag files left by earlier runs. The layout script deletes them before drawing.
- **Magic DRC on vias.** Too little metal around vias and wires under the minimum area. Vias got 0.3 um pads and short columns were lengthened.
- **rppd vanished in LVS.** Magic writes rppd without its EXTBlock layer. scripts/gds_extblock.py adds it to the GDS after Magic, and fails on a layout without rppd.
- **vss reached only through the substrate.** The Metal5 vss strap missed the vss bar, which signoff's LVS refused. The bar was extended.
- **Ring nodes extracted at 29 fF of wire.** Node tracks now stop at their last via, the band links sit next to the taps, and the tracks are spaced out, which brought each node to 17.0 to 18.3 fF. The schematic had estimated 5 fF, and the extracted ring ran at 89.3 MHz with 119 MHz/V at tt against 132.6 MHz/V on the schematic (first-cut front end, tuning record read by tuning_fit.py, not a sign-off run). The estimate in the schematic ring was raised to 17.5 fF.
- **An extracted bench cost three times the schematic one.** Every finger of the mirrors became its own device, 876 transistors against about 300. See the CPU notes below.
- **Inner probes are not mapped through a level above the drawn core.** signoff maps schematic-style names such as xcore.xringp.n3 where a deck instantiates the core itself, but not through megring_analog, where ngspice stopped on the .ic lines. The benches name the extracted nets directly (xcore.xringp_n3).
- **The planted mirror fault went unseen.** It shortens the mirror's resistor in its schematic, which the extracted core no longer reads, and LVS does not compare resistor bodies.

## Benches

- **The ring split read 0.17% of span on one ring after the ring bias grew nine times.** By a hand estimate from the gate areas, the stacks put about 25 pF on vsn and 12 pF on vsp, which settle with time constants near 30 ns, and the split's current levels (2 then 5 uA steps, 100 ns each) were still settling in their windows by amounts that followed the step. With 300 ns levels the same ring reads 0.0022% at tt against 0.0015% for the old ring bias (ringsplit bench, schematic, scratch runs).
- **The tuning bench read 0.076% of span at ff_hot after the ring bias grew (extracted core, scratch run).** The first measured step followed a level settled at the operating point, while every later step carried the ring bias's lag from the step before. Leaving that step out gave 0.015%. The sweep now starts two steps below full scale (1.3 us in place of 1.2 us). On the final sizes it reads 0.040% at ff_hot, where ring N's curve bends near vin = 0.6 V, and with 150 ns steps (scratch run, 7.9 kOhm between the pair's sources) the figure moved by less than 0.001%, so the steps now settle and what is left is the circuit's.

- **A whole-converter bench cost 2,170 CPU-seconds a simulated microsecond at tt.** ngspice spent 12 ms an iteration loading about 1,350 PSP devices, 71% of them in the 30 sampler flip-flops, at about 52,000 time points a microsecond and 3.6 iterations a point. Looser tolerances (reltol 1e-3, vntol 1e-5, trap) saved at most 15%. The tuning, offset and start-up benches now hold megring_analog, the converter less its samplers, with each tap loaded by its flip-flop's D-pin capacitance. The power and convert benches keep the real samplers.
- **A tuning sweep with input steps through 10 kOhm read settling as curvature.** The pair's gate capacitance and the source resistance give a tail that the first step, settled at the operating point, did not share. The sweep now starts one step below full scale, vd is read at the pins over the same whole ring periods as each frequency, and each ring gets its own line.
- **A stepped agreement run read 0.63% of full scale off the model at ff_hot.** After a 90 mV step of vin the rings were still moving 75 ns later. The agreement's transistor side now runs each of the three levels from its own operating point, which settles in about 30 ns at the same CPU cost.
- **The counters took convert at tt to 3,419 CPU-seconds, over the 2,400 allowed a run.** The 16 flip-flops of the counters and their samplers made each time point 1.75 times as dear (cpu bench, 50 ns at tt: 139 s before them, 244 s with them), although the time points grew by only 6%, and holding the counters still saved only 11%, so the flip-flops' devices, not their switching, set the cost. KLU cut it by 15% and KLU with a relative tolerance of 1e-3 by 26% (181 s). The convert, power and cpu decks now use both, because the convert check compares the logic with the same simulated rings and power is judged to 5%.

- **The offset bench read every offset 39% high.** Its step from vd = 0 to +0.05 V read the gain at 104 MHz/V against the tuning bench's 145, because the ring bias's stacks were still settling 100 ns after the step, and the offset is the rings' difference divided by that gain (sample 1: 3.42 mV stepped against 2.47 mV settled). The bench now runs the two levels as 50 ns transients, each from its own operating point (80 ns levels read the same to 0.1%), and the sigma of 30 samples is 2.37 mV against 3.28 (final CI runs).
- **The stepped tuning sweep under-read the differential quadratic.** Eleven levels each run from their own operating point for 80 ns (scratch runs, extracted core) read a differential quadratic of 1.51 MHz/V^2 at tt and 1.39 at ff_hot, against 0.18 and 0.72 from the sweep stepped every 100 ns, while the cubic and the gain agreed (-10.7 against -8.5 MHz/V^3 and 145.26 against 145.37 MHz/V at tt). The model's fit, from the front end's DC sweep and ring levels run from their own operating points, holds 1.53 and 1.38 MHz/V^2. With the quadratic, the linearity reads 0.041% of span at tt and 0.051% at ff_hot against 0.05, where the stepped sweep read 0.012% and 0.040%. What in the stepped sweep hides the even order was not found. The tuning bench now runs each level from its own operating point, and the linearity row at ff_hot stays in signoff/pending until the even-order correction is built.
- **The print step of 20 ps was every transient's largest step.** ngspice takes the print step as its largest step when the tran line gives none, and the cpu bench (50 ns at tt) took 2,553 steps at reltol 1e-3 and 2,544 at 2e-3, so the cap and not the ring edges set the step. At 80 ps it took 722 steps and 77 CPU-s against 161, and at 100 and 150 ps about 655 steps and 82 to 84 CPU-s, where the ring edges set the step (cpu bench variants, scratch runs). convert at ss_cold fell from 3,071 to 1,456 CPU-s with no clock off, and start-up at ss_cold from 871 to 454 CPU-s at 0.083267 us against 0.083251. Those two benches and the cpu bench now run at 80 ps. The benches that measure frequency keep 20 ps: at 80 ps the tuning bench read 0.0487% of span at ff_hot against 0.0400%, and the model bench at ss_cold fitted a differential cubic of -0.47 MHz/V^3 against -6.66, which took its SNDR from 59.40 to 60.33 dB. Power keeps 20 ps as well: 1.1425 mW at 80 ps against 1.1371 mW (scratch runs, extracted core).
- **The model bench stopped at ss_cold (clean-clone CI run of commit 9ae08b3).** The rail sweep printed vd = -0.1 V a hair below the bound, so the rail table held -0.1 V twice, and the model refused a table that does not rise. Sweep points within a microvolt of a bound are now left out, and the same bench at ss_cold reads 59.40 dB (scratch run).

- **CI took 85 minutes with the counters (clean-clone run of commit 94388c6).** convert cost about 2,500 CPU-seconds a corner, signoff starts the benches in the order of the specification's rows so convert started about 20 minutes in whatever the configuration's bench order, and the model bench stopped at ss_cold. With the 80 ps step, the settled offset and tuning levels and the rail table mended, the run on 9e1de76 took 51.5 minutes, and the model bench's nine simulations a corner at once had crowded its first minutes (tuning 1,284 to 1,350 CPU-s a corner against 641 alone). With the model bench running one simulation at a time under signoff run, the run on 4a7c9e2 took 50 minutes, still over 45. The run on 874a77a took 33.7 minutes (README, CPU).

## Noise and SNDR

- **The model missed the sndr row at ss_cold and ff_hot (first model bench run).** It read 58.2 dB at tt, 57.5 dB at ss_cold and 58.0 dB at ff_hot against 58. The front end's share was 58.3 to 58.9 dB, led by the 1/f noise of the ring biases' vsp branches (76 to 81 nV/rtHz at the input as an in-band equivalent), the ring-bias diodes (35 to 41) and the ring stages' own 1/f (40 to 44), against 25 budgeted for all 1/f. These are estimates from .noise of the schematic leaves. The vsp branch sets every starve PMOS of its ring, and at 35 uA in 35 um2 (MM) and 36 um2 (MP) of gate it was the noisiest current in the ring.
- **Attempt 1: four times the vsp branch's gate area at the same W/L.** The copy stack went from four 8.75/1 units to eight 17.5/1 units, and the PMOS diode from three 24/0.5 to six 48/0.5 units. With only the noise run changed, ss_cold read 58.6 dB (front-end share 60.2 dB). With the core drawn and extracted that way, ss_cold read 57.2 dB and ff_hot 54.2 dB, the differential cubic at ff_hot grew from -26.5 to -61.6 MHz/V^3 and the quadratic from 1.5 to 4.9 MHz/V^2, and model_agreement reached 0.26% at ff_hot. The eight-unit copy no longer tracks the four-unit diode over the ring's current range, so the PMOS starve current bent against the NMOS one. Model bench at ss_cold and ff_hot, scratch runs, not a sign-off run.
- **Attempt 2 (kept): twice the vsp branch's current at the same density.** The copy stack keeps four units, now 17.5/1 with 2 fingers, and the PMOS diode keeps three units, now 48/0.5 with 4 fingers. The branch carries 70 uA, which halves its relative white and 1/f noise, and the stacks still track the diode. The model bench then read 58.5 dB at ss_cold and 59.4 dB at ff_hot, with the agreement within 0.011% (scratch runs, extracted core). The power budget takes the extra 2 x 35 uA.
- **Nine times the ring bias's static gate.** The NMOS diode and its vsp copy became twelve units each (75/1 and 52.5/1) and the PMOS diode nine units of 144/0.5, at the old W/L, density and finger widths, with the starve devices unchanged. With the 625 ohm IF, the ring bias's 1/f fell from 41.3 to 13.9 nV/rtHz (diodes) and from 57.0 to 19.2 (vsp branches) at ss_cold, and the model read 59.89 dB there (scratch run on the old extracted core).
- **SNDR at ss_cold 59.09 dB after the IF degeneration cut, against 59.3 aimed for.** The model's distortion share, led by the differential quadratic from the vin-side tail's current, was 65.6 dB and the front end's 61.7 dB. The resistor between the pair's sources went from 9.2 to 8.4 kOhm, which centres the typical gain near 145 MHz/V (the specification's typical is 140) and lifts the signal over every noise behind the pair. The tail degeneration went from 72 to 86 mV, which cuts the vin-side tail's common-mode current from 7.3 to 6.6 uA/V at ss_cold (frontend bench, DC) and keeps the tail 0.056 V beyond its edge at ss, 1.08 V, 100 C. The model then read 60.38 / 59.40 / 60.40 dB at tt / ss_cold / ff_hot (scratch runs, extracted core). The project's sndr_margin row asks 60 dB and stays open at ss_cold until the even-order correction is built.
- **SNDR 56.66 dB at ss, 1.08 V, 100 C against 58 (model bench at the crossing, extracted core).** The differential
  quadratic there was 2.19 MHz/V^2 (1.38 to 1.53 at the three corners), and the distortion share 59.9 dB. Taking
  the model's composition apart, the rings' own curvature gave +2.82 MHz/V^2 and the pair currents' quadratic
  -0.65. The curvature term comes from an uneven split: the vin-side tail's drain follows vin at 0.8 V/V, and its
  output conductance (about 7 uS at 10 um, 6.0 at 20 um and 5.0 at 40 um, DC runs of the tail alone at ss, 100 C)
  drew about 6 uA/V more into ring N than ring P gave up, at every corner. Each ring's curvature then turned that
  into a quadratic, largest where the rings bend most, at low supply and heat. The gain of 95.7 MHz/V there lowers
  the other shares as well. Four attempts were run. The first two ran the model bench at the crossing with the core
  from its schematic and 8.5 fF of estimated wire on every ring node, which reads 56.79 dB on the landed design,
  and the last two ran the benches on the extracted core:
  - Attempt 1, tails of 60 fingers of 8/20 at the same W/L and degeneration: 57.53 dB, with the split cut by 18%.
  - Attempt 2, starve devices 1.5 times wider (26.4/0.5 and 7.5/1): the distortion share rose to 64.1 dB, but
    the vsp branches' input-referred noise rose from 29 to 44 nV/rtHz, the jitter share fell by 1 dB, and the
    gain rose to 124 and 176 MHz/V at the crossing and tt, which would have to be centred again. 57.73 dB before
    centring, and the core would have to be drawn again, so it was left out.
  - Attempt 3, tails of 60 fingers of 6/40 over 520 ohm (31 mV), with the bias reference at the same finger. A DC
    scan of tail length, width and degeneration showed that at long channels the tail's Vds buys more output
    resistance than degeneration does. The model bench with the extracted core read 58.50 dB at ss, 1.08 V,
    100 C and 59.69 at ff, 1.08 V, 100 C, and linearity fell to 0.030 / 0.029 / 0.046% of span at tt / ss_cold /
    ff_hot (tuning bench). Start-up failed at every corner and crossing, though: vbn then carried about 44,000
    um2 of tail and reference gate, which the reference charges with a time constant of its gate capacitance
    over its own gm, and M8 held IF's gate low meanwhile, so the rings ran at 300 to 540 uA until 0.5 to 1 us
    and had no clean wavefront by 0.35 us (startup bench, extracted core). A start-up NMOS from vdd into vbn,
    gated by iref, latched vbn at 0.7 V (scratch run), and wider M8 and M9 only moved the time.
  - Attempt 4, kept: tails of 60 fingers of 4/25 over 650 ohm (39 mV), about 18,000 um2 on vbn with the
    reference. The split falls to 4.9 to 6.1 uA/V over the corners, and the tail keeps 0.055 V beyond its edge at
    ss, 1.08 V, 100 C. Start-up alone then took 0.32 and 0.34 us at ff and ss, 1.08 V, 100 C, so M8 and M9 became
    four times wider and R2 fell from 400 to 100 kOhm, because with 400 kOhm an overshoot of vbn could only
    return through about 1 uA. The model bench with the extracted core reads 58.24 dB at ss, 1.08 V, 100 C and
    59.38 at ff, 1.08 V, 100 C, and start-up takes 0.087 to 0.243 us at the three corners and five crossings
    (startup bench, single runs), against 0.031 to 0.084 us before.
- **Model agreement 0.34% of full scale at ff, 1.08 V, 100 C with 40 um tails (scratch run, schematic core).** The
  tails' 29,000 um2 of gate leaked about 3 nA at ff, 100 C through the bias's 400 kOhm R2, which moves vbn by 1.2 mV
  and IF with it. The model's ring levels replace the pair by current sinks, so their vbn carried no tail gate, and
  the model read the mean step 0.45% under the transistors' there. The ring-level decks now hold the pair and tails
  at vd = 0 with their drains on a source of their own, and the same run reads 0.0043%. With the 25 um tails that
  were kept, the leakage moves vbn by 0.58 mV at ff, 100 C (DC operating points of the bias with and without vi).
