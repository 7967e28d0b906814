# Megring datasheet

Megring is a ring-oscillator delta-sigma ADC on IHP SG13G2 for the power manager of an accelerator die. It
digitises a divided on-die rail (vin, 0.6 to 0.8 V) against a 0.7 V reference (vref) into signed 16-bit words at
1.5625 MS/s from a 50 MHz clock. A resistor-degenerated V-to-I stage turns vd = vin - vref into a small change of
two ring currents, so ring P speeds up and ring N slows down as vin rises. Kit flip-flops sample the 15 taps of
each ring at 50 MHz, and two 2-bit Johnson counters on each ring's tap 0 count its whole turns. The logic decodes
each ring's phase mod 120 (four turns of 30 states), takes each ring's advance a clock and their difference as the
step, and decimates by 32 in a sinc2 filter. Each ring integrates and quantizes at once, so the step is
first-order noise shaped.

```
vin ──┐  ┌────────┐ xp  ┌────────────────┐ irp ┌────────┐ tp[14:0] ┌───────────┐ qp, ap, bp ┌───────────────┐
      ├──┤   vi   ├────►│ mirror P IF-IM ├────►│ ring P ├─────────►│ samplers  ├───────────►│ phase mod 120 │
vref ─┘  │ split  │ xn  │ mirror N IF-IM ├────►│ ring N ├─────────►│ 38 DFF    ├───────────►│ x2, advances  ├──► data[15:0]
         │ tails  ├────►│     (core)     │ irn │ (core) │ tn[14:0] │ counters  │ qn, an, bn │ step, sinc2   ├──► valid, over
         └───▲────┘     └───────▲────────┘     └───▲────┘          │ 8 DFF     │            └───────────────┘
iref ──► bias┴──────────────────┘           rst_n ─┘               └────▲──────┘
         └──────────── megring_analog ─────────────┘              clk ──┘  megring_adc (vddd)   megring_dsp
```
## Pins

| Pin | Direction | Block | Description |
|---|---|---|---|
| vin | analog in | megring_adc | divided rail, 0.6 to 0.8 V, about 3 pF of pair gate |
| vref | analog in | megring_adc | reference, 0.7 V |
| iref | analog in | megring_adc | 10 uA reference current into the pin |
| clk | in | megring_adc, megring_dsp | 50 MHz clock, running before rst_n rises |
| rst_n | in | megring_adc, megring_dsp | active-low reset of the rings, samplers and logic |
| vdd, vss | supply | megring_adc | 1.08 to 1.32 V, front end, mirrors and rings |
| vddd | supply | megring_adc | the same rail on its own pin, samplers, counters and their clock buffers |
| qp[14:0], qn[14:0] | between blocks | megring_adc to megring_dsp | sampled taps of ring P and ring N |
| ap, bp, an, bn (2 bits each) | between blocks | megring_adc to megring_dsp | sampled Johnson bits of counters A and B of ring P and ring N |
| data[15:0] | out | megring_dsp | signed word, new every 32 clocks, saturating at +-32,767 |
| valid | out | megring_dsp | high from the fourth whole word of known steps after rst_n rises |
| over | out | megring_dsp | the word's mean step is past 14 states a clock |
| step[7:0] | out | megring_dsp | signed phase step of the last clock, for test |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 100 | C |
| vin, specified | 0.6 | | 0.8 | V |
| vin, decoded exactly | 0 | | vdd | V |
| vref | | 0.7 | | V |
| iref | | 10 | | uA |
| clock | | 50 | | MHz |
| word rate | | 1.5625 | | MS/s |

The taps hold each ring's phase only within one turn, so each ring also carries two 2-bit Johnson counters
(kit flip-flops on vddd), clocked by tap 0's buffered output through a kit buffer beside tap 0's sampler, which
keeps tap 0's load near the other taps': counter A on its rising edge, where the ring's state goes from 0 to 1,
and counter B on its falling edge, from 15 to 16. Four more flip-flops a ring sample the counter bits with the
taps. The logic reads counter A for states 8 to 22 and counter B otherwise, so the counter
it reads has settled at least seven states before the sample and holds for seven more. The offset between the
two counters is learned wherever both have settled (states 3 to 13 and 18 to 28), never assumed from reset,
because a ring parks at state 15 and B may miss its first edge. Each ring's phase is then known mod 120 states
(four turns), its advance a clock is the difference mod 120, and the step is the difference of the two advances.
Decoding is exact while each ring advances fewer than 120 states a clock, and the design keeps every ring 20%
under 180 MHz so that the counter read keeps its settling time. That holds from vin = 0 V to vdd: with the pair
fully steered at ff, 1.32 V, 0 C the fastest ring runs at 137.8 MHz, 23.4% under 180 MHz (steered bench,
extracted core, `make steered`). Until a ring's offset is first
learned, an advance counts only where both its phases came through one counter, and step reads 0 otherwise.
rst_n may rise before the rail is up, and the first valid word follows four whole words of known steps.

## Output

