# Lock dead band

The samplers, the counters and their clock buffers draw their current at both clock edges. Through the package
leads that current rings the die's supply and ground for a few nanoseconds after each edge, and whichever ring
stages are switching then are sped up or held back. Each ring's frequency therefore depends on its own phase at
the clock edges. The part that repeats every fifteenth of a ring cycle (one stage, a rising and a falling edge)
is the largest, so wherever a ring runs at k/15 of the 50 MHz clock, every 3.33 MHz of ring frequency, the pull
can hold it at exactly that frequency over a band of vd. Inside such a band the converter reads a flat value,
and a steady rail can sit there.

We measure the pull on transistors at each corner, fit it into the model, and let the model size every band
over the input range. The project row dead_band_mv holds the widest band at each corner to 0.1 mV of vd, the
linearity that the specification allows.

## Bench

benches/dead_band.sp holds megring_adc with the counters, with both rings held at one vd for a whole run.

| Item | Value |
|---|---|
| netlists | megring_core extracted with parallel fingers merged, megring_bias and megring_vi schematic, kit cells from their transistor netlists |
| vdd lead | 1 Ohm and 2 nH from the board supply |
| vddd lead | its own 1 Ohm and 2 nH from the same board supply |
| vss lead | 2 nH to board ground, shared by both supplies' return currents (megring_adc has one vss pin) |
| tied = 1 | vddd joined to vdd on the die and its lead left open, for the comparison below |
| vin, vref | 0.7 V + vd through 10 kOhm, 0.7 V through 1 kOhm |
| clock, reset | 50 MHz through 50 Ohm with 100 ps edges, rst_n released at 1 ns |
| next stage | one sg13g2_inv_1 on every sampled output |
| run | wavefront .ic, 60 ns to settle, 500 ns measured (dwell) |

The die supply rings near 1 GHz after each clock edge and decays in about 5 ns. With vddd on its own lead, vdd - vss
still swings from 1.13 to 1.30 V at tt (1.04 to 1.14 V at ss_cold), because both return currents share the vss lead.

## Levels

The model bench at the corner gives each ring's cubic, and `dead_band.py --levels` picks two values of vd from it.

- Where a pair of levels puts both rings 275 kHz +- 150 kHz from a k/15 point, each ring near an even k in one run
  and an odd k in the other, that pair is run. At 275 kHz the ring's phase slips through the pull about twice in
  500 ns, slowly enough that it feels the pull that would hold it at the point.
- Where the rings idle near a k/15 point or midway between two, no vd holds both near one (ff_hot), and each ring
  gets its own level 275 kHz from its k/15 point nearest vd = 0, on the side towards vd = 0.
- At tt one more run lies on the far side of the k/15 point nearest vd = 0, so that two runs bracket it.

## Measurement

scripts/dead_band.py reads every run's record.

- The ring's phase at each rising clock edge is taken from the 30 tap edges centred on it, one of each tap and
  direction. The taps' own delays then add the same constant at every clock. Interpolating between the nearest two
  tap edges instead reads those delays, and the supply's ringing, as pull.
- Each clock's frequency is the phase advance over that clock divided by the clock period.
- Per ring, a least-squares fit takes an offset and a drift in time for each run, and the first and fifteenth
  harmonics of the phase at the clock edge, in the model's form
  pull1 cos(2 pi theta + pull1_rad) + pull15 cos(2 pi 15 theta + pull15_rad).
- A phase read from half a turn either side of an edge lags a change of frequency at that edge by 0.125 / f, which
  would take about 5% off the first harmonic. The harmonics are filtered the same way before the fit.
- A run enters a ring's fit when the ring slips through at least 0.75 periods of the pull over the run and at most
  0.15 a clock (500 kHz from the point). A locked ring, or one too far from a point, is left out.
- The falling clock edge meets the fifteen-fold pattern half a period after the rising edge at an odd k and a whole
  period after it at an even k, so the two edges add near even k and partly cancel near odd k. Each ring is fitted
  apart near even and odd k, and the model takes the larger pull, which sizes the widest band.
- Each run's free-running frequency comes from its own fit. Two runs of a ring near the same k on either side of its
  point give the vd of the point by interpolation.

`make dead-band` writes the fitted pull of every corner to model/megring_pull.params, one block a corner, with the
even and odd fits and their standard errors in its comments.

## Model and band sizing

model/megring_model.sv adds the pull to each ring's frequency in advance(), from the ring's phase at the last
rising clock edge, so the model locks where the transistors would. The terms are zero unless the parameter file
sets them (model/README.md).

scripts/lock_bands.py iterates the same equation, theta(n + 1) = theta(n) + T (f(vd) + pull(theta(n))), with the
corner's cubic from the model bench and its block of the pull file.

- A ring locks to p/q cycles a clock at a given vd when some phase returns to itself after q clocks and p cycles,
  that is where F^q(theta) - theta - p changes sign over theta. For a phase map that never folds (checked) this is
  exactly a rotation number of p/q. The test runs from 256 starting phases.
- vd is swept from -0.1 to +0.1 V in steps of 0.01 mV, with the vd of every p/q point for q up to 30 added, so a
  band is found wherever it contains its own point.
