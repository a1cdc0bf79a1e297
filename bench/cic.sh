#!/bin/bash
set -euo pipefail
bench=${1:-}
[ "$bench" = cic ] || [ "$bench" = cicreset ] || { echo "usage: cic.sh cic|cicreset" >&2; exit 1; }
cd "$(dirname "$0")/.."
dir=${SIGNOFF_DIR:-$(mktemp -d)}
for tool in iverilog vvp; do
    command -v $tool > /dev/null || { echo "$tool missing" >&2; exit 1; }
done
iverilog -g2012 -o "$dir/$bench.vvp" bench/${bench}_tb.sv rtl/cic.sv rtl/pwsdm_model.sv

# one figure line of a log, or a failure
figure() {
    local v
    v=$(grep -E "^$1 = -?[0-9]+$" "$2" | sed 's/.* = //') || true
    [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || { echo "no single '$1' line in $2" >&2; exit 1; }
    echo "$v"
}

case $bench in
cic)
    # a -10 dBFS tone, then a dc input near full scale
    vvp -n "$dir/cic.vvp" +amp=0.316 +ftone=9765.625 +seed=1 > "$dir/sine.log"
    vvp -n "$dir/cic.vvp" +vin=0.9 +seed=2 > "$dir/dc.log"
    f1=$(figure failures "$dir/sine.log"); f2=$(figure failures "$dir/dc.log")
    c1=$(figure checked "$dir/sine.log"); c2=$(figure checked "$dir/dc.log")
    echo "failures = $((f1 + f2))"
    echo "checked = $((c1 + c2))"
    ;;
cicreset)
    vvp -n "$dir/cicreset.vvp" > "$dir/cicreset.log"
    u=$(figure unknown_bits "$dir/cicreset.log")
    echo "unknown_bits = $u"
    ;;
esac
