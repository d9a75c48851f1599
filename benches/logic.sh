#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/logic

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

cd "$root"
rtl=(rtl/lfsr14.sv rtl/cfcs_correct.sv rtl/ikatrimadc_ctrl.sv rtl/ikatrimadc_logic.sv)
model=model/ikatrimadc_model.sv
params=model/ideal.params
for file in "${rtl[@]}" "$model" "$params" tb/ikatrimadc_logic_tb.sv tb/ikatrimadc_logic_reset_tb.sv; do
    [ -f "$file" ] || fail "$file is missing"
done

mkdir -p "$work"
rm -f "$work"/*.vvp "$work"/*.log

build() {
    if ! iverilog -g2012 -Wall -s "$1" -o "$work/$2.vvp" "${@:3}" > "$work/$2_build.log" 2>&1; then
        cat "$work/$2_build.log" >&2
        fail "$1 does not compile"
    fi
}

# prints the value of a count that the log must hold exactly once
count() {
    local values
    values=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
    [ "$(echo "$values" | grep -c .)" -eq 1 ] || fail "no single '$1 = N' line in $2"
    echo "$values"
}

build ikatrimadc_logic_reset_tb reset "${rtl[@]}" tb/ikatrimadc_logic_reset_tb.sv
build ikatrimadc_logic_tb bench "${rtl[@]}" "$model" tb/ikatrimadc_logic_tb.sv

vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || fail "the reset test stopped, see $work/reset.log"
unknown=$(count unknown_outputs "$work/reset.log")

# the ideal parameter set without noise, so that the correction case has its hand-worked codes
vvp -n "$work/bench.vvp" +model_params="$params" +model_nonoise > "$work/bench.log" 2>&1 \
    || fail "the logic bench stopped, see $work/bench.log"
failures=$(count failures "$work/bench.log")
grep "^FAIL" "$work/bench.log" | head -n 20 >&2 || true
grep "unknown output bits" "$work/reset.log" | head -n 20 >&2 || true

echo "failures = $failures"
echo "unknown_outputs = $unknown"