- The edges of each band are then found by halving between the last locked and first free grid points, with 4096
  starting phases.
- With the fifteenth harmonic alone a k/15 band spans exactly twice pull15 in frequency, which the tests check.

The script prints `dead_band_mv`, the widest band, with its centre and ratio:

    python3 scripts/lock_bands.py PARAMS model/megring_pull.params --corner CORNER [--table]

The model bench can call `lock_bands.dead_band_mv(PARAMS, PULL, CORNER)`, and `--lines` prints a corner's block as
model parameter lines.

## Results

All figures come from transistor runs of megring_adc with the counters (extracted core) or from the model with
the pull fitted on them. Runs are named by their folder under build/dead_band.

### Pull

| Corner | Ring | Near | Runs | pull15 (kHz) | pull1 (kHz) | Residual (kHz rms) |
|---|---|---|---|---|---|---|
| tt | P | even k | tt_vd_-0.0229 | 57.4 +- 3.1 | 4.2 +- 2.5 | 6.2 |
| tt | P | odd k | tt_vd_0.0229 | 20.9 +- 3.0 | 6.3 +- 2.9 | 4.1 |
| tt | N | even k | tt_vd_0.0229, tt_vd_0.0156298 | 47.7 +- 3.6 | 2.2 +- 3.7 | 14.2 |
| tt | N | odd k | tt_vd_-0.0229 | 27.0 +- 8.2 | 25.2 +- 6.1 | 3.4 |
| ss_cold | P | even k | ss_cold_vd_-0.0346 | 15.4 +- 1.6 | 2.2 +- 1.9 | 4.3 |
| ss_cold | N | odd k | ss_cold_vd_-0.0346 | 7.3 +- 2.2 | 5.5 +- 2.2 | 5.6 |
| ff_hot | P | even k | ff_hot_vd_-0.0044718 | 84.5 +- 14.6 | 24.8 +- 12.6 | 28.9 |
| ff_hot | N | even k | ff_hot_vd_0.00420598 | 85.4 +- 17.6 | 6.7 +- 16.1 | 36.8 |

The errors are standard errors of the fit. Near even k the pull is two to three times that near odd k, as the two
clock edges predict. At ss_cold only the first of its two runs was made, so ring N there was seen near an odd k
only, and its even-k pull is probably two to three times the 7.3 kHz that the model takes. At ff_hot the model's
tuning put both rings 120 kHz nearer their points than planned, so each phase slipped through only one period
of the pull, and the fit is the weakest of the three.

The two bracketing runs at tt place ring N's 28/15 point at vd = 19.148 mV in the converter, against 19.265 mV
from the model's tuning.

### Bands

From scripts/lock_bands.py on the model bench's tuning (model/megring_tt.params at tt, the model bench runs of
this work at ss_cold and ff_hot) and model/megring_pull.params, on the design before its tails went to 25 um.
Only the k/15 bands are listed. The second-order bands between them are 0.03 to 0.05 mV wide at tt. With the
25 um tails the model bench of the CI run on commit 874a77a, with the same pull, reads the widest band at 1.81 mV
at vd = +82.7 mV at tt, 0.59 mV at +94.5 mV at ss_cold and 2.24 mV at +97.0 mV at ff_hot; the other columns
were not read again.

| Corner | Widest band (mV) | Where | Band nearest vd = 0 | k/15 bands of ring P (mV) | k/15 bands of ring N (mV) |
|---|---|---|---|---|---|
| tt | 1.81 | ring P at 2 cycles a clock, vd = +75.4 mV | ring N, 28/15, +18.64 to +19.89 mV | 1.60 to 1.81 | 1.24 to 1.36 |
| ss_cold | 0.59 | ring P at 28/15, vd = +95.0 mV | ring N, 26/15, +26.01 to +26.25 mV | 0.54 to 0.59 | 0.24 to 0.26 |
| ff_hot | 2.24 | ring P at 28/15, vd = +79.5 mV | ring N, 26/15, +6.52 to +8.60 mV | 2.17 to 2.24 | 2.06 to 2.13 |

Every corner misses the 0.1 mV row by 6 to 22 times, with a band every 42 to 61 mV of vd on each ring. At ff_hot
a band lies 6.5 mV from vd = 0.

### Mend

