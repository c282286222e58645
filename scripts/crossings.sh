#!/usr/bin/env bash
# ============================================================================
# crossings.sh : block benches at the crossing corners
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

CONFIG=signoff/crossings.toml
OUT=build/crossings
JOBS=${JOBS:-$(nproc)}

# ----------------------------------------------------------------------------
# bench and corner pairs
# ----------------------------------------------------------------------------
BLOCKS="loop_csa loop_shaper shaper loop_hold hold comparator level_up loop_ramp ramp baseline_dac"

# The long decks go first so that the short ones fill in around them.
pairs() {
    local corner bench
    echo "threshold sf_3v6_m20c"
    echo "startup ff_3v6_m20c_wcs"
    for corner in ss_3v0_70c ff_3v0_70c tt_3v3_27c_wcs tt_3v3_27c_bcs; do
        echo "startup $corner"
        echo "linearity $corner"
        echo "spread $corner"
    done
    for corner in ss_3v0_70c ff_3v0_70c tt_3v3_27c_wcs tt_3v3_27c_bcs sf_3v6_m20c ff_3v6_m20c_wcs; do
        for bench in $BLOCKS; do
            echo "$bench $corner"
        done
    done
}

# ----------------------------------------------------------------------------
# one run
# ----------------------------------------------------------------------------
# Each run keeps its own log and status, so a failed run never stops the rest.
run_one() {
    local bench=$1 corner=$2
    local name=${bench}_${corner}
    local start status=0
    start=$(date +%s)
    # the spread bench once at the crossing, without its mismatch samples
    local samples=()
    [ "$bench" = spread ] && samples=(--samples 0)
    signoff sim "$CONFIG" "$bench" --corner "$corner" "${samples[@]}" --out "$OUT/$name" \
        > "$OUT/$name.log" 2>&1 || status=$?
    echo "$status $(( $(date +%s) - start ))" > "$OUT/$name.status"
}
export -f run_one
export CONFIG OUT

mkdir -p "$OUT"
pairs > "$OUT/pairs.txt"
xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1"' < "$OUT/pairs.txt" || true

# ----------------------------------------------------------------------------
# summary
# ----------------------------------------------------------------------------
# A run gives its figures when none of its rows is left unmeasured.
failed=0
missed=0
while read -r bench corner; do
    name=${bench}_${corner}
    read -r status seconds < "$OUT/$name.status" 2>/dev/null || { status=none; seconds=0; }
    echo "== $bench at $corner: exit $status, ${seconds} s"
    grep -E '^row ' "$OUT/$name.log" || true
    grep -E "^$bench $corner: " "$OUT/$name.log" | grep -q '=' || no_figures=1
    if [ "${no_figures:-0}" = 1 ] || grep -qE '^row .*, not measured' "$OUT/$name.log"; then
        grep -vE '^row ' "$OUT/$name.log" | grep -iE 'error|timestep|abort|not found' | head -3 || true
        echo "   failed to give its figures"
        failed=$(( failed + 1 ))
    fi
    no_figures=0
    count=$(grep -cE '^row .*, missed' "$OUT/$name.log" 2>/dev/null || true)
    missed=$(( missed + ${count:-0} ))
done < "$OUT/pairs.txt"

# tables for doc/crossings.rst
python3 scripts/crossings_table.py "$OUT" > "$OUT/table.rst"
echo "tables in $OUT/table.rst"

echo "$missed row(s) missed, $failed run(s) failed to give their figures"
[ "$failed" -eq 0 ]
