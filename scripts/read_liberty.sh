#!/usr/bin/env bash
# OpenSTA and Yosys must read each written library without a warning.
set -uo pipefail
status=0
for lib in "$@"; do
    [ -f "$lib" ] || { echo "missing library: $lib"; status=1; continue; }
    out=$(DALINT_LIBERTY="$lib" sta -no_init -no_splash -exit sta/read_liberty.tcl 2>&1)
    code=$?
    echo "$out"
    if [ $code -ne 0 ] || grep -qiE 'warning|error' <<<"$out"; then
        echo "OpenSTA did not read $lib cleanly"
        status=1
    fi
    out=$(yosys -q -p "read_liberty -lib $lib" 2>&1)
    code=$?
    [ -n "$out" ] && echo "$out"
    if [ $code -ne 0 ] || grep -qiE 'warning|error' <<<"$out"; then
        echo "Yosys did not read $lib cleanly"
        status=1
    else
        echo "yosys read $lib"
    fi
done
exit $status
