# one reference run: bench (lc8, dc), setting (ref, refh, adopted), corner
set -e
bench=$1 setting=$2 corner=$3 out=${STEPREF:-build/stepref}
config=$out/stepref.toml name=${bench}_$setting
at=; [ "$bench" = dc ] && at="--at vin=0"
signoff sim $config $name --corner $corner $at -j 1 --out $out/$bench.$setting.$corner > $out/$bench.$setting.$corner.log 2>&1
