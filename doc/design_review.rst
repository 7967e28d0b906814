Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below keeps its
failing case, its severity, the fix taken into the design and the test or run that covers it. Where the covering
test belongs to a part that is not built yet, the row says so, and that part is listed in signoff/pending.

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
     - The pair drain joins megring_mirror at the cascode's source (node x, near 0.95 V). The vin-side branch is
       sized as one stack at both ends of vin and at 0 C and 100 C.
     - tuning bench at every corner (linearity row), which prints pair_margin_v, tail_margin_v and the mirror
       margins (Vds beyond the saturation edge). The ss, 1.08 V, 100 C crossing is not run yet (crossings in
       signoff/pending).
   * - 2
     - high
     - Linearity at ff_hot. gm R falls to about 7.4 with rppd at its low corner, and the pair cubic alone reaches
       0.045 to 0.06% of span.
     - The pair swings only +-0.15 of its 47 uA tail.
     - linearity row at ff_hot (tuning bench). It is not met yet (0.064% of span, schematic), and the row is in
       signoff/pending with its attempts in doc/failures.md.
   * - 3
     - high
     - The ring-bias diode and vsp branch were missing from the noise and power budgets.
     - Both added. The model's .noise run is to span vi, mirrors and ring bias together.
     - power row (power bench). The noise terms and the sndr row belong to the model bench, which is not built
       yet.
   * - 4
     - high
     - Tuning gain at the crossings. A short-channel ring reaches 187 to 199 MHz/V at ss, 1.08 V, 0 C with rppd
       low, and 93 MHz/V at ff, 1.32 V, 100 C with rppd high.
     - Long-channel, low-threshold inverters (elasticity near 1.3), no MIM on ring nodes, typical gain centred
       near 135 MHz/V.
     - tuning_gain row at every corner (tuning bench). The two passive crossings are not run yet.
   * - 5
     - high
     - CPU. 40,000 steps a simulated microsecond was assumed, not measured, and the benches came to 350
       CPU-minutes or more.
     - Steps per microsecond measured on 50 ns of megring_adc. Every bench but startup starts from an .ic with one
       wavefront and settled bias.
     - The CPU table in the README, from the benches' own runs. The samplers hold 71% of the devices, so the
       tuning, offset and start-up benches hold megring_analog with D-pin loads.
   * - 6
     - high
     - The mod-30 step wraps at 182 MHz/V, +21 mV offset and vd = +0.1 V (about 1% of clocks read -15).
     - The step is taken mod 30 into a window centred on the last word's mean step, and over marks words past
       14 states.
     - RTL in megring_dsp, and the convert bench's check, which forms the reference steps through the same
       window. The logic bench case at +0.1 V, 182 MHz/V, +21 mV is not built yet.
   * - 7
     - medium
     - Counting ones folds states 16 to 29 onto 14 to 1.
     - state = n when tap 0 reads one, else (30 - n) mod 30.
     - function and function_typical rows (convert bench). The logic bench over all 30 states with single-bit
       bubbles is not built yet.
   * - 8
     - medium
     - The first words after reset carry a half-filled sinc2 window and are marked valid.
     - valid stays low for three words after rst_n rises, and the clock runs before rst_n rises.
     - RTL in megring_dsp. The reset test in Icarus is not built yet.
   * - 9
     - medium
     - The rings' offset line had no device plan, and the ring-bias diode is not averaged over the stages.
     - Ring-bias diode of about 100 um2 with L of 2 um or more, starve devices at its current density.
     - offset_sigma row (offset bench, 30 samples at tt).
   * - 10
     - low
     - The samplers and the retiming flip-flops share a clock edge.
     - megring_dsp retimes on the falling edge.
     - convert bench. The flow's hold-slack row is not built yet.
   * - 11
     - low
     - No bench can see a lock dead band at the clock's second harmonic.
     - A make target with package inductance steps vd by 0.1 mV over +-2 mV.
     - Not built yet. It comes with the drawn core.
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
     - Not built yet. It comes with the model bench.
   * - 14
     - low
     - Two separately quantized rings give 71.3 to 71.8 dB, not 73, and 0.05% of span is about 66 dB HD3.
     - Budget table restated.
     - Not built yet. The model bench with its noise terms off checks the quantization figure.
