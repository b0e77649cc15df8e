#!/usr/bin/env bash
# DAMSEL f_in spur over mismatch samples
set -u
cd "$(dirname "$0")/.."
samples=${SAMPLES:-30}
seed=${SEED:-1}
jobs=${JOBS:-4}
mkdir -p build/mismatch build/records
record=build/records/mismatch.txt

# Name the commit that the runs simulate, before anything can move it
commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
[ -z "$(git status --porcelain -- spice benches signoff 2>/dev/null)" ] || commit="$commit with uncommitted changes"

# Draw from another seed than CI's, whose samples are seeds 1 to 8. --seed N draws seeds
# N*10000+1 onwards. temp is pinned so that the spur bench's unsampled rows run at one point only.
cases=("tt 27" "ss_cold -40")

# run both corners at once
for case in "${cases[@]}"; do
  set -- $case
  echo "mismatch: spur at $1, 200 MHz, $samples samples, seed $seed"
  signoff sim signoff/damsel.toml spur --corner "$1" --at fin=200e6 --at "temp=$2" \
    --samples "$samples" --seed "$seed" --schematic -j "$jobs" --out "build/mismatch/$1" > "build/mismatch/$1.log" 2>&1 &
done
wait

# write every figure, failures too
status=0
{
  echo "DAMSEL f_in spur over mismatch, schematic, spur bench at 200 MHz from signoff sim"
  echo "commit $commit, $samples samples, --seed $seed"
  for case in "${cases[@]}"; do
    set -- $case
    echo
    echo "== $1: signoff sim printed"
    grep -vE "^Not a sign-off" "build/mismatch/$1.log"
  done
  echo
  echo "== 3 sigma from the samples"
  values=()
  for case in "${cases[@]}"; do
    set -- $case
    values+=("build/mismatch/$1/spec/values.csv")
  done
  python3 -m measure.mismatch fin_spur "$samples" "${values[@]}" || status=1
} > "$record" 2>&1

# summarise
echo "mismatch: record in $record"
grep -E "^(tt|ss_cold)|3 sigma f_in spur|worst sample|mismatch error" "$record"
exit $status
