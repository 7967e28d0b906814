#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# The ORFS tools are not under FLOW_HOME here, so they are taken from the path.
for tool in openroad sta yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# A calling make's job server and flags must not reach the flow's own make.
unset MAKEFLAGS MAKELEVEL MFLAGS
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish >"$work/flow.log" 2>&1 || failed=1

# A run that stops after the final database is written must not leave it looking up to date.
final=$work/results/ihp-sg13g2/megring_dsp/base/6_final.odb
if [[ -n ${failed:-} || ! -s $final ]]; then
  rm -f "$final"
  tail -40 "$work/flow.log" >&2
  echo "flow: ORFS stopped, see $work/flow.log" >&2
  exit 1
fi
