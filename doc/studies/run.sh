#!/bin/sh
# ============================================================================
# run.sh  device studies behind the sizing and the column bias
# ============================================================================
# Runs each study deck at the sign-off corners it names and prints its lines.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# The kit's models write bsim4v5.out where ngspice starts, so it starts in
# a folder of its own.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"

# study, process, temperature, supply
run() {
  sed -e "s#^\.lib .*#.lib $library $2#" -e "s/^\.temp .*/.temp $3/" \
      -e "s/^\.param vdd = .*/.param vdd = $4/" \
      -e "s#^\.include \.\./\.\./#.include $here/../../#" "$here/$1.sp" |
    OMP_NUM_THREADS=1 ngspice -b /dev/stdin 2>&1 | grep -E '^study ' | sed "s/^study /$1 $2 $3 /"
}

run pump_width tt 27 1.8
for corner in "tt 27 1.8" "ss -40 1.62" "ff 85 1.98" "sf 27 1.8" "fs 27 1.8"; do
  set -- $corner
  run master_length "$1" "$2" "$3"
done
run junction ff 85 1.98
run mismatch tt_mm 27 1.8
for corner in "tt 27 1.8" "ss -40 1.62" "ff 85 1.98" "sf 27 1.8" "fs 27 1.8"; do
  set -- $corner
  run ptat "$1" "$2" "$3"
done
for corner in "tt 27 1.8" "ss -40 1.62" "ff 85 1.98" "sf 27 1.8" "fs 27 1.8"; do
  set -- $corner
  run mirrors "$1" "$2" "$3"
done
for corner in "tt 27 1.8" "ss -40 1.62" "ff 85 1.98"; do
  set -- $corner
  run settle "$1" "$2" "$3"
done
for corner in "tt 27 1.8" "ss -40 1.62" "ff 85 1.98" "sf 27 1.8" "fs 27 1.8" "fs 85 1.98" "fs -40 1.62" "sf -40 1.62"; do
  set -- $corner
  run arm "$1" "$2" "$3"
done
