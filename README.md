# Megring

Megring is a pseudo-differential ring-oscillator delta-sigma ADC on IHP SG13G2 for the power manager of an
accelerator die. It digitises a divided rail (vin, 0.6 to 0.8 V) against a 0.7 V reference (vref) into signed
16-bit words at 1.5625 MS/s from a 50 MHz clock. A split-tail NMOS pair with rppd between its sources turns
vd = vin - vref into a small current change on each side. Each side's drain joins a wide-swing cascoded PMOS
mirror at the cascode's source, so each ring receives a fixed bias current minus that side's pair current. The
two currents starve two identical 15-stage rings, and ring P speeds up as vin rises. Kit flip-flops sample the
15 taps of each ring, and the logic decodes each ring to one of 30 phase states, subtracts the two mod 30,
takes the first difference and decimates it by 32 in a sinc2 filter.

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

| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| tuning_gain, 98 to 182 MHz/V | 132.6 | 107.8 | 131.2 | schematic, tuning bench |
| linearity, at most 0.05% of span | 0.039 | 0.031 | **0.064, unmet** | schematic, tuning bench (the row asks for the extracted core) |
| offset_sigma, at most 7 mV | 5.61 (30 samples, mean 1.39) | | | schematic with kit mismatch, offset bench |
| startup, at most 0.3 us | 0.090 | 0.183 | 0 (clean before 90%) | schematic, startup bench |
| power, at most 1.2 mW | 0.865 | | | schematic, power bench |
| function, 0 clocks off by more than 2 states | 0 of 61 | 0 of 61 | 0 of 61 | schematic, convert bench |
| function_typical, at most 0.5% of full scale | 0.0116 (one word) | (0.0291) | (0.0116) | schematic, convert bench, judged at tt only |
| sndr, sndr_typical, model_agreement | | | | model not built yet |
| logic_bench, logic_coverage, logic_reset | | | | logic bench not built yet |
| flow_violations, flow_setup, flow_hold | | | | flow not built yet |

The figures come from the clean-clone CI run of commit dd18627 (`make check`, `signoff run signoff/megring.toml`, report in
build/signoff/megring/report.json), which ends with SIGNOFF OPEN. The tuning bench also prints the headroom
below (V beyond each device's saturation edge, from the PSP operating point).

| Margin | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vin-side pair at vin = 0.8 V | 8 Ut (0.19 V at 0 C, 0.26 V at 100 C) | 0.427 | 0.360 | 0.451 |
| vin-side tail at vin = 0.6 V | 0.15 V | 0.174 | **0.134** | 0.219 |
| mirror source IF, worst over the sweep | none set | **-0.024** | **-0.011** | **-0.054** |
| mirror cascode, worst over the sweep | none set | 0.381 | 0.229 | 0.503 |

With rst_n tied high both rings still start with exactly one wavefront at every corner (0.010 and 0.091 us at
tt, 0.112 and 0.187 us at ss_cold, before 90% at ff_hot). The planted fault (the mirror's degeneration resistor
drawn ten times too short) raises the power to 1.37 mW and fails the power row.

Every figure above is from the transistor schematics in ngspice, with the kit's junction areas and our estimated
wire loads. No layout exists yet, so no figure is extracted, and no figure comes from the model, which is not
built yet. The run that made each figure is named in the table.

The design is signed off only when `signoff run` ends with SIGNOFF PASS. It does not yet: the rows and parts in
signoff/pending are open, and the run ends with SIGNOFF OPEN.

## Set-up and use

Two commands do all of it on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the logic, and runs the whole converter on transistors with its logic at the typical corner (`signoff sim signoff/megring.toml convert --corner tt`), printing its figures |
| `make check` | what CI runs: every netlist and the RTL from source, the measurement scripts' tests, `signoff run` on every configuration in signoff/, and the pending list |

The project needs these tools, all on the machine's image: `signoff` (the project's sign-off command, whose
last line is the verdict and of which only SIGNOFF PASS is signed off), ngspice 45 with its XSPICE code models
and the Icarus shim for d_cosim, xschem, Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 PDK
under /opt/pdk. `.ci/run` installs pytest and numpy from PyPI and make from Debian where they are missing.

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
| megring_core | spice/megring_core.spice | xp xn vbp vbpc rst_n tp14..tp0 tn14..tn0 vdd vss |
| megring_analog | spice/megring_analog.spice | vin vref iref rst_n tp14..tp0 tn14..tn0 vdd vss |
| megring_sampler | spice/megring_sampler.spice | clk rst_n t14..t0 q14..q0 vdd vss |
| megring_adc | spice/megring_adc.spice | vin vref iref clk rst_n qp14..qp0 qn14..qn0 vdd vss |
| megring_decode | rtl/megring_decode.sv | taps[14:0] state[4:0] |
| megring_sinc2 | rtl/megring_sinc2.sv | clk rst_n step[5:0] data[15:0] valid |
| megring_dsp | rtl/megring_dsp.sv | clk rst_n qp[14:0] qn[14:0] step[5:0] data[15:0] valid over |

