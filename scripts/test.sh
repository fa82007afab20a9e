#!/usr/bin/env bash
# Unit tests, the CI sample through dalint qa, own checks, then signoff.
set -uo pipefail
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
JOBS=${JOBS:-$(nproc)}
CI_CELLS="clkinv_8 xnor3_1 nor4b_4"
# xnor3_1 is left out of the written library, so its rings cannot be predicted from our tables
RING_CELLS="clkinv_8 nor4b_4"
status=0
times=()

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    "$@"
    local code=$?
    times+=("$name: $((SECONDS - start)) s (exit $code)")
    return $code
}

# signed off: passes, or only what signoff/pending lists
signed_off() {
    local name=$1
    bash -c "signoff run -v signoff/$name.toml | tee build/signoff-$name.txt; exit \${PIPESTATUS[0]}" || return 1
    tail -n 1 build/signoff-$name.txt | grep -q -E '^SIGNOFF (PASS|OPEN)' || { echo "$name: signoff did not end in PASS or OPEN"; return 1; }
}

# Whole files go to one worker, so a module's fixtures (a pool run, a filled cache) are built once.
stage "unit tests" $PYTHON -m pytest -q -p no:cacheprovider -n "$JOBS" --dist loadfile tests || status=1
stage "signoff extract" signoff extract signoff/dalint.toml || status=1
stage "dalint qa" $PYTHON -m dalint.cli qa $CI_CELLS --jobs "$JOBS" --misses build/misses || status=1
stage "findings report" bash -c 'f=build/reports/tt_025C_1v80; test -s $f/findings.md && test -s $f/findings.csv \
    && [ "$(ls $f/histograms/*.png | wc -l)" -eq 9 ] && sed -n "/^## Power convention/,/^## Histograms/p" $f/findings.md' || status=1
stage "OpenSTA and Yosys read the library, its fragments and the model left out" bash scripts/read_liberty.sh \
    build/lib/tt_025C_1v80/*.lib build/periodic/tt_025C_1v80/*.lib build/fragments/tt_025C_1v80/*.lib \
    build/periodic/tt_025C_1v80/fragments/*.lib build/left_out/tt_025C_1v80/*.lib \
    build/left_out/tt_025C_1v80/fragments/*.lib || status=1
stage "pending rows of misses" $PYTHON -m dalint.checks.pending signoff/pending build/misses/tt_025C_1v80 || status=1
stage "signoff waveform" $PYTHON -m dalint.checks.waveform signoff/dalint.toml \
    build/lib/tt_025C_1v80/dalint__tt_025C_1v80.lib --corner tt_025C_1v80 || status=1
stage "signoff run" signed_off dalint || status=1

# rings of the written CI cells: transistor rings into the CSV, then predicted from it
RINGS=build/rings/tt_025C_1v80/rings.csv
stage "ring simulate" $PYTHON -m dalint.cli ring simulate $RING_CELLS --corner tt_025C_1v80 --jobs "$JOBS" --out $RINGS \
    || status=1
stage "ring predict" $PYTHON -m dalint.cli ring predict $RINGS --process tt --jobs "$JOBS" || status=1

# clkinv_8 at the two ends of the kit's range, in one run
ENDS="ss_n40C_1v28 ff_n40C_1v95"
stage "dalint qa, ends of the range" $PYTHON -m dalint.cli qa clkinv_8 --corner "${ENDS// /,}" --config signoff/dalint_ends.toml \
    --jobs "$JOBS" --misses build/misses || status=1
for corner in $ENDS; do
    stage "pending rows of misses, $corner" $PYTHON -m dalint.checks.pending signoff/pending build/misses/$corner || status=1
done
stage "OpenSTA and Yosys read the libraries and fragments, ends of the range" bash scripts/read_liberty.sh \
    build/lib/ss_n40C_1v28/*.lib build/lib/ff_n40C_1v95/*.lib build/periodic/ss_n40C_1v28/*.lib \
    build/periodic/ff_n40C_1v95/*.lib build/fragments/ss_n40C_1v28/*.lib build/fragments/ff_n40C_1v95/*.lib \
    build/periodic/ss_n40C_1v28/fragments/*.lib build/periodic/ff_n40C_1v95/fragments/*.lib || status=1
# signoff judges the ff library only, since the kit median leaves ss_n40C_1v28 out
stage "signoff waveform, ends of the range" $PYTHON -m dalint.checks.waveform signoff/dalint_ends.toml \
    build/lib/ff_n40C_1v95/dalint__ff_n40C_1v95.lib --corner ff_n40C_1v95 || status=1
stage "signoff run, ends of the range" signed_off dalint_ends || status=1

# nor4b_4 at the hot corner, for its leakage states
HOT=tt_100C_1v80
stage "signoff extract, hot corner" signoff extract signoff/dalint_hot.toml || status=1
stage "dalint qa, hot corner" $PYTHON -m dalint.cli qa nor4b_4 --corner $HOT --config signoff/dalint_hot.toml \
    --limits signoff/dalint_hot.limits.toml --jobs "$JOBS" --misses build/misses || status=1
stage "OpenSTA and Yosys read the libraries and fragments, hot corner" bash scripts/read_liberty.sh \
    build/lib/$HOT/*.lib build/periodic/$HOT/*.lib build/fragments/$HOT/*.lib build/periodic/$HOT/fragments/*.lib \
    || status=1
stage "pending rows of misses, hot corner" $PYTHON -m dalint.checks.pending signoff/pending build/misses/$HOT || status=1
stage "signoff waveform, hot corner" $PYTHON -m dalint.checks.waveform signoff/dalint_hot.toml \
    build/lib/$HOT/dalint__$HOT.lib --corner $HOT || status=1
stage "signoff run, hot corner" signed_off dalint_hot || status=1

echo "=== signoff/pending"
cat signoff/pending
echo "=== stage times"
printf '%s\n' "${times[@]}"
exit $status
