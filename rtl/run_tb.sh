#!/usr/bin/env bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run_tb: $tool is not on PATH" >&2; exit 1; }
done

work=$(mktemp -d "${TMPDIR:-/tmp}/mulvref_trim_tb.XXXXXX")
trap 'rm -rf "$work"' EXIT

# BUILD
iverilog -g2012 -Wall -o "$work/tb.vvp" -s tb_mulvref_trim \
    "$here/mulvref_trim.sv" "$here/tb_mulvref_trim.sv"

# RUN
vvp -n "$work/tb.vvp" | tee "$work/run.log"

# Failed checks are figures for the rows to judge, so only a broken run exits non-zero.
for line in '^tb_failures = [0-9]+$' '^reset_unknown = [0-9]+$' '^[0-9]+ passed, [0-9]+ failed$'; do
    grep -Eq "$line" "$work/run.log" || { echo "run_tb: no line matching $line" >&2; exit 1; }
done
