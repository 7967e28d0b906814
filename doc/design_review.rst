Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in it, and the first cut was reviewed
again from its netlists, benches and CI records. Each finding below keeps its failing case, its severity, the fix
taken into the design and the test or run that covers it. Where the covering test belongs to a part that is not
built yet, the row says so, and that part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Pair headroom at vin = 0.8 V, ss, 1.08 V. A diode-input PMOS mirror leaves the pair 0.11 V of Vds and bends
       the top of the sweep by 0.07% of span at 0 C and 0.3% at 100 C.
     - The pair drain joins megring_mirror at the cascode's source x. The vin-side branch is sized as one stack at
       both ends of vin and at 0 C and 100 C.
     - margin_pair and margin_tail rows (frontend bench) at every corner, and the linearity row (tuning bench).
       The margin rows at 1.08 V, 0 C and 100 C hold at every process corner. The ss, 1.08 V, 100 C crossing
       misses on gain alone: the cascodes keep 0.054 V and the pair 4.1 Ut, and the gain is 95.5 MHz/V
       (doc/crossings.md, listed in signoff/pending).
   * - 2
     - high
     - Linearity at ff_hot. gm R falls to about 7.4 with rppd at its low corner, and the pair cubic alone reaches
       0.045 to 0.06% of span.
     - The pair swings only a small share of its tail current.
     - linearity row at ff_hot (tuning bench, extracted core). Its state is in the README's results table.
   * - 3
     - high
     - The ring-bias diode and vsp branch were missing from the noise and power budgets.
     - Both added. The model bench's .noise run spans vi, mirrors and ring biases together. It showed the vsp
       branches leading the input noise with their 1/f, so each branch now carries 70 uA at the diode's current
       density instead of 35 uA, which halves its relative noise (doc/failures.md).
     - sndr row at every corner (model bench, with each noise group's input-referred density and each term's
       SNDR share printed), and the power row (power bench).
   * - 4
     - high
     - Tuning gain at the crossings. A short-channel ring reaches 187 to 199 MHz/V at ss, 1.08 V, 0 C with rppd
       low, and 93 MHz/V at ff, 1.32 V, 100 C with rppd high.
     - Long-channel, low-threshold inverters, no MIM on ring nodes, typical gain centred near 135 MHz/V.
     - tuning_gain row at every corner (tuning bench), and the two passive crossings in doc/crossings.md.
   * - 5
     - high
     - CPU. 40,000 steps a simulated microsecond was assumed, not measured, and the benches came to 350
       CPU-minutes or more.
     - Steps a microsecond measured on 50 ns of megring_adc (`make cpu`). Every bench but startup starts from an
       .ic with one wavefront and settled bias.
     - The CPU table in the README, from the final CI run.
   * - 6
     - high
     - The mod-30 step wraps at 182 MHz/V, +21 mV offset and vd = +0.1 V (about 1% of clocks read -15).
     - Superseded by finding 19: the step is taken into the fixed window -15 to +14 with a residue of 15 read by
       the previous step's sign, so every step from -15 to +15 decodes exactly. over marks words past 14 states.
     - rtl bench around the model (steps of +-15 after steps of the same sign, full-scale steps, and the worst part
       at 182 MHz/V, +21 mV and idle 100.835 MHz at +-0.1 V with zero wrong steps), and the convert check, whose
       reference goes through the same window.
   * - 7
     - medium
     - Counting ones folds states 16 to 29 onto 14 to 1.
     - state = n when tap 0 reads one, else (30 - n) mod 30.
     - rtl bench: every state of both rings with every tap flipped once in the stream from the model (848
       combinations, the step moving by one state at most and back on the next clock, words exact), the decoder
       probe over all 30 states, and the function rows (convert bench).
   * - 8
     - medium
     - The first words after reset carry a half-filled sinc2 window and are marked valid.
     - valid stays low for three words after rst_n rises, and the clock runs before rst_n rises.
     - Reset test in the rtl bench around the model in Icarus: valid low for the first three words of every case,
       unknown outputs and retimed taps counted after reset (logic_reset row, 0 unknown outputs), and the first
       valid word of a DC input within 0.0089% of full scale of its ideal value.
   * - 9
     - medium
     - The rings' offset line had no device plan, and the ring-bias diode is not averaged over the stages.
     - Ring-bias diode as a 100 um2 series stack, small per-stage starve devices.
     - offset_sigma row (offset bench, 30 samples at tt).
   * - 10
     - low
     - The samplers and the retiming flip-flops share a clock edge.
     - megring_dsp retimes on the falling edge.
     - flow_hold row (stock OpenROAD flow at the slow and fast corners with a 5% derate, 0.095 ns worst hold
       slack), and the convert bench.
   * - 11
     - low
     - No bench can see a lock dead band at the clock's second harmonic.
     - A make target with package inductance steps vd by 0.1 mV over +-2 mV.
     - `make dead-band`, run once at tt with 2 nH in each supply lead (doc/dead_band.md). No plateau at 100 MHz
       was seen in runs of 0.7 us, but each ring's frequency swings by about 50 kHz with its phase to the clock
       edges, repeating every fifteenth of a ring cycle, which gives an Adler lock band of 1.7 to 2.0 mV of vd.
       Whether a ring locks needs a longer run at one level. The finding stays open as dead_band in
       signoff/pending.
   * - 12
     - low
     - The function row's reference was undefined.
     - Each ring's reference state is read from its tap voltages at the sampling edge, and the expected word is
       the sinc2 of the reference steps.
     - function and function_typical rows (convert bench).
   * - 13
     - low
     - The model-agreement row from decoded codes carries up to 2/N states of quantization.
     - The transistor side comes from the rings' tap crossing times.
     - model_agreement row at every corner (model bench): the transistor side is the mean step from the
       extracted rings' crossing times at -0.09, 0 and +0.09 V, one short run from its operating point a
       level.
   * - 14
     - low
     - Two separately quantized rings give 71.3 to 71.8 dB, not 73, and 0.05% of span is about 66 dB HD3.
     - Budget table restated.
     - Model bench: the model run with its noise terms off prints the quantization and distortion figure beside
       the shares. With the model's typical parameters and idle 103.1 MHz, noise off, it reads 71.8 dB.
   * - 15
     - high
     - Mirror headroom. The first cut's IF sat 11 to 54 mV inside triode at every corner while the pair kept
       0.36 to 0.45 V beyond its edge.
     - x moved down to about vdd - 0.28 V (0.80 V at ss_cold) through a cascode-gate replica at a higher
       current density than the cascode, and IF became 160 fingers of 10/1 over 0.1 V of degeneration
       (doc/failures.md).
     - margin_if_p, margin_if_n, margin_cascode_p, margin_cascode_n, margin_tail (at least 0.05 V) and margin_pair
       (at least 8 Ut) rows at every corner, from the frontend bench.
   * - 16
     - high
     - Linearity at ff_hot was 0.064% of span, with a compressive differential cubic left between the rings.
     - The error was split first: the front end's differential current against vd (frontend bench) and each
       ring's frequency against its own current (`make split`). The front end bent (0.031% alone at ff_hot)
       and the rings did not (0.0014 to 0.018%), so the tails went to 60 uA over 72 mV of degeneration and the
       pair to 320/6. A settling error of the bench itself was removed by overdriving each tuning step
       (doc/failures.md). Later the tuning bench ran each level from its own operating point, which reads a
       differential quadratic that the stepped sweep had hidden: 0.051% of span at ff_hot. The tails then went
       to 4/25 over 39 mV (finding 41), and ff_hot reads 0.042%.
     - linearity row at every corner (tuning bench, extracted core), the frontend bench's linearity figure, and
       `make split`.
   * - 17
     - medium
     - The 1/0.13 um start device let the ring run under reset up to 70 to 90% of the ramp.
     - The start device was widened from 1/0.13 to 2/0.13 um, so node 0 holds through the ramp.
     - reset_edges row (startup bench) at every corner, at most 0 ring edges while rst_n is low.
   * - 18
     - medium
     - The leaf schematics were written by Python scripts, and a sheet claimed what the netlist did not.
     - The scripts are gone. The six .sch files are the sources, drawn by hand with wires and labels, and each
       device's size has its reason beside it.
     - Reading the sheets, rendered with xschem's print png under xvfb-run. Their netlists were compared line for
       line with the scripts' last output when they were redrawn.
   * - 19
     - high
     - Step window aliasing. From vin = 0.6 V a jump to 0.8 V decoded as -23 to -20 states a clock, and the window
       centred on the last word's mean followed it.
     - Fixed window -15 to +14, a residue of 15 read as +15 after a positive step and as -15 otherwise, in
       megring_dsp and in the convert check's reference.
     - rtl bench around the model (logic_bench and logic_coverage rows) with full-scale steps in both directions,
       landing at a random point of a clock, and steps of +-15 after steps of the same sign. The planted logic
       fault (the sign rule reading a zero step as positive) fails it.
   * - 20
     - medium
     - Starve devices at the ring-bias diode's current density carry 100 um2 of gate each and draw 45 to 75 fC
       into their drains on every edge, while shorter devices at the same current cost the diode its area and
       the offset budget.
     - Already met by the first cut, and the suggested shared starve device was not needed. The diode is a series
       stack of 25/1 units with 100 um2 of gate, while each stage has its own small starve pair (NMOS 5/1 with
       5 um2, PMOS 17.6/0.5), far above the diode's current density. The first cut measured this in three places.
       With one 20/5 diode and starve devices at its density the ring gave 0.32 MHz/uA at 69 MHz, which is the
       charge sharing of the case (doc/failures.md, first cut). After the change it gave 0.86 MHz/uA at tt, and
       the offset sigma with the rings included was 5.61 mV in 30 samples against 7 mV (offset bench, schematic).
     - offset_sigma row and the ring gain in the tuning bench.
   * - 21
     - high
     - The fixed window folds overrange. A true step of +16 reads as -14 and the sign rule holds the fold, and
       vin = 0 V before the rail is up reads as about +12 a clock with over low.
     - Each ring carries two 2-bit Johnson counters on its buffered tap 0 (A on the rising and B on the falling
       edge), sampled with the taps, and the decoder forms each ring's phase mod 120, so the step is exact from
       vin = 0 V to vdd. The sinc2 runs 18 bits wide, data saturates at +-32,767, and over is raised for every
       word whose mean step passes 14 states. The fastest ring with the pair fully steered runs at 137.8 MHz at
       ff, 1.32 V, 0 C, 23.4% under the 180 MHz that the counters allow (steered bench, extracted core).
     - rtl bench: the worst part with full-scale steps both ways (0 wrong steps in 2,046 clocks), the worst part
       ramped past +0.1 V (0 wrong steps), ramps to vin = 0 V and to vdd with the rail table (0 wrong steps,
       words saturated and over high), steps from -118 to +118 states, and over at exactly +-14,336 and
       +-14,337. `make steered` for the fastest ring. step_sign and trusted_overrange left signoff/pending.
   * - 22
     - high
     - Headroom at the ff, 1.08 V, 100 C crossing. The pair's margin moves one for one with vdd, and no split of the
       stack holds 8 Ut there.
     - The 8 Ut rule holds at the three corners. That crossing is judged on its measured linearity and gain, with
       the margins printed beside them.
     - tuning and frontend benches at the ff, 1.08 V, 100 C crossing (`make crossings`, doc/crossings.md):
       linearity 0.060% of span and 149.5 MHz/V with the pair at 2.8 Ut, and the linearity row fails at that
       crossing (signoff/pending).
   * - 23
     - medium
     - Start-up was set by iref charging about 5,000 um2 of gate on vbn from the start of the ramp, so a ramp under
       about 0.9 us missed 0.3 us at ss_cold. The bench's ideal iref drove 10 uA into the bias at vdd = 0.
     - megring_bias has a start-up path that charges the bias lines while the reference is starved and carries
       no current once it is biased. The startup bench ramps the supply to 90% in 0.2 us, and its iref complies
       only up to its supply.
     - startup row at every corner with the 0.2 us ramp, with rst_n released at 90% and with rst_n tied high.
   * - 24
     - high
     - CPU. The benches, the model bench, the core row and four faults came to 17,500 CPU-seconds or more before
       extraction, and no transistor run reaches valid.
     - convert as one 32-clock word from reset, power over 0.15 us, offset samples of 0.15 us and the start-up
       ramp of 0.2 us, each checked against its longer run. The tuning sweep keeps its 1.2 us, because the
       shorter ones moved linearity by more than a tenth of its margin. The extraction's parallel fingers are
       merged, which halves the core's devices. valid is left to the rtl bench. Later, convert and startup run
       with an 80 ps largest step where their figures held (the frequency benches keep 20 ps), the offset and
       tuning benches run each level from its own operating point (two 50 ns and eleven 80 ns levels), and the
       model bench runs its levels side by side.
     - The README's CPU table from the final CI run.
   * - 25
     - medium
     - IF noise. At 147 uA with 25 mV of degeneration each IF refers 38 to 42 nV/rtHz to the input against 25
       budgeted.
     - IF line re-budgeted at 45 nV/rtHz with about 0.1 V of degeneration.
     - Model bench .noise of vi, mirrors and ring biases at every corner, ff_hot included, which prints the IF
       line beside the others, and the sndr row. IF's degeneration is now 64 mV, which is what fits under x at
       ss, 1.08 V, 100 C (finding 27). In the final CI run the IF line read 43.2 nV/rtHz white and 26.3 nV/rtHz
       of 1/f as an in-band equivalent at ff_hot, white within its 45 nV/rtHz but the two together above it
       (the datasheet's noise table).
   * - 26
     - high
     - Counter relation after reset. A ring parks at state 15, so tap 0's first edge clocks counter B, while the
       model parks at state 0 and clocks A first. A decoder checked only against the model would read every A
       one turn low on transistors, about 540 counts rms at -0.089 V.
     - The decoder learns the A-to-B offset from clocks where both counters are safe, and the model parks at
       state 15.5.
     - rtl bench: every state of both counters of both rings with single-bit bubbles on the taps and on the
       counter bits near their own edges, the model parked at 15.5 and at 0.5, B's first count dropped, and a
       release of rst_n 2 ns before a clock edge, with no wrong step and no unknown output after reset. convert
       bench: its reference counts tap 0's crossings and judges each ring's advance mod 120, and it counts the
       clocks where a sampled counter disagrees with those crossings (counter_errors).
   * - 27
     - high
     - Noise margin by four times the starve devices' area brings back the drain charge sharing that cut the
       first ring's gain, and 60 dB at ss_cold needs about 63.4 dB from the front end.
     - The starve devices keep their area. The ring bias's static stacks (NMOS diode, vsp copy, PMOS diode) get
       nine times their gate at the same W/L, density, unit length and finger width. The cascodes' room at ss,
       1.08 V, 100 C comes from the cascode path: no ring-bias series resistor, x raised by the cascode-gate
       resistor, a cascode twice as wide, and 400 ohm of IF degeneration, because the path alone came about
       30 mV short (doc/failures.md).
     - `make split` (the README's table at tt, ss_cold, ff_hot and ss, 1.08 V, 100 C), the tuning_gain and
       power rows, the margin rows at 1.08 V, 0 C and 100 C at every process corner, and sndr_margin, met at
       ss_cold by 0.02 dB since the 25 um tails (finding 41).
   * - 28
     - high
     - Calibration switch distortion. A 2/0.13 um gate in series with the pair at ss, 1.08 V, 0 C runs from 7.1
       to 2.4 kOhm over the input range and gives HD2 of -60 dBc at 50 kHz into 3 pF of pair gate.
     - The gate is sized from its resistance slope for -80 dBc at 50 kHz, its leakage checked at ff, 100 C, and
       the term goes into the model.
     - Not built yet. megring_inmux and its transient bench come with the calibration work, listed in
       signoff/pending.
   * - 29
     - medium
     - Correction arithmetic. A one-bit-a-clock multiplier needs 48 to 56 clocks against 32, a gain over 1 wraps
       a saturated word, and the reference design's droop taps peak by 0.94 dB here.
     - Parallel or radix-4 multiplier or two-word pipeline, one saturation at the end of a chain wide enough
       for y^3, droop taps (-1/8, 1 + 1/4, -1/8).
     - Not built yet. The correction and its rtl bench cases come with the calibration work, listed in
       signoff/pending.
   * - 30
     - medium
     - Dead band in the wrong place. The clock's pull recurs wherever a ring runs at k/15 of the clock, and at
       tt both rings idle just above 28/15 of the clock, so a band may sit within a few mV of vd = 0.
     - The fitted pull goes into the model, which sizes every band at each corner against 0.1 mV, with two
       4 us transistor runs at tt to confirm it. A band is mended by keeping the samplers' and counters' clock
       current off the rings' supply.
     - model bench: the dead_band_mv row, the widest lock band of the model's rings under the pull that
       `make dead-band` fits on transistors at each corner (first and fifteenth harmonics of each ring's phase
       at the clock edge, with a package lead on every supply pin). At tt it reads 1.81 mV at vd = +82.7 mV,
       where ring P runs at twice the clock, and stays in signoff/pending. The samplers, counters and clock
       buffers now have their own supply pin (vddd). The two 4 us transistor runs (`make dead-band-long`) are
       not run yet, about 22,700 CPU-seconds each.
   * - 41
     - high
     - SNDR 56.66 dB at ss, 1.08 V, 100 C: the vin-side tail's conductance splits the signal unevenly.
     - Tails of 60 fingers of 4/25 over 39 mV, and a stronger start-up path in the bias.
     - sndr_hot_low row (model bench, `make crossings`): 58.24 dB with the model's 30 equal states; with the
       measured tap states it fails (signoff/pending).
   * - 42
     - medium
     - Tap 0's counter load delayed its edges past tap 1's on ring N at ss_cold, reading 3 states off.
     - Each counter takes tap 0 through a kit buf_1 beside its sampler.
     - tap_order row (convert bench).
