#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: tb/run.sh [--gates] [--figure] march|reset|timing [+plusarg ...]"

# OPTIONS
# --gates runs the controller as the flow's Yosys synthesis builds it, with the kit's cell models.
# --figure exits 0 once the simulation has run to its end and printed its figure, whatever the
# figure is, so that signoff judges the figure in its row and reads a crash only as a crash.
# Without it the script exits 1 when the figure is not 0.
gates=
figure_only=
while [ $# -gt 0 ]; do
  case $1 in
    --gates)  gates=1 ;;
    --figure) figure_only=1 ;;
    -*)       echo "$usage" >&2; exit 2 ;;
    *)        break ;;
  esac
  shift
done
bench=${1:-}
[ $# -gt 0 ] && shift

case $bench in
  march)  figure=failures ;;
  reset)  figure=unknown_outputs ;;
  timing) figure=failures ;;
  *)
    echo "$usage" >&2
    exit 2
    ;;
esac
if [ -n "$gates" ] && [ "$bench" = timing ]; then
  echo "run.sh: the timing bench has no controller to synthesise" >&2
  exit 2
fi

# MODEL FIGURES AT TT
# Split, latch split and access are the read-access model's at tt, 1.8 V, 27 C, as make shmoo
# wrote them, found by column name. The offset is six times the sense bench's sigma of 11.0 mV
# (ss, 105 C).
figures=$root/tb/model_figures.csv
if [ ! -r "$figures" ]; then
  echo "run.sh: $figures not found" >&2
  exit 1
fi
if ! values=$(awk -F, '
  BEGIN { count = split("process vdd temp split_mv latch_mv access_ns", names, " ") }

  /^#/ { next }

  !header {
    for (i = 1; i <= NF; i++) column[$i] = i
    for (i = 1; i <= count; i++)
      if (!(names[i] in column)) { print "no column " names[i] > "/dev/stderr"; broken = 1; exit 1 }
    header = 1
    next
  }

  $column["process"] == "tt" && $column["vdd"] + 0 == 1.8 && $column["temp"] + 0 == 27 {
    rows++
    line = ""
    for (i = 4; i <= count; i++) {
      value = $column[names[i]]
      if (value !~ /^[0-9]+(\.[0-9]*)?$/) { print "no " names[i] " at tt" > "/dev/stderr"; broken = 1; exit 1 }
      line = line " " value
    }
  }

  END {
    if (broken) exit 1
    if (!header) { print "no header line" > "/dev/stderr"; exit 1 }
    if (rows != 1) { print rows + 0 " rows at tt, 1.8 V, 27 C" > "/dev/stderr"; exit 1 }
    print line
  }' "$figures"); then
  echo "run.sh: no usable tt, 1.8 V, 27 C figures in $figures" >&2
  exit 1
fi
read -r split_mv latch_mv access_ns <<EOF
$values
EOF
offset_mv=66.0

# FIGURES TAKEN BY THE BENCH
# $value$plusargs takes the first match, so a plusarg on the command line wins over the table.
split_used=$split_mv
latch_used=$latch_mv
access_used=$access_ns
split_seen=
latch_seen=
access_seen=
for argument in "$@"; do
  case $argument in
    +split_mv=*)  [ -z "$split_seen" ]  && split_used=${argument#+split_mv=}   && split_seen=1 ;;
    +latch_mv=*)  [ -z "$latch_seen" ]  && latch_used=${argument#+latch_mv=}   && latch_seen=1 ;;
    +access_ns=*) [ -z "$access_seen" ] && access_used=${argument#+access_ns=} && access_seen=1 ;;
  esac
done

# FIGURE LIMITS
# A zero split would divide by zero in the sense step, and an access above the 4 ns read access
# limit is not a macro that the controller may run against.
if ! awk -v split_mv="$split_used" -v latch_mv="$latch_used" -v access_ns="$access_used" 'BEGIN {
  number = "^[0-9]+(\\.[0-9]*)?$"
  if (split_mv !~ number || split_mv + 0 <= 0) { print "split_mv " split_mv " is not above 0 mV" > "/dev/stderr"; exit 1 }
  if (latch_mv !~ number || latch_mv + 0 <= 0) { print "latch_mv " latch_mv " is not above 0 mV" > "/dev/stderr"; exit 1 }
  if (access_ns !~ number || access_ns + 0 <= 0 || access_ns + 0 > 4.0) {
    print "access_ns " access_ns " is not above 0 ns and within the 4 ns read access limit" > "/dev/stderr"
    exit 1
  }
}'; then
  echo "run.sh: model figures refused" >&2
  exit 1
fi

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

# SYNTHESIS
# The flow's own synthesis step, in this run's folder, because benches share no results.
controller="$root/rtl/march_c.sv"
defines=
if [ -n "$gates" ]; then
  cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "${FLOW_HOME:-}/Makefile"; do
    if [ ! -r "$file" ]; then
      echo "run.sh: $file not found" >&2
      exit 1
    fi
  done
  rm -rf "$folder/orfs"
  if ! OMP_NUM_THREADS=1 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$folder/orfs" NUM_CORES=2 synth >"$folder/synth.log" 2>&1; then
    tail -20 "$folder/synth.log" >&2
    echo "run.sh: synthesis of the controller failed" >&2
    exit 1
  fi
  netlist=$folder/orfs/results/sky130hd/march_c/base/1_2_yosys.v
  instances=$(grep -c '^ *sky130_fd_sc_hd__[a-z0-9_]* ' "$netlist" 2>/dev/null)
  if [ -z "$instances" ] || [ "$instances" -eq 0 ]; then
    echo "run.sh: no cells in $netlist" >&2
    exit 1
  fi
  echo "netlist: $netlist, $instances cells"
  controller="$cells/primitives.v $cells/sky130_fd_sc_hd.v $netlist"
  defines="-DGATE_NETLIST -DFUNCTIONAL -DUNIT_DELAY=#1"
fi

# COMPILE
# The model comes first, so that march_c, which has no timescale of its own, takes its 1 ns.
# The cell models give each flip-flop 1 ns from clock to Q and no delay elsewhere.
if ! iverilog -g2012 -Wall -Wno-timescale $defines -I "$root/tb" -s "${bench}_tb" -o "$folder/$bench.vvp" \
    "$root/rtl/zamline_model.sv" $controller "$root/tb/${bench}_tb.sv" \
    >"$folder/$bench.compile.log" 2>&1; then
  cat "$folder/$bench.compile.log" >&2
  echo "run.sh: compilation of $bench failed" >&2
  exit 1
fi

# SIMULATE
vvp -n "$folder/$bench.vvp" "$@" +split_mv=$split_mv +latch_mv=$latch_mv +offset_mv=$offset_mv \
  +access_ns=$access_ns >"$log" 2>&1
status=$?
cat "$log"
if [ $status -ne 0 ]; then
  echo "run.sh: simulation of $bench exited with $status" >&2
  exit 1
fi
if grep -q 'VVP ERROR' "$log"; then
  echo "run.sh: simulation of $bench reported an error" >&2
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

# VERDICT
count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
if [ -z "$figure_only" ] && [ "$count" -ne 0 ]; then
  echo "run.sh: $bench reports $figure = $count" >&2
  exit 1
fi
