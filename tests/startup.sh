#!/usr/bin/env bash
# DAMSEL delay loop start-up from both ends of ctl2
set -u
cd "$(dirname "$0")/.."
mkdir -p build/startup

# slowest cells: ss, 100 C, 200 MHz; fastest: ff, -40 C, 125 MHz
cases=("ss_cold 100 200e6 0.36" "ss_cold 100 200e6 0.66" "ff_hot -40 125e6 0.36" "ff_hot -40 125e6 0.66")

# start all four runs
for case in "${cases[@]}"; do
  set -- $case
  name="$1_$2_$4"
  echo "startup: corner $1 at $2 C, fin $3, ctl2 from $4 vdd"
  signoff sim signoff/damsel.toml startup --corner "$1" --at "temp=$2" --at "fin=$3" \
    --at "start=$4" -j 1 --out "build/startup/$name" > "build/startup/$name.log" 2>&1 &
done
wait

# report each run, failures too
status=0
for case in "${cases[@]}"; do
  set -- $case
  name="$1_$2_$4"
  line=$(grep -E "^startup " "build/startup/$name.log")
  if [ -z "$line" ] || ! echo "$line" | grep -q "output_duty_error_pct="; then
    echo "startup: $name gave no figure; see build/startup/$name.log"
    status=1
    continue
  fi
  echo "$line"
  error=$(echo "$line" | sed -E 's/.*output_duty_error_pct=([-0-9.e]+).*/\1/')
  if python3 -c "import sys; sys.exit(0 if float('$error') <= 1.0 else 1)"; then
    echo "startup: $name settled within 1% of duty at 1 us"
  else
    echo "startup: $name missed: output duty error $error% at 1 us"
  fi
done
exit $status
