# Megring

Megring is a pseudo-differential ring-oscillator delta-sigma ADC on IHP SG13G2 for the power manager of an
accelerator die. It digitises a divided rail (vin, 0.6 to 0.8 V) against a 0.7 V reference (vref) into signed
16-bit words at 1.5625 MS/s from a 50 MHz clock. A split-tail NMOS pair with rppd between its sources turns
vd = vin - vref into a small current change on each side. Each side's drain joins a wide-swing cascoded PMOS
mirror at the cascode's source, so each ring receives a fixed bias current minus that side's pair current. The
two currents starve two identical 15-stage rings, and ring P speeds up as vin rises. Kit flip-flops sample the
15 taps of each ring, and two 2-bit Johnson counters on each ring's buffered tap 0 count its whole turns, counter A
on the rising edge and counter B on the falling edge, with four more flip-flops sampling their bits. The logic
decodes each ring to its phase mod 120 from its 30 tap states and whichever counter has settled, takes each
ring's advance a clock, subtracts the two into an 8-bit step and decimates it by 32 in a sinc2 filter whose word
saturates at +-32,767. Decoding is exact from vin = 0 V to vdd, and over marks every word whose mean step passes
14 states. Both mirrors and both rings form megring_core, which is drawn in Magic and simulated extracted in
every bench. A real-number model of the front end, rings and samplers (model/megring_model.sv), fitted at each corner from
block runs of the extracted core, runs with the RTL in Icarus for the SNDR. The datasheet is doc/datasheet.md.

```
vin ──┐  ┌────────┐ xp  ┌────────────────┐ irp ┌────────┐ tp[14:0] ┌───────────┐ qp, ap, bp ┌───────────────┐
      ├──┤   vi   ├────►│ mirror P IF-IM ├────►│ ring P ├─────────►│ samplers  ├───────────►│ phase mod 120 │
vref ─┘  │ split  │ xn  │ mirror N IF-IM ├────►│ ring N ├─────────►│ 38 DFF    ├───────────►│ x2, advances  ├──► data[15:0]
         │ tails  ├────►│     (core)     │ irn │ (core) │ tn[14:0] │ counters  │ qn, an, bn │ step, sinc2   ├──► valid, over
         └───▲────┘     └───────▲────────┘     └───▲────┘          │ 8 DFF     │            └───────────────┘
iref ──► bias┴──────────────────┘           rst_n ─┘               └────▲──────┘
         └──────────── megring_analog ─────────────┘              clk ──┘ (vddd)
```
## Results

| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| sndr, at least 58 dB | 60.81 | 60.02 | 60.73 | model fitted from the extracted core, noise terms estimated from .noise, model bench |
| sndr_margin (project row), at least 60 dB | 60.81 | 60.02 | 60.73 | model, model bench |
| sndr_with_pull (project row), at least 58 dB | 58.67 | 59.77 | 58.47 | model with the clock's pull of make dead-band, model bench |
| sndr_typical, stretch 64 dB | 60.81 (missed, gates nothing) | | | model, model bench |
| model_agreement, at most 0.3% of full scale | 0.0774 | 0.0596 | 0.0788 | model against the extracted core, model bench |
| linearity, at most 0.05% of span | 0.0366 | 0.0313 | 0.0422 | extracted core, tuning bench, each level from its operating point |
| tuning_gain, 98 to 182 MHz/V | 145.0 | 113.9 | 157.9 | extracted core, tuning bench |
| offset_sigma, at most 7 mV | 2.36 (30 samples, mean -0.05) | | | extracted core with the kit's mismatch, offset bench |
| startup, at most 0.3 us | 0.135 | 0.219 | 0.087 | extracted core, startup bench |
| power, at most 1.2 mW | 1.135, of which vddd 0.141 | | | extracted core with the counters, power bench |
| function, 0 clocks off by more than 2 states | 0 of 30 | 0 of 30 | 0 of 30 | extracted core with the counters, convert bench; samplers' lead 120, 160 and 70 ps |
| tap_order (project row), at least 0 ps from an edge of tap 0 to tap 1's opposite edge | 59.1 | 37.2 | 92.2 | extracted core with the counters, convert bench |
| function_typical, at most 0.5% of full scale | 0.0058 (one word) | (0.0174) | (0) | extracted core, convert bench, judged at tt only |
| dead_band_mv (project row), at most 0.1 mV | 1.81 at vd = +82.7 mV | 0.59 at +94.5 mV | 2.24 at +97.0 mV | model with the pull of make dead-band (missed at every corner, in signoff/pending) |
| logic_bench, logic_coverage, logic_reset | 0 failures, 26,713 checked, 0 unknown outputs | | | RTL with the model, rtl bench in Icarus, no corners |
| flow_violations, flow_setup, flow_hold | 0 violations, 3.151 ns setup, 0.097 ns hold | | | stock OpenROAD flow, slow and fast Liberty with a 5% derate, no transistor corners |
| ring_match, at most 0.35% (megring_core configuration) | 0.0019 | 0.0006 | 0.0062 | extracted core, core bench |
| reset_edges, at most 0 ring edges under reset | 0 | 0 | 0 | extracted core, startup bench |
| margin_if_p / margin_if_n, at least 0.05 V | 0.061 / 0.060 | 0.061 / 0.061 | 0.058 / 0.057 | schematic, frontend bench (DC) |
| margin_cascode_p / margin_cascode_n, at least 0.05 V | 0.291 / 0.290 | 0.148 / 0.147 | 0.392 / 0.391 | schematic, frontend bench (DC) |
| margin_tail at vin = 0.6 V, at least 0.05 V | 0.103 | 0.069 | 0.131 | schematic, frontend bench (DC) |
| margin_pair at vin = 0.8 V, at least 8 Ut | 12.26 | 10.84 | 10.09 | schematic, frontend bench (DC) |
| margin_if_p_low / margin_if_n_low at 1.08 V, worst of 0 C and 100 C, at least 0.05 V | 0.058 / 0.058 | 0.061 / 0.061 | 0.055 / 0.055 | schematic, frontend bench (DC) at tt, ss and ff |
| margin_cascode_p_low / margin_cascode_n_low at 1.08 V, worst of 0 C and 100 C, at least 0.05 V | 0.109 / 0.108 | 0.056 / 0.055 | 0.160 / 0.159 | schematic, frontend bench (DC) at tt, ss and ff |
| margin_tail_low at 1.08 V, worst of 0 C and 100 C, at least 0.05 V | 0.091 | 0.055 | 0.127 | schematic, frontend bench (DC) at tt, ss and ff |

The figures come from the clean-clone run of `.ci/run` on commit 874a77a (`make check`, reports in
build/signoff/megring/report.json and build/signoff/megring_core/report.json). megring ends with SIGNOFF OPEN:
every row that it misses is listed in signoff/pending, and every other row of the specification and of the
project is met at tt, ss_cold and ff_hot. `make crossings`, whose benches hold no counters, reads the project's
sndr_hot_low row at 58.24 dB at ss, 1.08 V, 100 C and 59.38 dB at ff, 1.08 V, 100 C (model bench,
doc/crossings.md). That holds with the model's 30 equal tap states; with the measured ones the SNDR row fails at
ss, 1.08 V, 100 C (signoff/pending). At the crossings the linearity row is missed at ff, 1.08 V, 100 C and at ss,
1.08 V, 0 C with rppd best, and the gain row at ss, 1.08 V, 100 C (doc/crossings.md, listed in signoff/pending).
megring_core ends with SIGNOFF PASS: it is DRC clean, matches 342 devices and 37 ports in LVS, and carries
7,598 fF of extracted wiring over 76,704 um2.
"Extracted core" means megring_core from its layout, with megring_bias and megring_vi from their schematics,
which are not drawn. The margins come from the schematic leaves, because extraction adds only capacitance and
leaves the DC operating point alone. The _low margin rows run the frontend bench at 1.08 V, 0 C and 100 C at each
process corner through signoff's `at` key, and IF is tightest at ff, 100 C while the cascodes are tightest at
ss, 100 C. The fastest ring with the pair fully steered is 137.83 MHz at ff, 1.32 V, 0 C (136.13 at tt), 23.4%
under the 180 MHz that the counters' four turns allow (extracted core, `make steered`, a single run on the
25 um tails).

The four planted faults are caught in that run:
- the bias's cascode-gate resistor drawn ten times too short fails margin_if_p;
- the core's xp and xn swapped on its instance in megring_analog fails model_agreement in one model bench run at
  tt (`make model-agreement`), because the model bench wires its own blocks;
