#!/usr/bin/env bash
# Demo block testbench run
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build=${1:-$root/build/block/sim}
design=${2:-$root/blocks/demo/demo.v}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "run_tb: FAIL $*" >&2
    exit 1
}

# check tools and sources
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

sources=(
    "$kit/sg13g2_udp.v"
    "$kit/sg13g2_stdcell.v"
    "$root/cells/ANQ_GDFF_1/ANQ_GDFF_1.v"
    "$root/cells/ANQ_TGFF_1/ANQ_TGFF_1.v"
    "$design"
    "$root/blocks/demo/demo_tb.v"
)
for source in "${sources[@]}"; do
    [[ -f $source ]] || fail "$source not found"
done

mkdir -p "$build"
binary=$build/demo_tb.vvp
log=$build/demo_tb.log
rm -f "$binary" "$log"

# compile
echo "run_tb: compiling $design into $build"
compiled=0
iverilog -g2012 -s demo_tb -o "$binary" "${sources[@]}" 2>"$build/compile.log" || compiled=$?

# Drop the kit's notes on its ifnone edge paths: iverilog skips those specify paths, and
# without -gspecify it ignores every specify delay anyway.
grep -v "sorry: ifnone with an edge-sensitive path is not supported" "$build/compile.log" >&2 || true
(( compiled == 0 )) || fail "iverilog exited with status $compiled"

# run
echo "run_tb: running"
status=0
vvp -n "$binary" | tee "$log" || status=$?
(( status == 0 )) || fail "vvp exited with status $status"

# judge the output
reports=$(grep -c "^ANQ_GDFF_1 .*: SLEEP changed to .* while CLK is low" "$log" || true)
(( reports == 0 )) || fail "the ANQ_GDFF_1 model reported $reports SLEEP changes while CLK is low"

verdicts=$(grep -c "^demo_tb: \(PASS\|FAIL\)" "$log" || true)
(( verdicts == 1 )) || fail "the testbench printed $verdicts PASS or FAIL lines, not one"

last=$(tail -n 1 "$log")
[[ $last == "demo_tb: PASS"* ]] || fail "the testbench did not end with demo_tb: PASS"

echo "run_tb: PASS"