The leaf schematics are the sources, drawn and kept by hand in xschem with the reason for each size beside its
device. The Makefile netlists them into build/.

## Changes from the plan

- **megring_analog.** A whole-converter bench costs about 2,170 CPU-seconds a simulated microsecond, 71% of it in
  the 30 sampler flip-flops. We added a level that holds everything but the samplers. The tuning, offset and
  start-up benches hold it, with each tap loaded by its flip-flop's D-pin capacitance (1.42 fF, the kit's typical
  Liberty). The power and convert benches hold megring_adc with the real samplers.
- **Start device.** Each stage carries a PMOS from vdd to its output, gated directly by rst_n, so stage 0 holds
  node 0 high while rst_n is low and no inverter is needed. The others have rst_n tied to vdd.
- **Ring bias.** The starve devices are single units of the bias stacks, not devices at the diode's current
  density, because starve devices at that density put about ten times the ring node's charge on their drains.
- **Bias.** megring_bias has no self-bias loop, so it has one operating point and no start-up circuit.
- **Degeneration and tails.** The resistor between the pair's sources is 9.8 kOhm, so gm R is near 9 at tt, to
  keep the tuning gain above its floor at ss_cold. The tails are half the planned gate area, so the 10 uA
  reference brings vbn up within the start-up time. Both trade linearity and matching (see doc/failures.md).
- **Convert bench length.** Three levels of 21 clocks (1.3 us) instead of three of 32, so the slowest corner
  stays within CI's time. It compares 61 clocks and one whole word.
- **Measurement.** The tuning and offset benches take each ring's frequency from every rising and falling edge
  of its 15 nodes over whole periods, with vd averaged at the pins over the same periods. One tap edge alone
  left about 5 kHz of time-step noise, a third of the linearity limit.

## CPU

The whole converter (megring_adc, about 1,350 PSP devices) takes 52,600 time steps a simulated microsecond and
about 2,090 CPU-seconds a simulated microsecond at tt (`make cpu`, 50 ns from the .ic). ngspice spends about
12 ms an iteration loading the devices, with 3.3 to 3.6 iterations a step. CPU-seconds below are ngspice's own
analysis time from the same CI run, with all eight cores busy, so they run about 30% above a quiet machine.

| Bench | Holds | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | megring_analog | 1.2 us | 630 s | 580 s | 558 s |
| offset | megring_analog | 0.2 us a sample | 76 to 119 s a sample, 30 samples | | |
| startup | megring_analog | 2 x 1.4 us | 853 s | 859 s | 839 s |
| power | megring_adc | 0.3 us | 829 s | | |
| convert | megring_adc with megring_dsp | 1.3 us | 2,865 s | 2,846 s | 3,071 s |

The whole of `.ci/run` took 73 minutes on eight cores from a clean clone, 62 of them in the specification rows
and 8 in the planted fault. On a machine with two cores it would take about three times as long, well over two
hours, so the convert bench is the first to shorten if the machine shrinks.

## Documents

- doc/design_review.rst: the review findings and the test or run that covers each.
- doc/failures.md: each design failure met, with its cause and fix.
- signoff/pending: every row still unmet and every part not built yet.
