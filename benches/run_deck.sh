#!/usr/bin/env bash
# Design run of one deck at one corner: benches/run_deck.sh DECK CORNER [RUNDIR] [TEMP] [VDD]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(realpath "$1")
corner=$2
run=${3:-$root/build/run/$(basename "$deck" .sp)/$corner}
mkdir -p "$run"
python3 "$root/benches/corner.py" "$corner" ${4:-} ${5:-} > "$run/header.spice"
bash "$root/benches/spiceinit.sh" "$run"
cd "$run"
SPICE_USERINIT_DIR="$run" ROOT="$root" ngspice -b "$deck" > run.log 2>&1 || { tail -n 30 run.log >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
