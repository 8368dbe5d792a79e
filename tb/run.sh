#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:-}
[ $# -gt 0 ] && shift

case $bench in
  march)  figure=failures ;;
  reset)  figure=unknown_outputs ;;
  timing) figure=failures ;;
  *)
    echo "usage: tb/run.sh march|reset|timing [+plusarg ...]" >&2
    exit 2
    ;;
esac

# MODEL FIGURES AT TT
# Split and access are the read-access model's at tt, 1.8 V, 27 C, as make shmoo wrote them. The
# offset is six times the sense bench's sigma of 11.0 mV (ss, 105 C).
figures=$root/tb/model_figures.csv
if ! line=$(grep '^tt,1.8,27,' "$figures"); then
  echo "run.sh: no tt row in $figures" >&2
  exit 1
fi
split_mv=$(echo "$line" | cut -d, -f4)
access_ns=$(echo "$line" | cut -d, -f5)
offset_mv=66.0

for tool in iverilog vvp; do
  if ! command -v $tool >/dev/null 2>&1; then
    echo "run.sh: $tool not found" >&2
    exit 1
  fi
done

# RUN FOLDER
folder=${SIGNOFF_DIR:-}
if [ -z "$folder" ]; then
  folder=$(mktemp -d /tmp/zamline_tb.XXXXXX) || exit 1
fi
mkdir -p "$folder" || exit 1
log=$folder/$bench.log

# COMPILE
# The model comes first, so that march_c, which has no timescale of its own, takes its 1 ns.
if ! iverilog -g2012 -Wall -Wno-timescale -s "${bench}_tb" -o "$folder/$bench.vvp" \
    "$root/rtl/zamline_model.sv" "$root/rtl/march_c.sv" "$root/tb/${bench}_tb.sv" \
    >"$folder/$bench.compile.log" 2>&1; then
  cat "$folder/$bench.compile.log" >&2
  echo "run.sh: compilation of $bench failed" >&2
  exit 1
fi

# SIMULATE
# $value$plusargs takes the first match, so plusargs given on the command line go first.
vvp -n "$folder/$bench.vvp" "$@" +split_mv=$split_mv +offset_mv=$offset_mv +access_ns=$access_ns \
  >"$log" 2>&1
status=$?
cat "$log"
if [ $status -ne 0 ]; then
  echo "run.sh: simulation of $bench exited with $status" >&2
  exit 1
fi
if ! grep -q '\$finish called' "$log"; then
  echo "run.sh: $bench did not reach \$finish" >&2
  exit 1
fi
if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
  echo "run.sh: $bench printed no single '$figure = N' line" >&2
  exit 1
fi
