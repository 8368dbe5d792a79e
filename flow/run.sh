#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
run=${SIGNOFF_DIR:-/tmp/flow-run}
mkdir -p "$run"
run=$(cd "$run" && pwd)

export OMP_NUM_THREADS=1
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$run/orfs" NUM_CORES=2)
results=$run/orfs/results/sky130hd/march_c/base

# The stock DRC deck leaves out the front-end rules (npc.2 among them) and asks for four threads,
# so a run-time copy turns both back.
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed -e 's/^FEOL *= *false/FEOL = true/' -e 's/^threads(4)/threads(1)/' "$deck" > "$run/drc.lydrc"
grep -q '^FEOL = true' "$run/drc.lydrc"
grep -q '^threads(1)' "$run/drc.lydrc"

# FLOW
rm -rf "$run/orfs"
"${orfs[@]}" finish > "$run/flow.log" 2>&1 || { tail -20 "$run/flow.log" >&2; exit 1; }
"${orfs[@]}" KLAYOUT_DRC_FILE="$run/drc.lydrc" drc > "$run/drc.log" 2>&1 || { tail -20 "$run/drc.log" >&2; exit 1; }

# ONE CORNER AT A TIME
corners=$("${orfs[@]}" -s print-CORNERS | sed -n 's/^CORNERS: //p')
[ -n "$corners" ]
for corner in $corners; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")
  [ -f "$lib" ]
  MARCH_LIB=$lib MARCH_RESULTS=$results MARCH_SDC=$flow/march_c.sdc MARCH_REPORT=$run/timing_$corner.rpt \
    openroad -exit -no_init -threads 1 "$flow/slack.tcl" > "$run/slack_$corner.log" 2>&1 \
    || { tail -20 "$run/slack_$corner.log" >&2; exit 1; }
done

# LOW-VOLTAGE FLOOR
lib=$("${orfs[@]}" -s print-MARCH_LOW_VOLTAGE_LIB | sed -n 's/^MARCH_LOW_VOLTAGE_LIB: //p')
[ -f "$lib" ]
MARCH_LIB=$lib MARCH_RESULTS=$results MARCH_SDC=$flow/march_c.sdc MARCH_REPORT=$run/timing_low_voltage.rpt \
  openroad -exit -no_init -threads 1 "$flow/slack.tcl" > "$run/slack_low_voltage.log" 2>&1 \
  || { tail -20 "$run/slack_low_voltage.log" >&2; exit 1; }

# FIGURES
python3 "$flow/figures.py" "$run" $corners --floor low_voltage
