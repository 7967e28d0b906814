# Lock dead band

`make dead-band` now holds the converter (with its counters, vddd on its own lead, 1 Ohm and 2 nH in vdd and
vddd, 2 nH in vss) at one vd a run where each ring slips slowly through the clock's pull near a k/15 point,
fits each ring's frequency against its phase at the clock edge with first and fifteenth harmonics
(scripts/dead_band.py), and writes model/megring_pull.params. The model bench then sizes every lock band of
the model's rings with scripts/lock_bands.py. At tt the fifteenth harmonic is 57.4 kHz on ring P and 47.7 kHz
on ring N near even k/15 points, and the widest band is 1.81 mV of vd at vd = +75.4 mV (ring P at twice the
clock) against the 0.1 mV row. At ff_hot one run a ring gave about 85 kHz on both rings. The runs at ss_cold,
the comparison with vddd tied to vdd on the die (`make dead-band-tied`), and the two 4 us runs
(`make dead-band-long`, about 22,700 CPU-seconds each at the 5,600 CPU-seconds a simulated microsecond
measured on the pull runs) were not completed. The sections below describe the earlier sweep across the 100 MHz
crossing, on the core as drawn before the ring bias grew.

Each ring runs at twice the 50 MHz clock near one end of the input range. There the samplers' clock edges, and the
supply bounce they cause, can pull the ring onto the clock's second harmonic. A locked ring holds exactly 100 MHz
over a range of vd, which shows as a dead band in the tuning curve. `make dead-band` steps vd finely across each
ring's 100 MHz crossing, with package inductance in the supply, to look for it. It runs outside CI, at tt only.

## Bench

The deck benches/dead_band.sp holds megring_adc with the harness of the converter benches, and starts from the
wavefront .ic as the convert bench does.

- megring_core is simulated from its extraction with parallel fingers merged, as drawn before the vsp branches
  went to 70 uA (doc/failures.md). The run was not repeated on the later core. megring_bias and megring_vi are
  simulated from their schematics. The samplers, their clock buffer and the next-stage loads are the kit's
  sg13g2_dfrbpq_1, sg13g2_buf_4 and sg13g2_inv_1 transistor netlists.
- vin is fed through 10 kΩ, vref (0.7 V) through 1 kΩ, iref as 10 µA, and the clock through 50 Ω with 100 ps edges.
- The board supply reaches the die's vdd through 1 Ω and 2 nH, and the die's vss reaches board ground through 2 nH.
  The die's own decoupling is the 2.4 pF of MIM inside megring_analog. Every source is tied to board ground.
- With this package the die supply (vdd - vss) swings from 1.132 V to 1.276 V around its mean of 1.199 V, in spikes
  at the clock edges (extracted core, over every measured window).

A short run finds each crossing first. One 111 ns level at +99.3 mV and -97.7 mV, near the tuning bench's
crossings, read ring P at 99.657 MHz and ring N at 100.182 MHz, so the sweep was centred on +104.473 mV and
-95.033 mV through the tuning bench's slopes (66.2 and -68.2 MHz/V).

Each ring then gets 41 levels 0.1 mV apart over ±2 mV around its centre, 66 ns a level. The levels are split into
four runs of 10, 10, 10 and 11 levels (`--at chunk=0` to `7`), which run four at a time. Each run starts from the
wavefront and its first level is 45 ns longer, because the rings settle from the wavefront with a time constant of
about 8 ns. The clock starts 2.5 ns later in each run of a ring, a quarter period of the second harmonic, so the four
runs meet the ring at different phases.

## Measurement

scripts/dead_band.py reads every run's record.

- Frequency is taken from every rising and falling edge of the ring's 15 taps, over whole periods within the last
  62 ns of each level, and averaged over the 30 edges. 62 ns holds six ring periods of every node, which is three
  clock periods, so the supply's ripple at the clock rate averages out. vd is read at the pins over the same periods.
- The clock period is measured on the clock pin's rising edges of each record. It is 20.000 ns in every run.
- The phase is that of tap 0's rising edges to the clock's second harmonic, a circular mean over the window.
- A least-squares line of frequency against vd over the 41 levels gives the largest deviation, in kHz and in mV
  through the line's slope.
- Levels within 1 kHz of twice the measured clock frequency count as exactly twice the clock. A free-running ring
  moves 6.6 kHz a level, so two neighbouring levels within 1 kHz mark a plateau.
- Off lock, a ring runs at its free-running frequency plus a periodic function F of its phase (Adler), and it locks
  wherever F can cancel its offset. The half lock range is therefore half the peak-to-peak of F. We fit a line in vd
  together with the first and fifteenth harmonics of the phase. The fifteenth is there because a clock edge acts on
  whichever stage is switching, so F repeats every fifteenth of a ring cycle.

## Results

All figures are from transistor simulation with the extracted core, at tt.