- the decoder reading counter A over counter B's range (counter select OR) fails logic_bench;
- one IF finger of mirror P drawn into xn fails LVS.

Only SIGNOFF PASS is signed off. The open items in signoff/pending are the dead band, which waits for the return
apart (doc/dead_band.md), and its two long runs, which were not run; the gain at the ss, 1.08 V, 100 C crossing and
the linearity at two crossings (doc/crossings.md), which wait for a ring nearer its ideal law and for the
even-order correction; the unequal tap states, which the model does not hold; and the calibration and correction,
which are not built yet.

## Linearity split

`make split` measures the front end's differential current against vd (frontend bench, DC) and one ring's
frequency against its own input current (ringsplit bench, five 300 ns levels), both from the schematic leaves.
The figures below are from its run on the final sizes. The ring's df/dI falls by 11% from ss_cold to ss, 1.08 V,
100 C, which is why that crossing's gain misses (signoff/pending). The front end alone reads a larger deviation
than before the 25 um tails, because its straight line now takes the vin-side tail's curvature, which offsets the
rings' own (Changes from the plan).

| Corner | ring df/dI (MHz/uA) | ring idle, schematic (MHz) | ring odd part (% of span) | front end gm (uA/V) | front end alone (% of span) |
|---|---|---|---|---|---|
| tt | 0.981 | 118.7 | 0.0022 | 181.4 | 0.029 |
| ss_cold | 0.796 | 116.8 | 0.0030 | 170.3 | 0.042 |
| ff_hot | 1.011 | 98.6 | 0.0057 | 186.8 | 0.023 |
| ss, 1.08 V, 100 C | 0.705 | 114.2 | 0.0122 | 157.4 | 0.041 |

## Set-up and use

Two commands do all of it on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | the model with the RTL in Icarus converts the -1 dBFS tone at the typical corner from model/megring_tt.params and prints its SNDR, in about 20 seconds |
| `make check` | what CI runs: every netlist, the layout and the RTL from source, the measurement scripts' tests, `signoff run` on every configuration in signoff/, and the pending list |

Other targets, none of them run by CI:

| Target | What it does |
|---|---|
| `make convert` | netlists the leaf cells, draws and extracts the core, builds the logic, and runs the whole converter on transistors with its logic at the typical corner (`signoff sim signoff/megring.toml convert --corner tt`) |
| `make model-params` | runs the model bench at tt and takes its parameter file into model/megring_tt.params |
| `make flow` | megring_dsp through the stock OpenROAD flow into build/flow, slow and fast corners (`make flow-bench` prints its figures) |
| `make datasheet-plots` | the datasheet's tuning curves and model spectrum from the records of the last `make check` |
| `make layout` | draws megring_core with layout/megring_core.tcl in Magic into build/layout, and adds rppd's EXTBlock layer |
| `make core-netlist` | the core's self-contained schematic for LVS, and its extraction with parallel fingers merged for the benches |
| `make layout-png` | doc/megring_core_layout.png from the GDS, with scripts/layout_png.py in KLayout |
| `make rtl-bench` | the rtl bench in Icarus, printing its figures |
| `make split` | the linearity split: the front end's differential current and one ring's frequency against its own current at tt, ss_cold, ff_hot and ss, 1.08 V, 100 C |
| `make crossings` | the crossing runs, written to doc/crossings.md by scripts/crossings_table.py |
| `make cpu` | time steps a simulated microsecond of the whole converter |
| `make steered` | both rings with the pair fully steered (vin at 0 V and at vdd) at ff, 1.32 V, 0 C and at tt, from the steered bench |
| `make model-agreement` | the model bench once at tt, printing the agreement figures and signoff's line for the model_agreement row (the model fault's test) |

The project needs these tools, all on the machine's image: `signoff` (the project's sign-off command, whose
last line is the verdict and of which only SIGNOFF PASS is signed off), ngspice 45 with its XSPICE code models
and the Icarus shim for d_cosim, xschem, Magic, KLayout, Icarus Verilog, OpenROAD, OpenSTA and Yosys with the
stock OpenROAD flow scripts under /opt/orfs/flow, Python 3 with numpy, pytest, matplotlib and the klayout
module, and the IHP SG13G2 PDK under /opt/pdk. `.ci/run` installs make and python3-venv from Debian where they
are missing, and pytest, numpy, matplotlib and klayout from PyPI into its own virtual environment (.venv), because
a system python3 may refuse pip.

