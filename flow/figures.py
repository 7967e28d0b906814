#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/ihp-sg13g2/megring_dsp/base"
LOGS = WORK / "logs/ihp-sg13g2/megring_dsp/base"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"


def fail(message):
    print(f"flow figures: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"{path} is missing, so the flow did not finish")
    return path


def routing_violations():
    metrics = json.loads(need(LOGS / "5_2_route.json").read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        fail("the detailed route's final violation count is not in 5_2_route.json")
    return count


def one_figure(text, name, corner):
    found = re.findall(rf"^{name} = {NUMBER}$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"no single '{name}' line at the {corner} corner")
    return float(found[0])


def slacks(corner, library):
    environment = dict(
        os.environ,
        SLACK_LIB=str(need(KIT_LIB / library)),
        SLACK_ODB=str(need(RESULTS / "6_final.odb")),
        SLACK_SPEF=str(need(RESULTS / "6_final.spef")),
        SLACK_SDC=str(ROOT / "flow/constraint.sdc"),
    )
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(ROOT / "flow/slack.tcl")]
    run = subprocess.run(command, env=environment, cwd=ROOT, capture_output=True, text=True)
    log = WORK / f"slack_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[ERROR", run.stdout, re.MULTILINE):
        fail(f"OpenROAD stopped at the {corner} corner, see {log}")
    if one_figure(run.stdout, "endpoints", corner) < 1:
        fail(f"no timed endpoint at the {corner} corner")
    setup = one_figure(run.stdout, "setup", corner)
    hold = one_figure(run.stdout, "hold", corner)

    # OpenSTA reports an untimed design as a slack of 1e30.
    if abs(setup) > 1e3 or abs(hold) > 1e3:
        fail(f"the {corner} corner has no constrained path")
    return setup, hold


def main():
    violations = routing_violations()
    figures = [slacks(corner, library) for corner, library in CORNERS.items()]
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in figures):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in figures):.4f}")


if __name__ == "__main__":
    main()
