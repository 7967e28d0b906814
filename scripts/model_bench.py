#!/usr/bin/env python3
"""Block runs, fit and spectrum of the real-number model at one corner."""

import math
import os
import subprocess

import numpy as np

import lock_bands
import model_fit
from model_fit import CHECK_VD, CLOCK_HZ, STATES
from ringmeas import RecordError, column, read_record, run

ROOT = os.getcwd()
SOURCES = ["rtl/megring_decode.sv", "rtl/megring_ringphase.sv", "rtl/megring_sinc2.sv", "rtl/megring_dsp.sv",
           "model/megring_model.sv", "benches/model_tb.sv"]
PARAMETERS = "megring_model.params"
PULL = "model/megring_pull.params"
QUIET_PARAMETERS = "megring_model_quiet.params"
PULL_PARAMETERS = "megring_model_pull.params"

# FRONT-END SWEEP
# vd = -0.1 + 0.008 k never lands on an agreement level. The rail sweep runs vin from 0 V to vdd, where
# the pair is fully steered, for the model's table beyond full scale.
SWEEP_V = (0.6, 0.8, 0.008)
RAIL_STEP_V = 0.02

# RING LEVELS
# Pair currents forced at xp and xn as at these vd, one 80 ns transient a level from its own operating
# point, measured over the last 45 ns. The window holds two whole periods of every node down to 67 MHz.
# By a hand estimate the ring bias's stacks put about 25 pF on vsn, so a stepped run would still be
# settling 80 ns after each step, while the rings settle from their start in about 30 ns.
RING_LEVELS_VD = (-0.1, -0.0333, 0.0333, 0.1)
RAIL_LEVELS = 2                           # vin at 0 V and at vdd, after the fit's levels
# The slow ring at a rail runs near 55 MHz at tt, so its window is longer.
RAIL_DWELL_NS = 130.0
RAIL_WINDOW_S = 90e-9
RING_DWELL_NS = 80.0
RING_WINDOW_S = 45e-9

# TIME STEP
# The largest step of the ring and agreement runs (ngspice takes a transient's print step as its largest).
MAX_STEP = "20p"

# AGREEMENT RUNS
# One transient a level, each from its own operating point. After a 90 mV step of vin the rings at ff_hot
# are still moving 75 ns later, and a stepped run read 0.63% of full scale off the model, while the rings
# settle from their start in about 30 ns.
AGREEMENT_NS = 80.0
AGREEMENT_WINDOW_S = 45e-9

# NOISE
NOISE_SWEEP = "dec 10 10 100meg"
FRONTEND_FIT_HZ = (100.0, 1e6)            # below the rings' bias poles
STAGE_FIT_HZ = (100.0, 60e6)
GROUPS = {
    "pair": ["xvi.xm1", "xvi.xm2"],
    "tails": ["xvi.xm3", "xvi.xm4", "xvi.xr2", "xvi.xr3"],
    "degeneration": ["xvi.xr1"],
    "mirror_if": ["xmir?.xm1", "xmir?.xr1"],
    "cascodes": ["xmir?.xm2"],
    "ringbias_diodes": ["xrb?.xmd*"],
    "vsp_branches": ["xrb?.xmm*", "xrb?.xmp*"],
    "bias": ["xbias.*", "riref"],
    "stage_probes": ["xfall?.*", "xrise?.*"],
}
RPPD = ["xvi.xr1", "xvi.xr2", "xvi.xr3", "xmirp.xr1", "xmirn.xr1"]

NOTE = ("# extracted_: megring_core extracted, megring_bias and megring_vi schematic. schematic_: .noise of the "
        "schematic leaves, an estimate, because ngspice has no periodic noise analysis and its devices are silent "
        "in transient. model_ and sndr_db: the fitted model with the RTL in Icarus.")

