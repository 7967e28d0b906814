# Megring

Megring is a pseudo-differential ring-oscillator delta-sigma ADC on IHP SG13G2 for the power manager of an
accelerator die. It digitises a divided rail (vin, 0.6 to 0.8 V) against a 0.7 V reference (vref) into signed
16-bit words at 1.5625 MS/s from a 50 MHz clock. A split-tail NMOS pair with rppd between its sources turns
vd = vin - vref into a small current change on each side. Each side's drain joins a wide-swing cascoded PMOS
mirror at the cascode's source, so each ring receives a fixed bias current minus that side's pair current. The
two currents starve two identical 15-stage rings, and ring P speeds up as vin rises. Kit flip-flops sample the
15 taps of each ring, and the logic decodes each ring to one of 30 phase states, subtracts the two mod 30,
takes the first difference into a fixed window of -15 to +14 states and decimates it by 32 in a sinc2 filter.
Both mirrors and both rings form megring_core, which is drawn in Magic and simulated extracted in every bench.

```
vin ──┐  ┌────────┐ xp  ┌────────────────┐ irp ┌────────┐ tp[14:0] ┌──────────┐ qp[14:0] ┌──────────────┐
      ├──┤   vi   ├────►│ mirror P IF-IM ├────►│ ring P ├─────────►│ samplers ├─────────►│ decode x2    │
vref ─┘  │ split  │ xn  │ mirror N IF-IM ├────►│ ring N ├─────────►│  30 DFF  ├─────────►│ mod-30 diff  ├──► data[15:0]
         │ tails  ├────►│     (core)     │ irn │ (core) │ tn[14:0] │          │ qn[14:0] │ sinc2 /32    ├──► valid
         └───▲────┘     └───────▲────────┘     └───▲────┘          └────▲─────┘          └──────────────┘
iref ──► bias┴──────────────────┘           rst_n ─┘               clk ─┘
         └──────────── megring_analog ─────────────┘
```

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all of it on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws and extracts the core, builds the logic, and runs the whole converter on transistors with its logic at the typical corner (`signoff sim signoff/megring.toml convert --corner tt`), printing its figures |
| `make check` | what CI runs: every netlist, the layout and the RTL from source, the measurement scripts' tests, `signoff run` on every configuration in signoff/, and the pending list |

Other targets, none of them run by CI:

| Target | What it does |
|---|---|
| `make layout` | draws megring_core with layout/megring_core.tcl in Magic into build/layout, and adds rppd's EXTBlock layer |
| `make core-netlist` | the core's self-contained schematic for LVS, and its extraction with parallel fingers merged for the benches |
| `make layout-png` | doc/megring_core_layout.png from the GDS, with scripts/layout_png.py in KLayout |
| `make rtl-bench` | the rtl bench in Icarus, printing its figures |
| `make split` | the linearity split: the front end's differential current and one ring's frequency against its own current at tt, ss_cold and ff_hot |
| `make crossings` | the crossing runs, written to doc/crossings.md by scripts/crossings_table.py |
| `make cpu` | time steps a simulated microsecond of the whole converter |

The project needs these tools, all on the machine's image: `signoff` (the project's sign-off command, whose
last line is the verdict and of which only SIGNOFF PASS is signed off), ngspice 45 with its XSPICE code models
and the Icarus shim for d_cosim, xschem, Magic, KLayout, Icarus Verilog, Python 3 with numpy, pytest and the
klayout module, and the IHP SG13G2 PDK under /opt/pdk. `.ci/run` installs pytest, numpy and klayout from PyPI and
make from Debian where they are missing.

## Blocks

| Block | File | Ports |
|---|---|---|
| megring_bias | xschem/megring_bias.sch | iref vbn vbp vbpc vdd vss |
| megring_vi | xschem/megring_vi.sch | vin vref vbn xp xn vss |
| megring_mirror | xschem/megring_mirror.sch | x iout vbp vbpc vdd |
| megring_ringbias | xschem/megring_ringbias.sch | iin vsp vsn vdd vss |
| megring_stage | xschem/megring_stage.sch | in out vsp vsn rst_n vdd vss |
| megring_tap | xschem/megring_tap.sch | in out vdd vss |
| megring_ring | spice/megring_ring.spice | iin rst_n t14..t0 vdd vss |
| megring_core | spice/megring_core.spice, layout/megring_core.tcl | xp xn vbp vbpc rst_n tp14..tp0 tn14..tn0 vdd vss |
| megring_analog | spice/megring_analog.spice | vin vref iref rst_n tp14..tp0 tn14..tn0 vdd vss |
| megring_sampler | spice/megring_sampler.spice | clk rst_n t14..t0 q14..q0 vdd vss |
| megring_adc | spice/megring_adc.spice | vin vref iref clk rst_n qp14..qp0 qn14..qn0 vdd vss |
| megring_decode | rtl/megring_decode.sv | taps[14:0] state[4:0] |
| megring_sinc2 | rtl/megring_sinc2.sv | clk rst_n step[5:0] data[15:0] valid |
| megring_dsp | rtl/megring_dsp.sv | clk rst_n qp[14:0] qn[14:0] step[5:0] data[15:0] valid over |

