#!/usr/bin/env bash
# Cells at a list of corners in one run, signed off with a configuration written for that run.
set -uo pipefail
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
JOBS=${JOBS:-$(nproc)}
CELLS=${CELLS:-"a2bb2oi_1 mux2i_2 fa_1 xnor3_1 nor4b_4 clkinv_8"}
CORNERS=${CORNERS:-all}
BUILD=${BUILD:-build}
OUT=$BUILD/corners
CONFIG=$OUT/dalint_corners.toml
status=0

rm -rf $OUT && mkdir -p $OUT
$PYTHON -m dalint.cli qa $CELLS --corner "$CORNERS" --build $BUILD --jobs "$JOBS" --misses $OUT/misses
code=$?
[ $code -le 1 ] || exit $code
[ $code -eq 0 ] || status=1
for misses in $OUT/misses/*; do
    $PYTHON -m dalint.checks.pending signoff/pending "$misses" || status=1
done

# Every corner's median and arcs first, from every library, so that a corner left out is judged too.
$PYTHON -m dalint.cli corners config $CELLS --corner "$CORNERS" --build $BUILD --every-library --to $CONFIG || exit 2
signoff run -v -j "$JOBS" $CONFIG --only reference,arcs > $OUT/every_library.txt
cp build/signoff/dalint_corners/report.json $OUT/every_library.json || exit 2

$PYTHON -m dalint.cli corners config $CELLS --corner "$CORNERS" --build $BUILD --to $CONFIG || exit 2
signoff run -v -j "$JOBS" $CONFIG | tee build/signoff-dalint_corners.txt
tail -n 1 build/signoff-dalint_corners.txt | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1
$PYTHON -m dalint.cli corners report --corner "$CORNERS" --build $BUILD --signoff build/signoff/dalint_corners/report.json \
    --medians $OUT/every_library.json --arcs $OUT/every_library.json || status=1
exit $status