The word is the sinc2 sum of the steps, with a DC gain of 1024 counts a state a clock. At the typical gain of
145 MHz/V, full scale (vd = +-0.1 V) gives about +-8.7 states a clock, or about +-8,900 counts. One state a
clock corresponds to vd = 50 MHz / (30 x gain), 11.5 mV at typical. The sinc2 droops 1.8 dB at the 390 kHz
band edge. The word saturates at +-32,767 and never wraps, and over is raised for every word whose mean step
passes 14 states (a word beyond +-14,336), whatever the input, so a rail at 0 V before it is up reads as a
saturated negative word with over high. Gain and offset are not trimmed on the chip.

## Results

The figures come from the clean-clone CI run on commit 874a77a (`make check`), and the curves from the same run.
megring_core ends with SIGNOFF PASS, and megring ends with SIGNOFF OPEN, with every row it misses listed as open:
the project's own row for the dead band. "Extracted" means megring_core simulated from its layout, with
megring_bias and megring_vi from their schematics. The specification's limits are in the first column.

| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| SNDR, -1 dBFS, 390 kHz band (at least 58 dB) | 60.8 | 60.0 | 60.7 | model fitted from the extracted core, noise from .noise estimates |
| SNDR, project row (at least 60 dB) | 60.8 | 60.0 | 60.7 | model |
| SNDR with the clock's pull, project row (at least 58 dB) | 58.7 | 59.8 | 58.5 | model with the pull of make dead-band |
| SNDR at typical, stretch (64 dB) | 60.8, missed | | | model |
| model against transistors, mean step at -0.09, 0, +0.09 V (at most 0.3% of full scale) | 0.0774 | 0.0596 | 0.0788 | model and extracted |
| deviation from a straight line over full scale (at most 0.05% of span) | 0.0366 | 0.0313 | 0.0422 | extracted, each level from its operating point |
| differential tuning gain (98 to 182 MHz/V) | 145.0 | 113.9 | 157.9 | extracted |
| input offset sigma before trim, 30 samples (at most 7 mV) | 2.36 | | | extracted, the kit's mismatch |
| start-up after the supply reaches 90% (at most 0.3 us) | 0.135 | 0.219 | 0.087 | extracted |
| ring edges while rst_n is low (at most 0) | 0 | 0 | 0 | extracted |
| power of the analog blocks, counters and samplers (at most 1.2 mW) | 1.135 | | | extracted |
| clocks whose step is off by more than 2 states, 30 clocks (at most 0) | 0 | 0 | 0 | extracted, with the counters and the logic |
| least time from an edge of tap 0 to tap 1's opposite edge, project row (at least 0 ps) | 59.1 | 37.2 | 92.2 | extracted, with the counters |
| decimated word against the rings' own phase (at most 0.5% of full scale) | 0.0058 | 0.0174 | 0 | extracted, with the logic, judged at tt |
| widest lock band of vd, project row (at most 0.1 mV) | 1.81, missed | 0.59, missed | 2.24, missed | model with the pull of make dead-band |
| headroom of IF, cascodes and tails at 1.08 V, 0 C and 100 C (at least 0.05 V) | 0.058 | 0.055 | 0.055 | schematic, DC, worst of the three devices |
| logic bench: failures, words and steps checked, unknown outputs after reset | 0, 26,713, 0 | | | RTL with the model |
| stock OpenROAD flow: routing violations, setup and hold slack at slow and fast Liberty with 5% derate | 0, 3.151 ns, 0.097 ns | | | megring_dsp routed |

At ss and ff, 1.08 V, 100 C the model reads 58.24 and 59.38 dB (model bench in `make crossings`, doc/crossings.md).
That holds with the model's 30 equal tap states; with the measured ones the SNDR row fails at ss, 1.08 V, 100 C
(signoff/pending).

megring_dsp routes to 0 violations in the kit's stock flow at 40% utilisation. The core measures
111.6 x 687.6 um (76,704 um2).

## Curves

The plots are written by scripts/datasheet_plots.py (`make datasheet-plots`) from the records of the signoff
run named above.

![Tuning curve and its deviation from a straight line at tt, ss_cold and ff_hot, extracted core](tuning_curve.png)

![Model output spectrum at tt](model_spectrum.png)

The core (both mirrors and both rings) is drawn in Magic and extracted for every transistor bench
(layout/megring_core.tcl, `make layout-png`).

![megring_core layout](megring_core_layout.png)

## Noise and SNDR

The model bench fits the model at each corner and converts a -1 dBFS tone (89 mV peak at 49.97 kHz, 4096 words
after 4 words of settling, no window). Each noise density below is an estimate from .noise of the schematic
leaves at the ring's operating point, referred to the input, because ngspice has no periodic noise analysis and
its devices are silent in transient. The 1/f column is the white density that would put the same power into the
band. The shares are the SNDR that each term would leave alone.