## Blocks

| Block | File | Ports |
|---|---|---|
| megring_bias | xschem/megring_bias.sch | iref vbn vbp vbpc vdd vss |
| megring_vi | xschem/megring_vi.sch | vin vref vbn xp xn vss |
| megring_mirror | xschem/megring_mirror.sch | x iout vbp vbpc vdd |
| megring_ringbias | xschem/megring_ringbias.sch | vsn vsp vdd vss |
| megring_stage | xschem/megring_stage.sch | in out vsp vsn rst_n vdd vss |
| megring_tap | xschem/megring_tap.sch | in out vdd vss |
| megring_ring | spice/megring_ring.spice | vsn rst_n t14..t0 vdd vss |
| megring_core | spice/megring_core.spice, layout/megring_core.tcl | xp xn vbp vbpc rst_n tp14..tp0 tn14..tn0 vdd vss |
| megring_analog | spice/megring_analog.spice | vin vref iref rst_n tp14..tp0 tn14..tn0 vdd vss |
| megring_counter | spice/megring_counter.spice | tap rst_n a1 a0 b1 b0 vdd vss |
| megring_sampler | spice/megring_sampler.spice | clk rst_n t14..t0 a1 a0 b1 b0 q14..q0 qa1 qa0 qb1 qb0 vdd vss |
| megring_adc | spice/megring_adc.spice | vin vref iref clk rst_n qp14..qp0 qn14..qn0 ap1 ap0 bp1 bp0 an1 an0 bn1 bn0 vdd vddd vss |
| megring_decode | rtl/megring_decode.sv | taps[14:0] state[4:0] |
| megring_ringphase | rtl/megring_ringphase.sv | clk rst_n live state[4:0] count_a[1:0] count_b[1:0] advance[6:0] advance_known |
| megring_sinc2 | rtl/megring_sinc2.sv | clk rst_n hold step[7:0] data[15:0] valid over |
| megring_dsp | rtl/megring_dsp.sv | clk rst_n qp[14:0] qn[14:0] ap[1:0] bp[1:0] an[1:0] bn[1:0] step[7:0] data[15:0] valid over |
| megring_model | model/megring_model.sv | vin vref (real) clk rst_n qp[14:0] qn[14:0] ap[1:0] bp[1:0] an[1:0] bn[1:0] |

The leaf schematics are the sources, drawn and kept by hand in xschem with the reason for each size beside its
device. The Makefile netlists them into build/.

## Layout

megring_core (111.6 x 687.6 um, 76,704 um2) is drawn by layout/megring_core.tcl from Magic's own SG13G2 device
generators. The IF devices of the two mirrors are interdigitated finger by finger in P N N P order with dummies
at both ends, and so are the two cascodes. The ring bias's three stacks have rows of their own (NMOS diodes,
vsp copies, PMOS diodes), with the units of ring P and ring N in P N N P order, each row starting with the other
ring than the row below, and a two-finger dummy at both ends. Nine PMOS units a ring cannot share one centroid
on a grid, so ring P's sits a ninth of a unit (about 1.2 um) left of ring N's. The rings sit side by side,
each a column of 15 stage and tap cells in folded order, so every ring node has the same wire. A vss shield of
metal over a substrate tap ring runs around the core and between the rings, and each ring's supply straps run
separately to the core's vdd and vss bars. signoff/megring_core.toml holds its DRC, LVS and extraction and the
ring_match row.

![megring_core](doc/megring_core_layout.png)

Magic extracts every finger as its own transistor, 1,628 in all. layout/merge_fingers.py writes the extraction
again with each group of more than four parallel fingers as one device with its ng, as the schematic writes them,
and the benches simulate that netlist (495 devices) through the `extracted` key. Groups of four or fewer (every
ring-stage device) stay as drawn, because the kit divides fringe capacitance by ng and merging them made the ring
2.5% fast. signoff's LVS and its capacitance rule judge the merged netlist against the schematic. A merged device takes one mismatch draw
for all its fingers, as the schematic's device does. That matches fingers drawn apart only where the kit scales
mismatch with the whole gate area, which was not checked with a sampled run of the unmerged netlist.

## Changes from the plan

