#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=$root/build/flow

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow/run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 2
fi

# CLEAN START
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# STOCK FLOW
# make runs here rather than in FLOW_HOME, because some steps write into their working directory.
# The stock "make lvs" fails as installed, so it is not run; the router's checks and the
# platform's KLayout DRC stand for the layout.
export NUM_CORES=2
orfs=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME"
      DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work")
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
if ! "${orfs[@]}" drc > "$work/drc.log" 2>&1; then
  tail -n 30 "$work/drc.log" >&2
  echo "flow/run.sh: DRC failed, see $work/drc.log" >&2
  exit 1
fi

# FIGURES, AND THE PICTURE WHEN ASKED
python3 "$flow_dir/report.py" --work "$work"
if [[ "${1:-}" == "--png" ]]; then
  "${PYTHON_EXE:-python3}" "$flow_dir/layout_png.py" --work "$work" --out "$root/doc/flow_layout.png"
fi
