#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

# make runs in the work folder, because the final report writes a scratch file into the current one
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2) \
    >"$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }

python3 -m stoic.flow "$work/logs/sky130hd/stoic_sar/base" \
    --arrivals "$work/reports/sky130hd/stoic_sar/base/6_output_arrival.rpt"
