#!/usr/bin/env bash
# Column switch resistance at VCM, one corner per line
set -euo pipefail
cd "$(dirname "$0")"
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
cp switch_at_vcm.sp "$run/"
while read -r name section temp vdd; do
    printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n' \
        "$PDK_ROOT" "$section" "$temp" >"$run/corner.inc"
    sed "s/^.param vdd=.*/.param vdd=$vdd/" switch_at_vcm.sp >"$run/switch_at_vcm.sp"
    result=$(cd "$run" && ngspice -b switch_at_vcm.sp 2>&1 | grep -E '^r_(tg|lvt)_kohm' | awk '{print $3}' | tr '\n' ' ')
    echo "$name $result"
done <<'CORNERS'
tt tt 27 1.8
ss_cold_low ss -40 1.62
sf_cold_low sf -40 1.62
ff_hot_high ff 125 1.98
CORNERS