| Figure | Ring P | Ring N |
|---|---|---|
| Levels | 41 | 41 |
| Straight line, slope (MHz/V) | 38.9 | -50.5 |
| Straight line, vd at 100 MHz (mV) | 103.49 | -96.05 |
| Largest deviation from the line (kHz) | 66.4 | 75.0 |
| Largest deviation from the line (mV of vd) | 1.71 | 1.49 |
| Levels within 1 kHz of twice the clock | 2, not neighbours | 0 |
| Longest run of such levels | 1 | 0 |
| Line with phase harmonics, slope (MHz/V) | 62.0 | -63.8 |
| Line with phase harmonics, vd at 100 MHz (mV) | 104.12 | -95.75 |
| Residual of that fit, rms (kHz) | 6.1 | 5.9 |
| First harmonic of the pull (kHz) | 7.5 | 4.0 |
| Fifteenth harmonic of the pull (kHz) | 53.6 | 50.3 |
| Half lock range (kHz) | 60.9 | 54.3 |
| Lock band (mV of vd) | 1.96 | 1.70 |

The levels show no plateau at 100 MHz. The deviations from the straight line follow each run rather than vd. Within
a run the frequency swings by up to ±60 kHz over a few hundred nanoseconds, and the straight line's slopes fall to
38.9 and -50.5 MHz/V against the tuning bench's 66.2 and -68.2 MHz/V.

The swing follows the ring's phase at the clock edges. A line with the first harmonic of the phase alone leaves
24.5 kHz (ring P) and 25.3 kHz (ring N) rms and finds a first harmonic of 4.7 and 42.6 kHz, so it does not describe
the data. Adding the fifteenth harmonic leaves about 6 kHz rms and brings the slopes back to 62.0 and -63.8 MHz/V.
The first harmonic, the classical pull onto the second harmonic, is then only 4 to 7.5 kHz. The fifteenth is about
52 kHz on both rings, which is about 10 ps of timing that each clock edge gives the stage switching under it.

By Adler's relation this pull locks a ring within 54 to 61 kHz of 100 MHz, a dead band of 1.7 mV (ring N) to
2.0 mV (ring P) of vd. The lock itself was not seen. Ring P's second run lies inside that band for its whole 0.7 µs,
and stays 1 to 23 kHz above 100 MHz while its phase slips slowly. Either the pull acts more slowly than a fixed F
assumes, or a lock takes longer than 0.7 µs to form. A run of several microseconds at one level near the crossing
would settle it.

The fifteen-fold pull is not confined to twice the clock. It recurs wherever the ring's phase at the clock edges
advances by a whole number of fifteenths of a cycle each clock, which is every 3.33 MHz of ring frequency, or about
every 50 mV of vd on each ring. We checked one such point with ring P held at vd = 57.9 mV for 0.4 µs, at 97.116 MHz
(450 kHz above 29/15 of the clock):

    signoff sim signoff/megring.toml dead_band --corner tt --at chunk=2 --at count=1 --at centre_p=0.0579 \
      --at dwell=355n --out build/dead_band/tap_check
    python3 scripts/dead_band.py --slip build/dead_band/tap_check/spec/dead_band

Over each clock period its frequency swings with that phase by 29.4 kHz (6.3 kHz rms left), while the phase slips
through two whole periods of the pull, 2/15 of a ring cycle.

If these pulls lock, the converter has dead bands of 1 to 2 mV at intervals of about 50 mV of vd on each ring.
That is far beyond the linearity limit of 0.05% of span (0.1 mV), so the item stays open in the pending list with
these figures.

In the converter ring P runs about 350 kHz slower at a given vd than in the tuning bench, while ring N stays within
40 kHz of it. The tuning bench's records (ring P at 100.09 MHz at +100.14 mV, ring N at 100.30 MHz at -100.00 mV)
put the crossings at +98.8 mV and -95.6 mV, and the converter puts them at +104.1 mV and -95.7 mV (line with phase
harmonics).

`make dead-band` writes its figures to build/dead_band/figures.txt, and `scripts/dead_band.py --table FOLDER` lists
every level with its run, offset from twice the clock, offset from the line and phase.

## Not run

- Corners other than tt, the crossings and mismatch.
- Other package values or more decoupling.
- A lock that forms more slowly than a 0.7 µs run cannot show as a plateau here.
- Away from twice the clock only one point (29/15 of the clock, ring P) was checked.

## CPU

| Run | CPU-seconds |
|---|---|
| Centre search, two runs of 111 ns | 533 |
| Sweep, eight runs of 0.705 to 0.771 µs | 13,283 |
| `make dead-band` | 13,816 |
| Pull check at 97.1 MHz, 0.4 µs | 942 |

The figures are ngspice's analysis times on a machine shared with other simulations, about 2,300 CPU-seconds a
simulated microsecond. Before the target we measured a 30 ns piece (71 CPU-seconds) and ran a first centre search
with 25 ns of start-up (446 CPU-seconds), which showed the settling from the wavefront.