RING_NODES = " ".join(f"v({{prefix}}xring{side}_n{stage})" for side in "pn" for stage in range(15))
RING_VECTORS = "\n".join(f"let r{side}{stage} = v({{prefix}}xring{side}_n{stage})"
                         for side in "pn" for stage in range(15))
RING_NAMES = " ".join(f"r{side}{stage}" for side in "pn" for stage in range(15))
TAPS = ("tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0\n"
        "+ tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0")


def ring_ic(prefix):
    lines = []
    for side in "pn":
        values = " ".join(f"v({prefix}xring{side}_n{stage})={{{'vdd' if stage % 2 == 0 else '0'}}}"
                          for stage in range(15))
        lines.append(f".ic {values}")
    return "\n".join(lines)


def include_lines():
    return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'


# DECKS
def supply_v():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise RecordError("SIGNOFF_VDD is not a number") from None


def frontend_deck():
    start, stop, step = SWEEP_V
    return f"""megring model bench: front-end DC sweep through the extracted core, rings held in reset
{include_lines()}
* DUT
* Ammeters between the pair drains and the core read each pair current.
xbias iref vbn vbp vbpc vdd 0 megring_bias
xvi vin vref vbn drainp drainn 0 megring_vi
vpairp xp drainp 0
vpairn xn drainn 0
xcore xp xn vbp vbpc rst_n
+ {TAPS}
+ vdd 0 megring_core

* DRIVE
vsup vsupply 0 {{vdd}}
rsup vsupply vdd 1
vinsrc vinsrc 0 0.7
rin vinsrc vin 10k
vrefsrc vrefsrc 0 0.7
rref vrefsrc vref 1k
iiref vsupply iref 10u
riref vsupply iref 20meg
vrst rstsrc 0 0
rrst rstsrc rst_n 50

.control
set num_threads=1
save v(vin) v(vref) i(vpairp) i(vpairn)
dc vinsrc {start} {stop} {step}
let vd = v(vin) - v(vref)
let pairp = i(vpairp)
let pairn = i(vpairn)
set wr_singlescale
set wr_vecnames
wrdata model_frontend.dat vd pairp pairn
dc vinsrc 0 {supply_v():.4f} {RAIL_STEP_V}
let vd = v(vin) - v(vref)
let pairp = i(vpairp)
let pairn = i(vpairn)
wrdata model_frontend_rail.dat vd pairp pairn
.endc
.end
"""


def rings_deck(sink_p, sink_n, dwell_ns, index):
    """Both rings at one level of forced pair currents, from their own operating point. Each level is a
    deck of its own, so the levels run side by side."""
    prefix = "xcore."
    loads = "\n".join(f"cwire{side}{tap} t{side}{tap} 0 15f\ncpin{side}{tap} t{side}{tap} 0 1.42f"
                      for side in "pn" for tap in range(15))
    return f"""megring model bench: both rings of the extracted core at forced pair currents, level {index}
{include_lines()}
* DUT
xbias iref vbn vbp vbpc vdd 0 megring_bias
xcore xp xn vbp vbpc rst_n
+ {TAPS}
+ vdd 0 megring_core

* PAIR CURRENTS
* Sinks in place of the pair, each through an ammeter, set to this level of the sweep.
vsinkp xp sinkp 0
vsinkn xn sinkn 0
isinkp sinkp 0 {sink_p:.6e}
isinkn sinkn 0 {sink_n:.6e}

* TAIL GATES
* The pair and its tails at vd = 0, drains on a source of their own, so that vbn carries the tails' gate
* leakage as in the converter.
xvi vpair vpair vbn vdrain vdrain 0 megring_vi
vpair vpair 0 0.7
vdrain vdrain 0 {{vdd - 0.25}}

* DRIVE
* Supply through 1 Ohm with the converter's 2.4 pF of decoupling, rst_n high from the start.
vsup vsupply 0 {{vdd}}
rsup vsupply vdd 1
iiref vsupply iref 10u
riref vsupply iref 20meg
vrst rst_n 0 {{vdd}}
xcdec0 vdd 0 cap_cmim w=20u l=20u m=1
xcdec1 vdd 0 cap_cmim w=20u l=20u m=1
xcdec2 vdd 0 cap_cmim w=20u l=20u m=1
xcdec3 vdd 0 cap_cmim w=20u l=20u m=1

* NEXT STAGE
* Each tap carries its wire to the sampler and the sampler's D pin.
{loads}

{ring_ic(prefix)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsinkp) i(vsinkn) {RING_NODES.format(prefix=prefix)}
tran {MAX_STEP} {dwell_ns:g}n
{RING_VECTORS.format(prefix=prefix)}
let ip = i(vsinkp)
let in = i(vsinkn)
let vdd = v(vdd)
wrdata model_rings_{index}.dat ip in vdd {RING_NAMES}
.endc
.end
"""


