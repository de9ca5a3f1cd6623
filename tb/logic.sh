#!/usr/bin/env bash
set -o pipefail
cd "$(dirname "$0")/.." || exit 1

# BUILD
# a folder of its own under signoff, so that no other bench's build races this one
build="${SIGNOFF_DIR:-$PWD/build}/logic_bench"
mkdir -p "$build" || exit 1
if ! make --no-print-directory MODEL_BUILD="$build" "$build/logic_bench" > "$build/build.log" 2>&1; then
    tail -n 40 "$build/build.log"
    echo "logic bench: the model and the Verilated logic did not build" >&2
    exit 1
fi

# BENCH AROUND THE MODEL
# every case on the typical stand-in parameters, so that the result never depends on which bench ran first; the
# lock cases again on the measured parameter files committed as test inputs
measured="tests/cases/params_measured_tt.txt tests/cases/params_measured_ff_cold.txt"
for file in $measured; do
    [ -f "$file" ] || { echo "logic bench: $file is missing" >&2; exit 1; }
done
# shellcheck disable=SC2086
"$build/logic_bench" tests/cases/params_tt.txt $measured || {
    echo "logic bench: the bench did not run to its end" >&2
    exit 1
}

# RESET TEST IN ICARUS
if ! make --no-print-directory reset-test > "$build/reset.log" 2>&1; then
    tail -n 40 "$build/reset.log"
    echo "logic bench: the reset test did not run" >&2
    exit 1
fi
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$build/reset.log" | tail -n 1)
if [ -z "$unknowns" ]; then
    tail -n 40 "$build/reset.log"
    echo "logic bench: the reset test printed no reset_unknowns" >&2
    exit 1
fi
echo "$unknowns"