- **megring_analog.** A whole-converter bench costs about 2,100 CPU-seconds a simulated microsecond, 71% of it in
  the 30 sampler flip-flops. We added a level that holds everything but the samplers. The tuning, offset and
  start-up benches hold it, with each tap loaded by its flip-flop's D-pin capacitance (1.42 fF, the kit's typical
  Liberty) and about 15 fF of estimated tap wire. The power and convert benches hold megring_adc with the real
  samplers.
- **Start device.** Each stage carries a 2/0.13 PMOS from vdd to its output, gated directly by rst_n, so stage 0
  holds node 0 high while rst_n is low and no inverter is needed. The others have rst_n tied to vdd.
- **vsp branches at 70 uA.** The model bench's .noise showed each ring bias's vsp branch (the copy stack MM and
  the PMOS diode MP) leading the input noise with its 1/f, and the first model missed 58 dB at ss_cold and ff_hot.
  Each branch now carries 70 uA instead of 35 uA at the same current density and stack depth, which halves its
  relative noise, so the power budget grows by 2 x 35 uA to about 1.08 mW. Four times the gate area at 35 uA
  was tried first, with deeper stacks, and bent the tuning curve (doc/failures.md).
- **Model agreement from three short runs.** The transistor side of model_agreement runs the extracted
  megring_analog from its operating point at each of -0.09, 0 and +0.09 V, because after a 90 mV step of vin
  the rings at ff_hot were still moving 75 ns later, and a stepped run read 0.63% of full scale off the model.
  The model's four ring levels run the same way, each from its own operating point, since the ring bias's stacks
  settle too slowly for stepped levels.
- **Model fault.** The planted circuit fault that moves a figure of the model swaps the core's xp and xn on its
  instance in megring_analog. It targets the model_agreement row, which the model bench's own block runs do not
  share.
- **Flow constraints.** The flow's SDC reads signoff's SDC helpers for the port delays from the clock tree's
  mean arrival, and the slack script reads the flow's single nominal SPEF at both library corners, because the
  platform's extraction rules have one corner.
- **Ring bias.** The starve devices are small single devices at the stacks' unit lengths, far above the diode's
  current density, because starve devices at that density put about ten times the ring node's charge on their
  drains.
- **Bias start-up path.** megring_bias has no self-bias loop, so it has one operating point. The start-up row
  with a 0.2 us ramp needs the bias lines charged faster than the 10 uA reference can charge the tails' and IF's
  gates, so M8 and M9 conduct from vbp and vbpc into vbn while iref sits above vbn, and carry nanoamperes once R2
  (100 kOhm, no DC current) brings iref and vbn together. The 25 um tails put about 18,000 um2 of gate on vbn,
  so M8 and M9 are 8/1 and 4/1, and R2 is small enough that an overshoot of vbn returns through a few uA. Start-up
  takes up to 0.24 us at ss, 1.08 V, 100 C, against 0.08 us with the 10 um tails (doc/failures.md).
- **Ring-bias stacks at nine times their gate.** The 1/f of the ring bias's static stacks led the input noise,
  so the NMOS diode, its vsp copy and the PMOS diode became twelve, twelve and nine units in series at the old
  W/L, current density, unit length and finger width (900, 630 and 648 um2 of gate). The starve devices keep
  their area, because more gate on their drains brings back the charge sharing that cut the first ring's gain.
  By a hand estimate from the gate areas the stacks put tens of pF on vsn and vsp, with poles near 5 MHz, far
  above the band. Stepped benches must wait about 100 ns for them.
- **Headroom at 1.08 V and 100 C.** At ss, 1.08 V, 100 C the cascode path alone could not give the cascodes the
  plan's 0.07 V: IF and the cascode each need about 0.14 V of saturation voltage in weak inversion, and with the
  ring bias's series resistor removed the branch was still about 30 mV short. So the IF degeneration went from
  625 to 400 ohm (64 mV rather than 0.1 V), the cascode from 40 to 80 fingers, and the cascode-gate resistor
  from 15 to 8.6 kOhm, which puts x near vdd - 0.24 V (0.84 V at ss_cold). The ring bias has no input resistor,
  so the mirror drives vsn directly, and its ports are vsn vsp vdd vss. The margin rows hold at 1.08 V, 0 C and
  100 C at every process corner, with IF tightest at ff and the cascodes at ss.
