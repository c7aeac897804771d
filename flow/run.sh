#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  runs trim_sar through the stock ORFS flow
# ----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
out="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"

# Yosys, OpenROAD and KLayout keep settings under HOME. An unset or
# read-only one is replaced by a folder beside the results.
if [ -z "${HOME:-}" ] || [ ! -w "$HOME" ]; then
  export HOME="$out/home"
  mkdir -p "$HOME"
fi

# ---- flow ------------------------------------------------------------
# Every run starts afresh, because stale results would let make skip stages.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
start=$(date +%s)

# A calling make's flags and job server are kept from the ORFS make.
# The run stops at finish, because the flow's own lvs target fails as
# installed.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
     make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
     NUM_CORES=2 finish >"$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "run.sh: the flow failed, see $out/flow.log" >&2
  exit 1
fi

echo "run.sh: flow took $(( $(date +%s) - start )) s" >&2

# ---- figures ---------------------------------------------------------
python3 flow/reports.py "$out"
