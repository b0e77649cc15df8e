#!/usr/bin/env bash
# DAMSEL delay loop start-up from both ends of ctl2
set -u
cd "$(dirname "$0")/.."
status=0

# slowest cells: ss, 100 C, 200 MHz; fastest: ff, -40 C, 125 MHz
for case in "ss_cold 100 200e6" "ff_hot -40 125e6"; do
  set -- $case
  for start in 0.36 0.66; do
    echo "startup: corner $1 at $2 C, fin $3, ctl2 from $start vdd"
    out="build/startup/$1_$2_$start"
    if ! signoff sim signoff/damsel.toml startup --corner "$1" --at "temp=$2" --at "fin=$3" \
        --at "start=$start" --out "$out" 2>&1 | grep -E "duty|error|fail|Error"; then
      echo "startup: no figure from $out"
      status=1
    fi
  done
done
exit $status
