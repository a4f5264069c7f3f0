#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 BUILD_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

if [ ! -f "$flow_home/Makefile" ]; then
  echo "$0: no OpenROAD flow under $flow_home (set FLOW_HOME)" >&2
  exit 1
fi
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "$0: $tool is not installed" >&2; exit 1; }
done

rm -rf "$1"
mkdir -p "$1"
work=$(cd "$1" && pwd)
results=$work/results/ihp-sg13g2/gosmix_seq/base

# stock flow, through routing, fill and extraction
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "$0: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing, one corner a session
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/sta_${corner%%_*}.log
  if ! SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef SEQ_SDC=$root/flow/gosmix_seq.sdc \
      SEQ_LIBERTY=$liberty/sg13g2_stdcell_$corner.lib \
      openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "$0: timing at $corner failed, see $log" >&2
    exit 1
  fi
done