- **Degeneration and tails.** The tails carry 60 uA in 60 fingers of 4/25 over 39 mV of degeneration, and the
  pair is 320/6. The vin-side tail's drain follows vin, so its output conductance adds a current to ring N alone,
  and each ring's own curvature turns that uneven split into a differential quadratic, largest at 1.08 V and
  100 C. Against 10 um tails the 25 um channel cuts the split by 8 to 20% and the differential quadratic by 22 to
  37% (model bench at the three corners and both crossings at 1.08 V and 100 C), more than any degeneration that
  fits under the tail at ss, 1.08 V, 100 C, and it took the model's SNDR there from 56.66 to 58.24 dB. Part of
  that comes from the vin-side tail's own curvature near vin = 0.6 V, whose quadratic opposes the rings'. Longer tails
  did more, but their gate on vbn slowed the bias at start-up (doc/failures.md). The resistor between the pair's
  sources is 8.4 kOhm, which centres the typical gain near 145 MHz/V and lifts the signal over the noise of the
  mirrors, ring biases and stages behind the pair.
- **Tail gates in the model's ring levels.** The tails' gates leak at ff, 100 C through the bias's 400 kOhm R2,
  which moves vbn by about 0.6 mV. The model bench's ring levels replace the pair by current sinks,
  so they also hold the pair and tails at vd = 0 with the drains on a source of their own, and vbn carries the
  same leakage as in the converter.
- **Headroom margins.** The margin rows come from the frontend bench, a DC sweep of bias, vi, both mirrors and
  both ring biases from their schematics, because the extracted core has no device names for the tuning bench's
  old operating-point probes. Extraction adds only capacitance, so the DC operating point is the same.
- **Probe names.** signoff maps schematic-style inner names onto the extracted core only where a deck holds the
  core itself, so the benches that hold megring_analog name the extracted ring nodes directly (xcore.xringp_n0).
- **Convert bench length.** One 32-clock word from reset, with its three levels inside it. It compares 30 clocks
  and one whole word.
- **Ring cycle counters.** The fixed step window of the first cut, with its sign rule for a residue of 15, is
  gone. Each ring's two Johnson counters (megring_counter) are clocked from tap 0's buffer output, never from a
  ring node, so every ring node keeps the same load, and they sit with the samplers on their own supply pin
  (vddd), which the benches feed through a lead of its own. Each counter takes tap 0 through a kit buf_1 beside
  tap 0's sampler flip-flop, so tap 0 carries 2.8 fF more than the other taps and its edges keep their order
  with tap 1's (the tap_order row). The decoder (megring_ringphase) learns the offset
  between counters A and B wherever both have settled, and until then takes an advance only where both of its
  phases came through one counter, so a ring locked to the clock in one counter's range from reset still gives
  words. The model parks its rings at state 15.5 as the transistors park at 15, counts both counters, and beyond
  full scale follows the front end's DC sweep out to vin = 0 V and vdd (the rail table), instead of the cubic.
- **Model fault at tt only.** The model fault swaps the core's pins in megring_analog and is caught by one model
  bench run at tt (`make model-agreement`), because rerunning the model bench at every corner would not fit the
  CPU budget once the counters made convert dearer.
- **Largest time step.** ngspice takes a transient's print step as its largest step, and at 20 ps that cap, not
  the ring edges, set the whole converter's step. convert, startup and cpu run at 80 ps, where the ring edges
  set it (convert at ss_cold 1,456 CPU-s against 3,071, startup's figure unchanged to 0.02%), because their
  checks compare the logic with the same simulated rings or time the first wavefront. The benches that measure
  frequency, tuning, offset, power, the model bench's block runs and the dead band, keep 20 ps: on the old offset
  bench one mismatch sample read 3.4303 mV at 10 ps, 3.4246 at 20, 2.735 at 40 and 2.248 at 80 (scratch runs,
  doc/failures.md).
- **Offset from two operating points.** The offset bench runs vd = 0 and +0.05 V as two 50 ns transients, each
  from its own operating point. The stepped run read the gain 28% low (104 against 145 MHz/V), because the ring
  bias's stacks were still settling after the step, and so read every offset 39% high.
- **Sampling lead.** convert_check.py reads the rings at the one lead before the clock's mid-swing at which the
  taps best match the sampled taps, which the convert record now holds (about 110 ps at tt, 160 ps at ss_cold and
  60 ps at ff_hot), instead of the typical Liberty's 0.11 ns at every corner.
- **SNDR with the clock's pull.** The model bench converts the tone a third time with the pull of make dead-band
  in the rings' frequency, for the project row sndr_with_pull (at least 58 dB). Each ring takes the larger of its
  even and odd k/15 fits at every k, so the figure leans low. The specification's sndr row stays on the model
  without the pull.
- **Model bench levels.** Each ring level and each agreement level is a deck of its own. Under `signoff run` the
  bench is one of signoff's jobs and runs them one at a time, while `make model-agreement` (the model fault's
  command) and `make model-params` run them side by side on up to MODEL_JOBS cores (8), so the fault's two runs
  take the time of one level each. Nine simulations a corner at once had slowed the whole CI run.