The leaf schematics are the sources, drawn and kept by hand in xschem with the reason for each size beside its
device. The Makefile netlists them into build/.

## Layout

megring_core (128.8 x 494.7 um, 63,986 um2) is drawn by layout/megring_core.tcl from Magic's own SG13G2 device
generators. The IF devices of the two mirrors are interdigitated finger by finger in P N N P order with dummies
at both ends, and so are the two cascodes and the units of the two ring-bias diodes. The rings sit side by side,
each a column of 15 stage and tap cells in folded order, so every ring node has the same wire. A vss shield of
metal over a substrate tap ring runs around the core and between the rings, and each ring's supply straps run
separately to the core's vdd and vss bars. signoff/megring_core.toml holds its DRC, LVS and extraction and the
ring_match row.

![megring_core](doc/megring_core_layout.png)

Magic extracts every finger as its own transistor, 908 in all. layout/merge_fingers.py writes the extraction
again with each group of more than four parallel fingers as one device with its ng, as the schematic writes them,
and the benches simulate that netlist (479 devices) through the `extracted` key. Groups of four or fewer (every
ring-stage device) stay as drawn, because the kit divides fringe capacitance by ng and merging them made the ring
2.5% fast. signoff's LVS and its capacitance rule judge the merged netlist against the schematic.

## Changes from the plan

- **megring_analog.** A whole-converter bench costs about 2,100 CPU-seconds a simulated microsecond, 71% of it in
  the 30 sampler flip-flops. We added a level that holds everything but the samplers. The tuning, offset and
  start-up benches hold it, with each tap loaded by its flip-flop's D-pin capacitance (1.42 fF, the kit's typical
  Liberty) and about 15 fF of estimated tap wire. The power and convert benches hold megring_adc with the real
  samplers.
- **Start device.** Each stage carries a 2/0.13 PMOS from vdd to its output, gated directly by rst_n, so stage 0
  holds node 0 high while rst_n is low and no inverter is needed. The others have rst_n tied to vdd.
- **Ring bias.** The starve devices are small single devices at the stacks' unit lengths, far above the diode's
  current density, because starve devices at that density put about ten times the ring node's charge on their
  drains.
- **Bias start-up path.** megring_bias has no self-bias loop, so it has one operating point. The start-up row
  with a 0.2 us ramp needs the bias lines charged faster than the 10 uA reference can charge the tails' and IF's
  gates, so M8 and M9 conduct from vbp and vbpc into vbn while iref sits above vbn, and carry nanoamperes once R2
  (400 kOhm, no DC current) brings iref and vbn together.
- **x at vdd - 0.28 V.** The cascode-gate replica runs at a higher current density than the cascode, so x sits
  about 0.28 V under vdd (0.80 V at ss_cold) rather than the plan's 0.83 V, because IF needs its margin at ff_hot.
- **Degeneration and tails.** The tails carry 60 uA over 72 mV of degeneration, and the pair is 320/6, to bring
  linearity at ff_hot within its limit. The resistor between the pair's sources went from 9.8 to 9.2 kOhm once the
  core was extracted, because its ring nodes carry about 16 fF of wire and the gain at ss_cold had fallen to
  100.7 MHz/V.
- **Headroom margins.** The margin rows come from the frontend bench, a DC sweep of bias, vi, both mirrors and
  both ring biases from their schematics, because the extracted core has no device names for the tuning bench's
  old operating-point probes. Extraction adds only capacitance, so the DC operating point is the same.
- **Probe names.** signoff maps schematic-style inner names onto the extracted core only where a deck holds the
  core itself, so the benches that hold megring_analog name the extracted ring nodes directly (xcore.xringp_n0).
- **Convert bench length.** One 32-clock word from reset, with its three levels inside it. It compares 30 clocks
  and one whole word.
- **Step window.** The step is taken into the fixed window -15 to +14, with a residue of 15 read by the sign of
  the previous step, in place of the window centred on the last word's mean step, which could lock onto the
  wrong alias. A +15 right after a step of zero or less reads as -15, and a step past +-15 folds. Both are listed
  in signoff/pending until the ring cycle counter is built.
- **Planted circuit fault.** The mirror's resistor fault no longer reaches a simulation now that the core is
  extracted, so the circuit fault is the bias's cascode-gate resistor drawn ten times too short, which the IF
  margin rows catch.
- **Measurement.** The tuning and offset benches take each ring's frequency from every rising and falling edge
  of its 15 nodes over whole periods, with vd averaged at the pins over the same periods. Each tuning step
  overdrives the source for 20 ns so the pins land within the step (scripts/tuning_stimulus.py writes the steps).

## CPU

CPU_TABLE

## Documents

- doc/design_review.rst: the review findings and the test or run that covers each.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/crossings.md: the crossing runs.
- signoff/pending: every row still unmet and every part not built yet.
