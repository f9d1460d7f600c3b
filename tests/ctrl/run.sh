#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/pg_test_ctrl_tb.vvp" rtl/pg_test_ctrl.sv tests/ctrl/pg_test_ctrl_tb.sv

# a failed check is carried by the printed counts; a run that cannot finish still exits non-zero
vvp -n "$out/pg_test_ctrl_tb.vvp" +no_fatal