- **Planted circuit fault.** The mirror's resistor fault no longer reaches a simulation now that the core is
  extracted, so the circuit fault is the bias's cascode-gate resistor drawn ten times too short, which the IF
  margin rows catch.
- **Measurement.** The tuning and offset benches take each ring's frequency from every rising and falling edge
  of its 15 nodes over whole periods, with vd averaged at the pins over the same periods. Both run each input
  level as a transient of its own from its operating point: the tuning bench's eleven levels 80 ns each, the
  offset bench's two 50 ns each. The sweep stepped every 100 ns that the tuning bench ran before read the
  differential quadratic at a tenth to a half of the settled levels' (0.18 against 1.51 MHz/V^2 at tt), and so
  read the linearity at 0.012% of span at tt and 0.040% at ff_hot against 0.041% and 0.051% settled
  (doc/failures.md). The linearity row at ff_hot was then missed; with the 25 um tails it reads 0.042% (Results).

## CPU

CPU-seconds are ngspice's own analysis time from the clean-clone CI run on commit 874a77a, with the two
configurations and the tests running side by side on eight cores. The whole converter (megring_adc with the
counters and the extracted core) at an 80 ps largest step costs about 900 to 1,350 CPU-seconds a simulated
microsecond there.

| Bench | Holds | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | megring_analog | 11 levels of 80 ns | 485 s | 522 s | 471 s |
| offset | megring_analog | 2 levels of 50 ns a sample | 1,499 s for 30 samples (at most 93) | | |
| startup | megring_analog | 2 x 0.55 us, 80 ps step | 599 s | 495 s | 613 s |
| power | megring_adc | 0.19 us | 437 s | | |
| convert | megring_adc with megring_dsp | 0.665 us, 80 ps step | 751 s | 607 s | 887 s |
| model | frontend DC, rings at six levels, .noise, three agreement levels, and three 4096-word model runs in Icarus | | 424 s and 84 s in Icarus | 448 s and 87 s | 405 s and 85 s |
| frontend | bias, vi, mirrors, ring biases, at the corner and at 1.08 V, 0 C and 100 C | DC sweep | under 1 s each | | |
| core (megring_core configuration) | extracted core with bias and vi | 0.12 us | 104 s | 106 s | 100 s |
| faults | the model fault runs the model bench at tt twice (clean and patched) | | not logged by signoff | | |
| rtl | RTL with the model in Icarus | 26,713 checks | | | |
| flow | megring_dsp through the stock OpenROAD flow | | | | |

The simulations that the run's logs show add up to about 9,200 CPU-seconds: 7,367 of ngspice in the benches,
1,277 in the model bench and 309 in the core configuration, and 255 of Icarus. The model fault's two runs keep no
log in the run; a lone model bench at tt takes about 425 of ngspice and 85 of Icarus, which puts the whole run
near 10,200 CPU-seconds, under the 16,000 allowed. The longest single run is convert at ff_hot, 887 s, under the
2,400 allowed. `.ci/run` took 33.7 minutes from a clean clone, under the 45 allowed and over the 30 aimed at:
the megring configuration's rows took 25 minutes and its faults 5 minutes after them.

## Documents

- doc/design_review.rst: the review findings and the test or run that covers each.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/datasheet.md: the datasheet, with its curves from the final CI run.
- doc/crossings.md: the crossing runs.
- doc/dead_band.md: the dead-band run.
- model/README.md: the model, its parameters and its fit.
- signoff/pending: every row still unmet and every part not built yet.
