#!/usr/bin/env bash
# OpenSTA means for the SLEEP rule

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
block=$(cd "${1:-$root/build/block}" && pwd)
kit_liberty=${KIT_LIBERTY:-/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib}
driver=$(mktemp --suffix .tcl)
log=$(mktemp)
trap 'rm -f "$driver" "$log"' EXIT

echo "sta_means: output of blocks/demo/sta_means.sh $block (OpenSTA $(sta -version), ss corner, constraints blocks/demo/constraint.sdc)"

# write the sta driver
write_driver() {
    local script=$1
    shift
    {
        echo "set libraries [list {$kit_liberty} {$root/lib/anquo_ss_1p08V_125C.lib}]"
        echo "set netlist {$block/6_final.v}"
        echo "set constraints {$root/blocks/demo/constraint.sdc}"
        echo "set parasitics {$block/6_final.spef}"
        echo "set gated_cell ANQ_GDFF_1"
        local setting
        for setting in "$@"; do
            echo "set $setting"
        done
        echo "source {$root/blocks/demo/$script}"
    } > "$driver"
}

# run one sta process and say how it ended
run_sta() {
    local label=$1
    local observation=${2:-}
    local status=0
    echo "step: $label"
    sta -no_init -no_splash -exit "$driver" 2>&1 | tee -a "$log" || status=$?
    if (( status > 128 )); then
        echo "ended: $label: killed by signal SIG$(kill -l $((status - 128))), exit status $status" | tee -a "$log"
        echo "means: ${observation:+$observation }$label: sta killed by signal SIG$(kill -l $((status - 128))) at $(grep '^step:' "$log" | tail -n 1)" | tee -a "$log"
    elif (( status != 0 )); then
        echo "ended: $label: exit status $status" | tee -a "$log"
    else
        echo "ended: $label: exit status 0" | tee -a "$log"
    fi
    return 0
}

# observations 1, 2, 4, 5 and the rule check
write_driver sta_means.tcl
run_sta "sta_means.tcl"

# The property probe runs in processes of its own, as a crash there ends the process.
write_driver sta_property.tcl "property_update 0"
run_sta "sta_property.tcl, property as the first timing query" 3
write_driver sta_property.tcl "property_update 1"
run_sta "sta_property.tcl, property after a timing update" 3

# results
echo "section: results"
grep -e '^means:' -e '^ended:' "$log"

# fail only if the main script did not finish
if ! grep -q '^ended: sta_means.tcl: exit status 0$' "$log"; then
    exit 1
fi