The mend compared here is vddd on its own lead against vddd joined to vdd on the die. The tied runs at tt
(`make dead-band-tied`) were stopped before they ended, so that comparison has no figures. The nearest one we
have is a scratch run of the converter before the counters, with the samplers on vdd and one vdd lead (the
deck's DUT line edited to the old ports, at vd = +-23 mV, tt):

| Converter | Ring P, even k | Ring P, odd k | Ring N, even k | Ring N, odd k |
|---|---|---|---|---|
| before the counters, one vdd lead (scratch) | 33.4 +- 2.8 | 4.2 +- 5.2 | 35.2 +- 3.2 | 20.0 +- 3.3 |
| with the counters, vddd on its own lead | 57.4 +- 3.1 | 20.9 +- 3.0 | 47.7 +- 3.6 | 27.0 +- 8.2 |

pull15 in kHz. The converter with the counters and vddd apart pulls harder than the one before the counters,
with about a quarter more flip-flops on the clock. Its own lead does not take the digital return current off the
rings, because that current still flows in the one vss lead that the rings share, as design review finding 34
expects. With vddd apart the widest band is 1.81 mV at tt, 0.59 mV at ss_cold and 2.24 mV at ff_hot, over the
0.1 mV row. The second vss pin with its own lead that finding 34 asks for is not in megring_adc yet. A scratch
copy of megring_adc with a second ground pin (vssd) for the samplers, the counters and their decoupling, fed
through its own 2 nH lead, was started at tt at vd = -22.9 and +22.9 mV and stopped after about 25 minutes for
the CI run, so it has no figures.

### SNDR with the pull

The model bench converts the specification's tone a third time with the corner's block of the pull file in the
rings (the project row sndr_with_pull, at least 58 dB). In the CI run on commit 874a77a it reads 58.67 dB at tt,
59.77 at ss_cold and 58.47 at ff_hot, against 60.81, 60.02 and 60.73 without the pull. Each ring takes its
larger fit, near even k, at every k, so these figures lean low, most at ff_hot, whose fit is the weakest. The
pull was fitted before the tails went to 25 um.

### Long runs

The two 4 us runs of `make dead-band-long` have not been made. They cost about 22,700 CPU-seconds each on one core
(5,600 CPU-seconds a simulated microsecond on the pull runs at tt, with the counters), and were stopped about 12
minutes after they started, because the session ends before they would. The target runs them at the point that
the bracketing runs found (vd = 19.148 mV) and 0.05 mV above it (19.198 mV), and `dead_band.py --hold` judges
each ring over the last whole multiple of 15 clocks in the second half of the run: its mean frequency against
k/15 of the clock, and the periods of the pull it slipped through.

The model predicts that ring N locks at 28/15 of the clock in both runs, since its band there is 1.26 mV wide
and the runs lie 0.05 mV or less from its centre. A locked ring reads a mean offset of 0 Hz and no slip, while a
free ring 0.05 mV off its point would run 3.8 kHz off it and slip about 0.1 period over the judged 1.8 us, so
the offset and not the slip tells the two apart.

## CPU

ngspice's analysis time from each run's log, on a machine shared with other simulations.

| Run | Folder | Simulated | CPU-seconds |
|---|---|---|---|
| pull, tt, vd = -22.9 mV | tt/runs/.../tt_vd_-0.0229 | 0.56 us | 3,110 |
| pull, tt, vd = +22.9 mV | tt/runs/.../tt_vd_0.0229 | 0.56 us | 3,132 |
| pull, tt, vd = +15.6 mV (bracket) | tt/runs/.../tt_vd_0.0156298 | 0.56 us | 3,328 |
| pull, ss_cold, vd = -34.6 mV | ss_cold/runs/.../ss_cold_vd_-0.0346 | 0.56 us | 2,821 |
| pull, ss_cold, vd = +29.1 mV | ss_cold/runs/.../ss_cold_vd_0.0291 | stopped after about 45 minutes | no record |
| pull, ff_hot, vd = -4.5 mV | ff_hot/runs/.../ff_hot_vd_-0.0044718 | 0.56 us | 3,420 |
| pull, ff_hot, vd = +4.2 mV | ff_hot/runs/.../ff_hot_vd_0.00420598 | 0.56 us | 3,447 |
| tied, tt, two runs | tied/... | stopped after about 10 minutes | no record |
| long, tt, two runs | long/... | stopped after about 12 minutes | no record |
| model bench, ff_hot, for the levels | ff_hot/model | | 801 of ngspice, 120 of Icarus |
| model bench, ss_cold, for the levels | ss_cold/model | | not printed (the bench stopped at its Icarus step, whose source list lacked the ring phase RTL at that commit) |
| scratch, before the counters, vd = +-23 mV | explore/... | 0.56 us each | 1,828 and 1,912 |

lock_bands.py takes about 12 CPU-seconds of Python a corner. The pull runs used in the figures add up to
19,258 CPU-seconds, and the converter costs about 1.7 times as much with the counters as before them.

## Not covered

- The model carries one pull a ring, the larger of even and odd k, so its bands near odd k come out about twice
  too wide. The widest band is sized correctly.
- Only the first and fifteenth harmonics are fitted. At k = 27 (9/5) and k = 30 (2) the orbit visits only 5 or 1
  phases, so the third, fifth and other harmonics of the pull also act there, which the model leaves out.
- The rings' pull on each other, through the counters' current at each ring's own frequency, is not measured.
  It could pull the rings together where fP = fN (design review finding 34).
- The band sizing is noiseless. Noise would let a ring slip out of a narrow band, so the figure is an upper bound.
- The tied comparison, when it is run, keeps the vddd decoupling, which then sits on vdd.
- The model's 30 states are equal, while the buffered taps alternate about 620 and 70 ps at tt, so the pull's
  phase in the model and on the taps differ by up to a fraction of a state. The band widths do not depend on it.
