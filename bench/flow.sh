#!/bin/bash
set -euo pipefail
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
case "$work/" in "$(realpath -m "$FLOW_HOME")"/*) echo "work folder inside FLOW_HOME" >&2; exit 1 ;; esac
rm -rf "$work/design" "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work/design"
cp "$root/rtl/cic.sv" "$root/bench/flow/config.mk" "$root/bench/flow/constraint.sdc" "$root/bench/flow/sta.tcl" "$work/design/"

start=$(date +%s)
if ! make -C "$FLOW_HOME" -j 1 DESIGN_CONFIG="$work/design/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

results=$work/results/sky130hd/cic/base
reports=$work/reports/sky130hd/cic/base
logs=$work/logs/sky130hd/cic/base
for f in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" "$logs/6_report.json"; do
    [ -e "$f" ] || { echo "missing $f" >&2; exit 1; }
done

# final detailed route: markers in its DRC report, its last count, antenna nets after repair
markers=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
last=$(grep -oP 'DRT-0199\]\s+Number of violations = \K[0-9]+' "$logs/5_2_route.log" | tail -n 1 || true)
antenna=$(grep -oP 'ANT-0002\] Found \K[0-9]+(?= net violations)' "$logs/5_2_route.log" | tail -n 1 || true)
if [[ ! $markers =~ ^[0-9]+$ || ! $last =~ ^[0-9]+$ || ! $antenna =~ ^[0-9]+$ ]]; then
    echo "no violation count in the route reports" >&2
    exit 1
fi
violations=$(( (markers > last ? markers : last) + antenna ))

python3 - "$logs/6_report.json" >&2 <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
taps = m.get("finish__design__instance__count__class:tap_cell", 0)
print(f"cells {m['finish__design__instance__count__stdcell'] - taps} without {taps} taps, "
      f"area {m['finish__design__instance__area__stdcell']:.0f} um2 with taps, core {m['finish__design__core__area']:.0f} um2, "
      f"utilisation {m['finish__design__instance__utilization']:.3f}")
PY

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) l=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) l=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/sta_$corner.log
    LIB=$l ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$work/design/constraint.sdc \
        openroad -no_init -no_splash -exit "$work/design/sta.tcl" >"$log" 2>&1 \
        || { echo "timing failed at $corner, see $log" >&2; exit 1; }
    grep -q '^unannotated loaded drivers 0$' "$log" || { echo "nets without parasitics at $corner, see $log" >&2; exit 1; }
    grep -q '^setup issues 0$' "$log" || { echo "check_setup not clean at $corner, see $log" >&2; exit 1; }
    setup=$(grep -oP '^slack setup \K\S+' "$log" || true)
    hold=$(grep -oP '^slack hold \K\S+' "$log" || true)
    [[ $setup =~ ^-?[0-9]+\.[0-9]+$ && $hold =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "no slack at $corner, see $log" >&2; exit 1; }
    echo "$corner: setup $setup ns, hold $hold ns" >&2
    slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.3f", (s < h ? s : h) }')
done

echo "violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