| Input-referred noise (nV/rtHz), white / 1/f | tt | ss_cold | ff_hot |
|---|---|---|---|
| pair | 4.7 / 2.0 | 4.3 / 2.0 | 5.8 / 2.2 |
| tails | 15.6 / 2.5 | 16.5 / 2.8 | 15.0 / 2.2 |
| degeneration resistor | 12.8 / 0 | 12.8 / 0 | 13.8 / 0 |
| mirror sources IF with their resistors | 40.1 / 25.4 | 39.9 / 25.8 | 43.4 / 26.3 |
| cascodes | 0.4 / 0.6 | 0.4 / 0.6 | 0.7 / 0.6 |
| ring-bias diodes | 21.8 / 11.9 | 22.7 / 13.0 | 21.7 / 10.9 |
| vsp branches | 24.5 / 16.9 | 25.0 / 17.9 | 25.5 / 16.6 |
| ring stages (white part in the jitter term) | - / 38.1 | - / 41.0 | - / 36.7 |
| total | 55.8 / 50.4 | 56.5 / 53.3 | 58.7 / 49.4 |

| SNDR share (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| quantization (model, noise off) | 71.6 | 68.6 | 73.4 |
| distortion (model, noise off) | 68.4 | 67.7 | 67.2 |
| ring jitter (estimate from .noise) | 68.8 | 67.3 | 70.0 |
| front end and ring bias (estimate from .noise) | 62.7 | 62.4 | 62.5 |
| SNDR of the model with every term | 60.8 | 60.0 | 60.7 |
| the same with the clock's pull in the rings (sndr_with_pull) | 58.7 | 59.8 | 58.5 |

The ring jitter comes from .noise of one stage at its switching point, as a white-FM term of 0.90 to 0.96 fs
(kappa squared), or about 0.011 to 0.012 states rms a clock. The ring bias's stacks carry nine times the gate of
the first design, so the ring stages' own 1/f and the mirror sources now lead the front end's noise. IF carries
64 mV of degeneration, which is what fits under x at ss, 1.08 V, 100 C. The distortion share is led by the
differential quadratic, about 1.0 to 1.2 MHz/V^2 at the three corners and 1.4 and 2.1 at ss and ff, 1.08 V,
100 C (model bench in `make crossings`). Most of it is each ring's own curvature acting on the vin-side tail's
current, which follows vin into ring N alone. The 25 um tails hold that current to 4.9 to 6.1 uA/V, and the
planned even-order correction is to remove the rest.

## Limitations

- **SNDR margin.** The model clears the project's own 60 dB at ss_cold by 0.02 dB and 58 dB at ss, 1.08 V,
  100 C by 0.24 dB with its 30 equal tap states. With each tap's measured edge times in their place, a model of
  the same converter fitted at ss, 1.08 V, 100 C reads the SNDR row failing there, just under 58 dB
  (signoff/pending). The noise terms are estimates.
- **Linearity.** The deviation from a straight line is met at tt, ss_cold and ff_hot and fails at ff, 1.08 V,
  100 C (0.060% of span) and at ss, 1.08 V, 0 C with rppd best (0.060%), led by the differential quadratic,
  which the planned even-order correction is to remove (signoff/pending).
- **Crossing.** At ss, 1.08 V, 100 C the tuning gain is 95.5 MHz/V against 98 to 182, because the ring's own
  df/dI falls with temperature at the slow corner (doc/crossings.md). Headroom, linearity and start-up hold
  there.
- **Start-up.** One clean wavefront in each ring takes 0.09 to 0.24 us after the supply reaches 90% (startup
  bench at the three corners and five crossings), against at most 0.084 us with 10 um tails, because the tails'
  long channels put about 18,000 um2 of gate on vbn. The ring currents are then still settling: within 25% of
  their final value by about 0.45 us, 9 to 16% under it at 1 us and 2 to 6% under it at 3 us, so the first words
  after power-up carry a gain error of that size (scratch runs of the bias, front end and ring biases alone,
  schematic, at tt, ss_cold, ff_hot and ss, 1.08 V, 100 C).
- **Trim.** Gain, offset and the even-order term are not trimmed on the chip.
- **Clock pull.** Each clock edge pulls the ring whose stage is switching under it, so each ring's frequency
  swings with its phase at the clock edges, with a fifteenth harmonic of 57 kHz (ring P) and 48 kHz (ring N)
  near even k/15 points of the clock at tt (make dead-band, transistor runs with 2 nH in every supply lead).
  A ring locks wherever it runs within that pull of k/15 of the clock. The model, given that pull, finds
  lock bands at tt, the widest 1.81 mV of vd at vd = +82.7 mV, where ring P runs at twice the clock, against
  the 0.1 mV that linearity allows. A steady input inside a band reads a flat value. The samplers, counters and
  clock buffers have their own supply pin (vddd), and their return apart from the rings' comes with the drawn
  macro. The same pull in the model's rings takes the tone's SNDR to 58.7, 59.8 and 58.5 dB at tt, ss_cold
  and ff_hot (the sndr_with_pull row). Each ring takes its even-k fit at every k there, so the figure leans low.
  The pull was fitted on the design before its tails went to 25 um and was not fitted again. The
  specification's SNDR rows above are from the model without the pull.
