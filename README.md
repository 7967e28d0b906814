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

RESULTS_TABLE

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

The leaf schematics are written by xschem/frontend_sheets.py and xschem/ring_sheets.py from their size tables
(`make sheets`), and each sheet says so. The sheets are committed, and the Makefile netlists them into build/.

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
  stays within CI's time. It still gives two whole words.

## CPU

CPU_TABLE

## Documents

- doc/design_review.rst: the review findings and the test or run that covers each.
- doc/failures.md: each design failure met, with its cause and fix.
- signoff/pending: every row still unmet and every part not built yet.
