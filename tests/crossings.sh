#!/usr/bin/env bash
# DAMSEL block benches at the corner crossings
set -u
cd "$(dirname "$0")/.."
mkdir -p build/crossings build/records
record=build/records/crossings.txt

# Name the commit that the runs simulate, before anything can move it
commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
[ -z "$(git status --porcelain -- spice benches signoff 2>/dev/null)" ] || commit="$commit with uncommitted changes"

# crossing: name, corner, supply, temperature
crossings=(
  "slow_cold ss_cold 1.62 -40"
  "fast_hot_low_supply ff_hot 1.62 100"
  "slow_low_rc ss_cold_low_rc 1.62 -40"
  "fast_high_rc ff_hot_high_rc 1.98 100"
)

# bench: name and the points it runs at
benches=(
  "limiter"
  "delay"
  "xor"
  "func --at fin=125e6,200e6 --at amp=0.2,0.6 --at wave=0"
)

# run every bench at every crossing, two at a time
jobs=()
for crossing in "${crossings[@]}"; do
  for bench in "${benches[@]}"; do
    jobs+=("$crossing $bench")
  done
done
running=0
for job in "${jobs[@]}"; do
  set -- $job
  name="$1_$5"
  echo "crossings: $5 at $1 ($2, $3 V, $4 C)"
  signoff sim tests/crossings.toml "$5" --corner "$2" --at "vdd=$3" --at "temp=$4" "${@:6}" \
    -j 1 --out "build/crossings/$name" > "build/crossings/$name.log" 2>&1 &
  running=$((running + 1))
  if [ "$running" -ge 2 ]; then
    wait -n
    running=$((running - 1))
  fi
done
wait

# write every figure and row, failures too
status=0
{
  echo "DAMSEL corner crossings, schematic blocks around the extracted core (fingers joined), from signoff sim of tests/crossings.toml"
  echo "commit $commit"
  for job in "${jobs[@]}"; do
    set -- $job
    name="$1_$5"
    echo
    echo "== $5 at $1: corner $2, $3 V, $4 C"
    log="build/crossings/$name.log"
    if ! grep -qE "^$5 .*: .*=" "$log"; then
      echo "no figure; the run printed:"
      sed 's/^/  /' "$log"
      status=1
      continue
    fi
    grep -vE "^Not a sign-off" "$log"
    if grep -qE "^row .*, missed" "$log"; then
      status=1
    fi
  done
} > "$record"

# summarise
echo "crossings: record in $record"
grep -E "^== |^row .*missed|^no figure" "$record" | grep -B1 -E "missed|no figure" | grep -v "^--"
if [ "$status" -ne 0 ]; then
  echo "crossings: some crossing missed a row or gave no figure"
else
  echo "crossings: every row met at every crossing"
fi
exit $status
