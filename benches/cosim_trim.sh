#!/usr/bin/env bash
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
export ROOT

work=$(mktemp -d "${TMPDIR:-/tmp}/mulvref_cosim.XXXXXX")
trap 'rm -rf "$work"' EXIT
cd "$work"

# d_cosim can hang on a design that fails to load, so a broken build stops here
# before ngspice starts. The deck then compiles the same file again.
iverilog -g2012 -o mulvref_trim.vvp "$ROOT/rtl/mulvref_trim.sv"

ngspice -b "$ROOT/benches/cosim_trim.sp" 2>&1 | tee run.log
grep -Eq '^code_after_reset += ' run.log || { echo "cosim_trim: the run did not reach its last measure" >&2; exit 1; }
