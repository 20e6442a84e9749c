#!/bin/bash
# arguments go to iverilog, for example -Ptb_sernap_deser16.EXTRA_STAGES=1
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -Wall -o "$work/tb.vvp" "$@" \
    "$root/rtl/sernap_deser16.sv" "$root/tests/rtl/tb_sernap_deser16.sv"
vvp -n "$work/tb.vvp"
