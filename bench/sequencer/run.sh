#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                     Sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
bench="$root/bench/sequencer"
rtl="$root/rtl/sequencer.sv"
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/sequencer_bench}")
mkdir -p "$work"
cd "$work"

fail() {
  echo "sequencer bench: $*" >&2
  exit 1
}

# compile and run one testbench, then print its figure
run() {
  local name=$1 figure=$2
  shift 2
  iverilog -g2012 -o "$name.vvp" "$@" > "$name.compile.log" 2>&1 \
    || { cat "$name.compile.log" >&2; fail "$name does not compile"; }
  vvp -n "$name.vvp" > "$name.log" 2>&1 \
    || { tail -n 20 "$name.log" >&2; fail "$name stopped"; }
  local line
  line=$(grep -E "^$figure = [0-9]+$" "$name.log" | tail -n 1) \
    || fail "$name printed no $figure"
  echo "$line"
}

run sequencer_tb failures "$bench/sequencer_tb.sv" "$bench/sequencer_model.sv" "$rtl"
run reset_tb unknown_outputs "$bench/reset_tb.sv" "$rtl"
