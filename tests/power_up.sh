#!/usr/bin/env bash
# DAMSEL power-up: vdd ramped from 0 V in 20 ns with clk_in running, en held low for a time after it
#
# The runs give the least time en must stay low after the supply is up: at the stated hold every input
# holds the duty rows' limits 1 us after en rises at every corner, and, at typical with the supply
# row's 200 MHz sine, the supply current limit 1.5 us after it. Shorter holds run at the inputs where
# they miss. The target fails when a run gives no figure or a run at the stated hold misses.
set -u
cd "$(dirname "$0")/.."
JOBS=${JOBS:-8}
mkdir -p build/power_up build/records
record=build/records/power_up.txt

# Name the commit that the runs simulate, before anything can move it
commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
[ -z "$(git status --porcelain -- spice benches signoff 2>/dev/null)" ] || commit="$commit with uncommitted changes"

# the hold stated in the datasheet, in seconds
hold=1e-6

# input: name, wave (0 sine, 1 square), duty, frequency
inputs=(
  "sine_200 0 0.5 200e6"
  "sine_125 0 0.5 125e6"
  "square45_200 1 0.45 200e6"
  "square55_200 1 0.55 200e6"
  "square45_125 1 0.45 125e6"
  "square55_125 1 0.55 125e6"
)

# case: corner, input name, hold
cases=()
for corner in tt ss_cold ff_hot; do
  for input in "${inputs[@]}"; do
    set -- $input
    cases+=("$corner $1 $hold")
  done
  # shorter holds: the slowest loops at 0.5 us, and en raised 20 ns after the ramp
  cases+=("$corner square45_125 5e-7" "$corner sine_200 2e-8")
done

# run every case, JOBS at a time
running=0
for case in "${cases[@]}"; do
  set -- $case
  corner=$1; name=$2; thold=$3
  for input in "${inputs[@]}"; do
    set -- $input
    [ "$1" = "$name" ] && { wave=$2; duty=$3; fin=$4; }
  done
  run="${corner}_${name}_${thold}"
  echo "power-up: $name at $corner, en low for $thold s after the ramp"
  signoff sim signoff/damsel.toml power_up --corner "$corner" --at "wave=$wave" --at "duty=$duty" \
    --at "fin=$fin" --at "thold=$thold" -j 1 --out "build/power_up/$run" > "build/power_up/$run.log" 2>&1 &
  running=$((running + 1))
  if [ "$running" -ge "$JOBS" ]; then
    wait -n
    running=$((running - 1))
  fi
done
wait

# judge and write every run, failures too
printf '%s\n' "${cases[@]}" > build/power_up/cases.txt
python3 - "$hold" "$commit" build/power_up/cases.txt > "$record" <<'EOF'
import re
import sys

hold, commit, cases = float(sys.argv[1]), sys.argv[2], sys.argv[3]
limits = {"limiter_duty_error_pct": ("limiter", 0.5), "output_duty_error_pct": ("out_cmos", 1.0)}
print(f"power-up runs on commit {commit}, extracted core; vdd ramped in 20 ns, 400 mV input through 50 ohm")
print(f"{'corner':8} {'input':13} {'en low':>7} {'ctl1 V':>7} {'ctl2 V':>7} {'limiter':>8} "
      f"{'out_cmos':>9} {'CML':>7} {'supply':>9}  verdict")
status = 0
for line in open(cases).read().split("\n"):
    if not line.strip():
        continue
    corner, name, thold = line.split()
    run = f"{corner}_{name}_{thold}"
    path = f"build/power_up/{run}.log"
    try:
        text = open(path).read()
    except OSError:
        text = ""
    found = re.search(r"^power_up [^:]*: (.*)$", text, re.M)
    figures = {}
    if found:
        for item in found.group(1).split(","):
            key, _, value = item.strip().partition("=")
            try:
                figures[key] = float(value)
            except ValueError:
                pass
    wanted = ["ctl1_at_enable_v", "ctl2_at_enable_v", "limiter_duty_error_pct",
              "output_duty_error_pct", "cml_duty_error_pct", "idd_ma"]
    if not all(key in figures for key in wanted):
        print(f"{corner:8} {name:13} {float(thold) * 1e6:6.2f}u  no figure; see {path}")
        status = 1
        continue
    misses = [f"{label} duty error above {limit:g}%" for key, (label, limit) in limits.items()
              if figures[key] > limit]
    # the supply row: typical, 200 MHz sine
    judged_supply = corner == "tt" and name == "sine_200"
    if judged_supply and figures["idd_ma"] > 16:
        misses.append("supply above 16 mA")
    verdict = "holds" if not misses else "missed: " + ", ".join(misses)
    supply = f"{figures['idd_ma']:6.2f} mA" if judged_supply else "        -"
    print(f"{corner:8} {name:13} {float(thold) * 1e6:6.2f}u {figures['ctl1_at_enable_v']:7.3f} "
          f"{figures['ctl2_at_enable_v']:7.3f} {figures['limiter_duty_error_pct']:7.3f}% "
          f"{figures['output_duty_error_pct']:8.3f}% {figures['cml_duty_error_pct']:6.3f}% "
          f"{supply}  {verdict}")
    if misses and float(thold) >= hold:
        status = 1
print("limits: limiter duty error 0.5%, out_cmos duty error 1% (1 us after en rises); "
      "supply current 16 mA at tt with the 200 MHz sine (1.5 us after en rises)")
if status:
    print(f"power-up: a run gave no figure, or a run with en low for {hold * 1e6:g} us missed")
sys.exit(status)
EOF
status=$?
cat "$record"
exit $status