def agreement_deck(vd, index):
    """The extracted converter at one agreement level, from its own operating point."""
    prefix = "xanalog.xcore."
    return f"""megring model bench: extracted converter at vd = {vd:+.3f} V, ring frequencies from crossing times
{include_lines()}.include "{ROOT}/spice/megring_analog.spice"
.include "{ROOT}/benches/harness_analog.spi"
.include "{ROOT}/benches/wavefront_analog.spi"

* STIMULUS
vsup vsupply 0 {{vdd}}
vinsrc vinsrc 0 {0.7 + vd:.4f}
vrst rstsrc 0 PWL(0 0 2n 0 2.1n {{vdd}})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinsrc) v(vrefsrc) v(vin) v(vref) v(vdd) {RING_NODES.format(prefix=prefix)}
tran {MAX_STEP} {AGREEMENT_NS:g}n
let vstep = v(vinsrc) - v(vrefsrc)
let vd = v(vin) - v(vref)
{RING_VECTORS.format(prefix=prefix)}
let vdd = v(vdd)
wrdata model_agreement_{index}.dat vstep vd vdd {RING_NAMES}
.endc
.end
"""


def noise_deck():
    return f"""megring model bench: .noise of vi, mirrors, ring biases and one stage per edge, schematic leaves
{include_lines()}.include "{ROOT}/build/xschem/megring_mirror.spice"
.include "{ROOT}/build/xschem/megring_ringbias.spice"
.include "{ROOT}/build/xschem/megring_stage.spice"

* FRONT END
* The inputs are driven without the bench's source resistors, so only the circuit's own noise is seen.
xbias iref vbn vbp vbpc vdd 0 megring_bias
xvi vin vref vbn xp xn 0 megring_vi
xmirp xp irp vbp vbpc vdd megring_mirror
xmirn xn irn vbp vbpc vdd megring_mirror
vringp irp vsnp 0
vringn irn vsnn 0
xrbp vsnp vspp vdd 0 megring_ringbias
xrbn vsnn vspn vdd 0 megring_ringbias

* EDGE PROBES
* One stage of each ring with its output held at the switching point, vdd / 2, in the middle of a
* falling edge (input high) and of a rising edge (input low). Their currents stand for every stage.
xfallp vdd outfp vspp vsnp vdd vdd 0 megring_stage
xrisep 0 outrp vspp vsnp vdd vdd 0 megring_stage
xfalln vdd outfn vspn vsnn vdd vdd 0 megring_stage
xrisen 0 outrn vspn vsnn vdd vdd 0 megring_stage
vfallp outfp 0 {{vdd/2}}
vrisep outrp 0 {{vdd/2}}
vfalln outfn 0 {{vdd/2}}
vrisen outrn 0 {{vdd/2}}

* OUTPUT
* Noiseless transresistances sum the probe currents, each weighted by the time its edge takes, into
* the relative frequency difference of the two rings. The gains are set from the operating point.
hfallp out1 0 vfallp 1
hrisep out2 out1 vrisep 1
hfalln out3 out2 vfalln 1
hrisen out out3 vrisen 1

* DRIVE
vsup vdd 0 {{vdd}}
iiref vdd iref 10u
riref vdd iref 20meg
vinsrc vin 0 dc 0.7 ac 1
vrefsrc vref 0 0.7

.control
set num_threads=1
op
let fallp = -i(vfallp)
let risep = i(vrisep)
let falln = -i(vfalln)
let risen = i(vrisen)
let ringp = i(vringp)
let ringn = i(vringn)
echo probe fallp $&fallp
echo probe risep $&risep
echo probe falln $&falln
echo probe risen $&risen
echo probe ringp $&ringp
echo probe ringn $&ringn
let sump = 1 / fallp + 1 / risep
let sumn = 1 / falln + 1 / risen
let gain_fallp = -1 / (fallp * fallp * sump)
let gain_risep = 1 / (risep * risep * sump)
let gain_falln = 1 / (falln * falln * sumn)
let gain_risen = -1 / (risen * risen * sumn)
alter hfallp gain = gain_fallp
alter hrisep gain = gain_risep
alter hfalln gain = gain_falln
alter hrisen gain = gain_risen
noise v(out) vinsrc {NOISE_SWEEP} 1
set filetype=ascii
setplot previous
write model_noise.raw
.endc
.end
"""


