#!/usr/bin/env bash
# Unit tests, the CI sample through dalint qa, own checks, then signoff.
set -uo pipefail
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
JOBS=${JOBS:-$(nproc)}
CI_CELLS="clkinv_8 xnor3_1 nor4b_4"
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

# Whole files go to one worker, so a module's fixtures (a pool run, a filled cache) are built once.
stage "unit tests" $PYTHON -m pytest -q -p no:cacheprovider -n "$JOBS" --dist loadfile tests || status=1
stage "signoff extract" signoff extract signoff/dalint.toml || status=1
stage "dalint qa" $PYTHON -m dalint.cli qa $CI_CELLS --jobs "$JOBS" --misses build/misses/tt_025C_1v80 || status=1
stage "findings report" bash -c 'f=build/reports/tt_025C_1v80; test -s $f/findings.md && test -s $f/findings.csv \
    && [ "$(ls $f/histograms/*.png | wc -l)" -eq 9 ] && sed -n "/^## Power convention/,/^## Histograms/p" $f/findings.md' || status=1
stage "OpenSTA and Yosys read the library" bash scripts/read_liberty.sh build/lib/tt_025C_1v80/*.lib || status=1
stage "pending rows of misses" $PYTHON -m dalint.checks.pending signoff/pending build/misses/tt_025C_1v80 || status=1
stage "signoff run" bash -c 'signoff run -v signoff/dalint.toml | tee build/signoff-dalint.txt; exit ${PIPESTATUS[0]}' || status=1
if [ -f build/signoff-dalint.txt ] && ! tail -n 1 build/signoff-dalint.txt | grep -q -E '^SIGNOFF (PASS|OPEN)'; then
    echo "signoff did not end in PASS or OPEN"
    status=1
fi

# nor4b_4 at the hot corner, for its leakage states
HOT=tt_100C_1v80
stage "signoff extract, hot corner" signoff extract signoff/dalint_hot.toml || status=1
stage "dalint qa, hot corner" $PYTHON -m dalint.cli qa nor4b_4 --corner $HOT --config signoff/dalint_hot.toml \
    --limits signoff/dalint_hot.limits.toml --jobs "$JOBS" --misses build/misses/$HOT || status=1
stage "pending rows of misses, hot corner" $PYTHON -m dalint.checks.pending signoff/pending build/misses/$HOT || status=1
stage "signoff run, hot corner" bash -c 'signoff run -v signoff/dalint_hot.toml | tee build/signoff-dalint_hot.txt; exit ${PIPESTATUS[0]}' || status=1
if [ -f build/signoff-dalint_hot.txt ] && ! tail -n 1 build/signoff-dalint_hot.txt | grep -q -E '^SIGNOFF (PASS|OPEN)'; then
    echo "hot-corner signoff did not end in PASS or OPEN"
    status=1
fi

echo "=== signoff/pending"
cat signoff/pending
echo "=== stage times"
printf '%s\n' "${times[@]}"
exit $status
