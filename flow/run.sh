#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# the flow bench reads figures only from results of these very sources
sources=$(cat rtl/pg_test_ctrl.sv flow/config.mk flow/pg_test_ctrl.sdc flow/run.sh | sha256sum | cut -d' ' -f1)

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PG_ROOT="$root" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

echo "$sources" > "$work/sources.sha256"
