#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_tb}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$root/build/seq/ammof_seq.v

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "seq_tb: $tool not found" >&2; exit 1; }
done
for file in "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    test -s "$file" || { echo "seq_tb: $file missing" >&2; exit 1; }
done
mkdir -p "$work"

# Compile, run and print one named figure of a simulation. Icarus ignores the cells' conditional
# timing paths with a 'sorry' line each, which the log keeps out.
simulate() {
    local name=$1 figure=$2 top=$3
    shift 3
    if ! iverilog -g2012 -s "$top" -o "$work/$name.vvp" "$@" 2> "$work/$name.compile.log"; then
        grep -v 'sorry: ifnone' "$work/$name.compile.log" >&2
        echo "seq_tb: $name does not compile" >&2
        return 1
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        tail -n 20 "$work/$name.log" >&2
        echo "seq_tb: $name stopped" >&2
        return 1
    fi
    local count checks
    count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$name.log")
    checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$work/$name.log")
    if [ -z "$count" ] || [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
        echo "seq_tb: no $figure in $work/$name.log" >&2
        return 1
    fi
    grep -E '^(FAIL|UNKNOWN) ' "$work/$name.log" | head -n 10 >&2 || true
    echo "$name: $checks checks, $figure $count" >&2
    echo "$count"
}

rtl=$(simulate rtl mismatches ammof_seq_tb "$root/tb/ammof_seq_tb.sv" "$root/rtl/ammof_seq.sv")
mapped=$(simulate netlist mismatches ammof_seq_tb "$root/tb/ammof_seq_tb.sv" "$netlist" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
unknown=$(simulate reset unknown ammof_seq_reset_tb "$root/tb/ammof_seq_reset_tb.sv" "$netlist" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")

echo "failures = $((rtl + mapped))"
echo "x_after_reset = $unknown"