# RUNS
class Runs:
    """The bench's simulations, at most jobs of them at once, each started in the order asked. Under signoff run
    the bench is one of signoff's parallel jobs, so it runs one simulation at a time by default, while
    MEGRING_MODEL_JOBS lets a lone run (the model fault's command) use more cores."""

    def __init__(self, folder, jobs=1):
        self.folder = folder
        self.jobs = max(1, jobs)
        self.waiting = []           # (name, argv) not started yet
        self.processes = {}         # name: (process, log) started and not reaped
        self.ended = {}             # name: (exit status, cpu seconds) reaped and not finished
        self.cpu = {}

    def start(self, name, argv):
        self.waiting.append((name, argv))
        self._fill()

    def _fill(self):
        while self.waiting and len(self.processes) < self.jobs:
            name, argv = self.waiting.pop(0)
            log = open(os.path.join(self.folder, f"{name}.log"), "w")
            self.processes[name] = (subprocess.Popen(argv, cwd=self.folder, stdout=log, stderr=subprocess.STDOUT), log)

    def spice(self, name, deck):
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write(deck)
        self.start(name, ["ngspice", "-b", f"{name}.sp"])

    def _reap_one(self):
        pids = {process.pid: name for name, (process, _) in self.processes.items()}
        while True:
            pid, status, usage = os.wait4(-1, 0)
            if pid in pids:
                break
        name = pids[pid]
        process, log = self.processes.pop(name)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        self.ended[name] = (process.returncode, usage.ru_utime + usage.ru_stime)
        self._fill()

    def finish(self, name):
        if name not in self.ended and name not in self.processes and all(name != job for job, _ in self.waiting):
            raise RecordError(f"{name} was never started")
        while name not in self.ended:
            self._reap_one()
        returncode, self.cpu[name] = self.ended.pop(name)
        path = os.path.join(self.folder, f"{name}.log")
        with open(path) as handle:
            text = handle.read()
        failed = [line for line in text.splitlines()
                  if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
        if returncode != 0 or failed:
            raise RecordError(f"{name} failed (exit {returncode}): " + "; ".join(failed[:3]) + f", see {path}")
        return text

    def stop_all(self):
        self.waiting.clear()
        for process, log in self.processes.values():
            process.kill()
            process.wait()
            log.close()
        self.processes.clear()


def complete(record, name, stop_s):
    if record["time"][-1] < stop_s * (1 - 1e-6):
        raise RecordError(f"{name} ends at {record['time'][-1]:.4g} s, before {stop_s:.4g} s")
    return record


def probe_currents(log):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "probe":
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise RecordError(f"noise run: unreadable probe line {line!r}") from None
    for name in ("fallp", "risep", "falln", "risen", "ringp", "ringn"):
        if name not in values or not values[name] > 0:
            raise RecordError(f"noise run: probe {name} missing or not positive")
    return values


# NOISE ESTIMATES
def noise_terms(raw, probes):
    frequency = raw["frequency"]
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    totals = model_fit.device_totals(raw)
    for path in RPPD:
        if path not in totals or not np.all(totals[path] > 0):
            raise RecordError(f"rppd {path} makes no noise in the .noise run")
    power = model_fit.group_power(totals, GROUPS)

    terms = {}
    for group, density2 in power.items():
        if group == "stage_probes":
            continue
        terms[group] = model_fit.white_and_flicker(frequency, density2 / gain ** 2, *FRONTEND_FIT_HZ)

    # Each probe's own devices, back at its output current.
    kappa = {}
    flicker_y = 0.0
    for side in "pn":
        fall, rise = probes[f"fall{side}"], probes[f"rise{side}"]
        edge_sum = 1.0 / fall + 1.0 / rise
        edge_white, edge_flicker = [], []
        for edge, current in (("fall", fall), ("rise", rise)):
            transresistance = 1.0 / (current ** 2 * edge_sum)
            current_noise = sum(density ** 2 for path, density in totals.items()
                                if path.startswith(f"x{edge}{side}.")) / transresistance ** 2
            white, flicker = model_fit.white_and_flicker(frequency, current_noise, *STAGE_FIT_HZ)
            edge_white.append(white)
            edge_flicker.append(flicker)
        kappa[side] = model_fit.kappa2(edge_white, (fall, rise))
        flicker_y += model_fit.stage_flicker(edge_flicker, (fall, rise))
    low_gain = float(np.median(gain[(frequency >= FRONTEND_FIT_HZ[0]) & (frequency <= FRONTEND_FIT_HZ[1])]))
    terms["stages"] = (0.0, flicker_y / low_gain ** 2)
    return terms, kappa, low_gain


# MODEL RUNS
def write_parameters(path, cubics, kappa, white, flicker, table, quiet=False):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [
        f"# Generated by scripts/model_bench.py from block runs at corner {corner} "
        f"({os.environ.get('SIGNOFF_PROCESS', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C).",
        "# Tuning from the extracted core. Noise terms are estimates from .noise of the schematic leaves.",
    ]
    if quiet:
        lines.append("# Noise terms set to zero, for the quantization and distortion share.")
    names = ("idle", "gain", "curve2", "curve3")
    units = ("hz", "hz_v", "hz_v2", "hz_v3")
    for side in "pn":
        for name, unit, value in zip(names, units, cubics[side][0]):
            lines.append(f"{name}_{side}_{unit} {value:.9e}")
    for side in "pn":
        lines.append(f"kappa2_{side}_s {0.0 if quiet else kappa[side]:.6e}")
    lines.append(f"white_v2_hz {0.0 if quiet else white:.6e}")
    lines.append(f"flicker_v2 {0.0 if quiet else flicker:.6e}")
    lines.append("# Beyond full scale, each ring through the pair currents of a DC sweep from vin = 0 V to vdd.")
    lines.append(f"cubic_low_v {-0.5 * model_fit.FULL_SCALE_V:.4f}")
    lines.append(f"cubic_high_v {0.5 * model_fit.FULL_SCALE_V:.4f}")
    points, frequency = table
    for index, vd in enumerate(points):
        lines.append(f"rail_vd_v {vd:.6f}")
        lines.append(f"rail_p_hz {frequency['p'][index]:.6e}")
        lines.append(f"rail_n_hz {frequency['n'][index]:.6e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def words_of(runs, name, path):
    text = runs.finish(name)
    if "model tb complete" not in text:
        raise RecordError(f"{name}: the testbench did not finish")
    return model_fit.read_words(path)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise RecordError("SIGNOFF_DIR is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ.get(name, "")):
            raise RecordError(f"{name} is not a file")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        jobs = int(os.environ.get("MEGRING_MODEL_JOBS") or 1)
    except ValueError:
        raise RecordError("MEGRING_MODEL_JOBS is not a whole number") from None
    runs = Runs(folder, jobs)
    try:
        figures = bench(runs, folder, seed)
    finally:
        runs.stop_all()
    for name, value in figures:
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite")
    print(NOTE)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def bench(runs, folder, seed):
    runs.spice("model_frontend", frontend_deck())
    runs.spice("model_noise", noise_deck())
    agreement_runs = [f"model_agreement_{index}" for index in range(len(CHECK_VD))]
    for index, vd in enumerate(CHECK_VD):
        runs.spice(agreement_runs[index], agreement_deck(vd, index))

    # FRONT END AND RINGS
    runs.finish("model_frontend")
    pair_fits, sweep_vd = model_fit.pair_currents(read_record(os.path.join(folder, "model_frontend.dat")))
    rail = read_record(os.path.join(folder, "model_frontend_rail.dat"))
    levels_vd = np.array(RING_LEVELS_VD)
    sinks = {side: list(np.polyval(pair_fits[side], levels_vd)) + [float(column(rail, f"pair{side}")[end])
                                                                    for end in (0, -1)]
             for side in "pn"}
    dwell_ns = [RING_DWELL_NS] * len(RING_LEVELS_VD) + [RAIL_DWELL_NS] * RAIL_LEVELS
    ring_runs = [f"model_rings_{index}" for index in range(len(dwell_ns))]
    for index, dwell in enumerate(dwell_ns):
        runs.spice(ring_runs[index], rings_deck(sinks["p"][index], sinks["n"][index], dwell, index))

    noise_log = runs.finish("model_noise")
    probes = probe_currents(noise_log)
    terms, kappa, noise_gain = noise_terms(model_fit.read_raw(os.path.join(folder, "model_noise.raw")), probes)

    for name in ring_runs:
        runs.finish(name)
    levels = {"p": [], "n": []}
    rail_levels = {"p": [], "n": []}
    for index, dwell in enumerate(dwell_ns):
        rings = complete(read_record(os.path.join(folder, f"model_rings_{index}.dat")), f"model_rings_{index}",
                         dwell * 1e-9)
        fit_level = index < len(RING_LEVELS_VD)
        for side, points in model_fit.ring_levels(rings, RING_WINDOW_S if fit_level else RAIL_WINDOW_S).items():
            (levels if fit_level else rail_levels)[side] += points
    ring_fits = model_fit.ring_curves(levels)
    cubics = model_fit.compose(pair_fits, ring_fits, sweep_vd)
    table = model_fit.rail_table(rail, {side: levels[side] + rail_levels[side] for side in "pn"})

    # PARAMETERS
    white = sum(value[0] for name, value in terms.items())
    flicker = sum(value[1] for name, value in terms.items())
    write_parameters(os.path.join(folder, PARAMETERS), cubics, kappa, white, flicker, table)
    write_parameters(os.path.join(folder, QUIET_PARAMETERS), cubics, kappa, white, flicker, table, quiet=True)

    # DEAD BAND
    # The clock's pull that make dead-band fitted on transistors at this corner, on the model's rings. A
    # corner with no block gives no figure, so its row reads as not measured.
    corner = os.environ.get("SIGNOFF_CORNER", "")
    bands = None
    word_runs = [("model_words", PARAMETERS), ("model_words_quiet", QUIET_PARAMETERS)]
    if corner in lock_bands.pull_blocks(os.path.join(ROOT, PULL)):
        bands = lock_bands.widest(lock_bands.all_bands(lock_bands.read_tuning(os.path.join(folder, PARAMETERS)),
                                                       lock_bands.read_pull(os.path.join(ROOT, PULL), corner)))
        # The same tone with the pull in the rings' frequency, for the sndr_with_pull row.
        with open(os.path.join(folder, PARAMETERS)) as source, open(os.path.join(folder, PULL_PARAMETERS), "w") as out:
            out.write(source.read())
            out.write(f"# The clock's pull at {corner}, from {PULL}.\n")
            out.write("\n".join(lock_bands.pull_lines(os.path.join(ROOT, PULL), corner)) + "\n")
        word_runs.append(("model_words_pull", PULL_PARAMETERS))

    # MODEL WITH THE RTL
    build = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "model_tb.vvp"), "-s", "model_tb"]
                           + [os.path.join(ROOT, path) for path in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RecordError("iverilog failed: " + build.stderr.strip())
    for name, parameters in word_runs:
        runs.start(name, ["vvp", "-n", "model_tb.vvp", f"+megring_params={parameters}",
                          f"+megring_seed={seed}", f"+megring_words={name}.txt"])

    # AGREEMENT
    for name in agreement_runs:
        runs.finish(name)
    agreement = [complete(read_record(os.path.join(folder, f"model_agreement_{index}.dat")), "model_agreement",
                          AGREEMENT_NS * 1e-9) for index in range(len(CHECK_VD))]
    measured = model_fit.transistor_steps(agreement, AGREEMENT_WINDOW_S)
    modelled = [model_fit.mean_step(model_fit.ring_hz(cubics["p"][0], vd), model_fit.ring_hz(cubics["n"][0], vd))
                for vd, _ in measured]
    errors, worst = model_fit.step_errors(modelled, [step for _, step in measured])

    # SPECTRA
    words = words_of(runs, "model_words", os.path.join(folder, "model_words.txt"))
    quiet = words_of(runs, "model_words_quiet", os.path.join(folder, "model_words_quiet.txt"))
    sndr, _, _ = model_fit.sndr(words)
    sndr_quiet, snr_quiet, sdr_quiet = model_fit.sndr(quiet)
    sndr_pull = None
    if bands is not None:
        sndr_pull, _, _ = model_fit.sndr(words_of(runs, "model_words_pull", os.path.join(folder, "model_words_pull.txt")))

    # NOISE SHARES
    # Against the signal in states a clock, as the model adds each term.
    gain_hz_v = cubics["p"][0][1] - cubics["n"][0][1]
    period = 1.0 / CLOCK_HZ
    signal = STATES * gain_hz_v * period * model_fit.AMPLITUDE_V
    jitter_variance = sum((STATES * cubics[side][0][0]) ** 2 * kappa[side] * period for side in "pn")
    jitter_share = model_fit.share_db(signal, model_fit.inband_step_noise(
        lambda f: np.full_like(f, 2.0 * jitter_variance * period)))
    states_per_v = STATES * gain_hz_v * period
    frontend_share = model_fit.share_db(signal, model_fit.inband_step_noise(
        lambda f: states_per_v ** 2 * (white + flicker / f)))
    estimate = model_fit.power_sum_db([snr_quiet, sdr_quiet, jitter_share, frontend_share])

    fit_residual = max(residual for _, residual in cubics.values())
    nv = 1e9
    figures = [
        ("sndr_db", sndr),
        ("step_error_pct", worst),
    ]
    for (vd, step), model_step, error in zip(measured, modelled, errors):
        label = {-0.09: "m90mv", 0.0: "0mv", 0.09: "p90mv"}[min(CHECK_VD, key=lambda level: abs(level - vd))]
        figures += [(f"extracted_step_{label}_states", step), (f"model_step_{label}_states", model_step),
                    (f"step_error_{label}_pct", error)]
    if bands is not None:
        figures += [(name, float(value)) for name, value in bands.items()]
    if sndr_pull is not None:
        figures.append(("sndr_with_pull_db", sndr_pull))
    figures += [
        ("model_sndr_noise_free_db", sndr_quiet),
        ("model_share_quantization_db", snr_quiet),
        ("model_share_distortion_db", sdr_quiet),
        ("model_share_jitter_estimate_db", jitter_share),
        ("model_share_frontend_estimate_db", frontend_share),
        ("model_sndr_power_sum_db", estimate),
        ("model_idle_p_mhz", cubics["p"][0][0] / 1e6),
        ("model_idle_n_mhz", cubics["n"][0][0] / 1e6),
        ("model_gain_mhz_per_v", gain_hz_v / 1e6),
        ("model_curve2_mhz_per_v2", (cubics["p"][0][2] - cubics["n"][0][2]) / 1e6),
        ("model_curve3_mhz_per_v3", (cubics["p"][0][3] - cubics["n"][0][3]) / 1e6),
        ("model_fit_residual_khz", fit_residual / 1e3),
        ("extracted_ring_p_vin0_mhz", table[1]["p"][0] / 1e6),
        ("extracted_ring_n_vin0_mhz", table[1]["n"][0] / 1e6),
        ("extracted_ring_p_vdd_mhz", table[1]["p"][-1] / 1e6),
        ("extracted_ring_n_vdd_mhz", table[1]["n"][-1] / 1e6),
        ("extracted_ring_p_mhz_per_ua", np.polyval(np.polyder(ring_fits["p"]), np.polyval(pair_fits["p"], 0.0)) / 1e12),
        ("extracted_ring_n_mhz_per_ua", np.polyval(np.polyder(ring_fits["n"]), np.polyval(pair_fits["n"], 0.0)) / 1e12),
        ("extracted_pair_p_ua_per_v", np.polyval(np.polyder(pair_fits["p"]), 0.0) * 1e6),
        ("extracted_pair_n_ua_per_v", np.polyval(np.polyder(pair_fits["n"]), 0.0) * 1e6),
        ("schematic_ring_current_ua", 0.5e6 * (probes["ringp"] + probes["ringn"])),
        ("schematic_kappa2_p_fs", kappa["p"] * 1e15),
        ("schematic_kappa2_n_fs", kappa["n"] * 1e15),
        ("schematic_jitter_p_states_rms", STATES * cubics["p"][0][0] * math.sqrt(kappa["p"] * period)),
        ("schematic_jitter_n_states_rms", STATES * cubics["n"][0][0] * math.sqrt(kappa["n"] * period)),
    ]
    for group, (group_white, group_flicker) in terms.items():
        if group != "stages":
            figures.append((f"schematic_noise_{group}_white_nv_rthz", nv * math.sqrt(group_white)))
        figures.append((f"schematic_noise_{group}_flicker_nv_rthz",
                        nv * math.sqrt(model_fit.equivalent_density(0.0, group_flicker))))
    figures += [
        ("schematic_noise_white_nv_rthz", nv * math.sqrt(white)),
        ("schematic_noise_flicker_nv_rthz", nv * math.sqrt(model_fit.equivalent_density(0.0, flicker))),
        ("schematic_noise_total_nv_rthz", nv * math.sqrt(model_fit.equivalent_density(white, flicker))),
        ("schematic_noise_gain_per_v", noise_gain),
        ("cpu_frontend_s", runs.cpu["model_frontend"]),
        ("cpu_rings_s", sum(runs.cpu[name] for name in ring_runs)),
        ("cpu_noise_s", runs.cpu["model_noise"]),
        ("cpu_agreement_s", sum(runs.cpu[name] for name in agreement_runs)),
        ("cpu_ngspice_s", sum(runs.cpu[name] for name in ["model_frontend", "model_noise"] + ring_runs + agreement_runs)),
        ("cpu_icarus_s", sum(runs.cpu[name] for name, _ in word_runs)),
    ]
    return figures


if __name__ == "__main__":
    run(main)
