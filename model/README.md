# Real-number model

megring_model.sv stands in for vi, the two mirrors, the two rings, their cycle counters and the samplers. It
takes vin and vref as reals and hands megring_dsp the tap words qp and qn and the counter bits ap, bp, an and
bn of each ring 0.3 ns after every rising clock edge. Each ring's frequency is a cubic in vd = vin - vref,
and beyond the cubic's bounds it follows a table out to the rails when one is given. Both ring phases are
integrated by the trapezoid rule over each half period, so the tap words carry the same 30 states a cycle
as the rings' own taps.

Counter A counts as a ring's phase passes 30k + 1 (tap 0 rising) and counter B as it passes 30k + 16 (tap 0
falling). Each counter's bits move one state after its edge, for its own clock-to-Q, so a sampled counter
bit is unsafe only near its own edge. While rst_n is low the rings park, the counters clear and the samplers
read zero. The transistor rings park with node 0 held high, in state 15, so the model parks at 15.5 and
counter B sees the first edge.

## Clock pull

Over each clock a ring's frequency gains pull1 cos(2 pi theta + pull1_rad) + pull15 cos(2 pi 15 theta +
pull15_rad), with theta the ring's phase in cycles (phase / 30) at the last rising clock edge. The term is
added in advance() and not in the tuning, so a ring held near k/15 of the clock can lock there as the
transistor rings do. All terms are zero unless a parameter file sets them. `make dead-band` fits them on
transistors at each corner into model/megring_pull.params (doc/dead_band.md), whose blocks are not a
parameter file themselves: scripts/lock_bands.py gives a corner's block as parameter lines. The model bench
converts its tone once more with the corner's block added to its parameter file (megring_model_pull.params in
the run's folder) for the sndr_with_pull row, and its specification SNDR stays without the pull.

## Rail table

Outside cubic_low_v to cubic_high_v each ring follows the table, linear between its points and flat beyond
its ends. The table is shifted to meet the cubic at the bound, so a ring's frequency is continuous. Without a
table the cubic holds everywhere.

The model bench (scripts/model_bench.py, bench model in signoff/megring.toml) fits the parameters at every
corner and writes them to megring_model.params in the run's folder. model/megring_tt.params is the file it
wrote at tt. `make` converts the -1 dBFS tone with it, and `make model-params` runs the bench at tt again and
takes the new file.

## Parameters

The file holds one `name value` pair a line. Lines that start with `#` are comments, and an unknown name or
an unreadable line stops the run.

| Name | Unit | Meaning |
|---|---|---|
| idle_p_hz, idle_n_hz | Hz | ring frequency at vd = 0 |
| gain_p_hz_v, gain_n_hz_v | Hz/V | first-order term (ring N's is negative) |
| curve2_p_hz_v2, curve2_n_hz_v2 | Hz/V² | second-order term |
| curve3_p_hz_v3, curve3_n_hz_v3 | Hz/V³ | third-order term |
| kappa2_p_s, kappa2_n_s | s | white-FM jitter, a ring's timing variance a second |
| white_v2_hz | V²/Hz | white noise at the input, one-sided, held for a clock |
| flicker_v2 | V² | 1/f noise at the input, S(f) = flicker_v2 / f, from 13 poles between 10 Hz and 10 MHz |
| rail_vd_v, rail_p_hz, rail_n_hz | V, Hz | one table point, each name repeated once a point, vd increasing |
| cubic_low_v, cubic_high_v | V | range of the cubic when a table is given, -0.1 and +0.1 V unless set |
| pull1_p_hz, pull1_n_hz | Hz | clock pull on the ring's frequency, first harmonic of its phase at the last rising edge |
| pull1_p_rad, pull1_n_rad | rad | phase of that term |
| pull15_p_hz, pull15_n_hz | Hz | clock pull, fifteenth harmonic |
| pull15_p_rad, pull15_n_rad | rad | phase of that term |

A table whose three lists differ in length, has a single point or does not increase in vd stops the run.
Benches can also set these variables of the model directly:

| Variable | Default | Meaning |
|---|---|---|
| park_phase | 15.5 | ring phase in states while rst_n is low (0.5 parks in state 0, so counter A sees the first edge) |
| drop_first_b | 0 | counter B misses its first edge, as on a slow reset recovery |
| counter_lag_states | 1.0 | states from a counter's tap 0 edge to its bits |

The plusargs are `+megring_params=FILE` and `+megring_seed=N`. benches/model_tb.sv also takes
`+megring_words=FILE`, `+megring_count=N`, `+megring_amplitude_v=V` and `+megring_offset_v=V`.

## Fit

We fit the tuning from the extracted megring_core with megring_bias and megring_vi from their schematics.
The agreement levels vd = -0.09, 0 and +0.09 V are kept out of every fit.

- A DC sweep of bias, vi and core with rst_n low gives each pair current against vd, through ammeters
  between vi and the core.
- Bias and core with both pair currents forced by sinks at four levels, one transient a level from its own
  operating point, give each ring's frequency against its pair current, from the crossing times of its 15
  nodes over whole periods. The pair and its tails sit beside them at vd = 0 with their drains on a source of
  their own, so that vbn carries the tails' gate leakage as in the converter. The ring bias's stacks settle too slowly for stepped levels. Each level is a deck
  of its own; the bench runs them one at a time under signoff run and side by side for `make model-agreement`
  and `make model-params`.
- Each ring's cubic in vd is the least-squares cubic of its frequency curve taken through its pair current.

The noise terms are estimates from .noise of the schematic leaves, because ngspice has no periodic noise
analysis and its devices are silent in transient.

- One stage of each ring is held with its output at vdd / 2 in the middle of a falling and of a rising edge,
  starved by that ring's own bias. The noise current S of the conducting path, taken over one delay, moves
  an edge by a variance S t / (2 I²). Summed over the 30 edges of a period this gives
  kappa2 = (S_n / I_n³ + S_p / I_p³) / (2 (1 / I_n + 1 / I_p)).
- The same probes, weighted by the time each edge takes, turn vi, mirrors and ring biases into the
  difference of the two rings' relative frequencies. Dividing by the gain from vin refers each device to
  the input, and a fit of a + b / f from 100 Hz to 1 MHz gives white_v2_hz and flicker_v2.
- The stages' own 1/f noise is added to flicker_v2. The 15 stages of a ring are uncorrelated, so a ring sees
  15 (t / T)² of one stage's relative current noise on each edge.

## Agreement

The transistor side runs the extracted megring_analog in the tuning bench's harness at each agreement level,
one transient a level from its operating point, and takes the mean step 30 (fP - fN) / 50 MHz from the rings'
crossing times. The model side is the fitted cubic at the same measured vd. A stepped run does not serve here,
because after a 90 mV step of vin the rings at ff_hot are still moving 75 ns later, and the stepped levels
read up to 0.63% of full scale away from the model.
