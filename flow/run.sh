#!/usr/bin/env bash
# OpenROAD flow of clkgen

set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/config.mk
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")

# check the tools
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# read a variable of the configuration
config_var() {
  make -s --no-print-directory -f "$config" DESIGN_CONFIG="$config" \
    --eval "show: ; @echo \$($1)" show
}

# start afresh
# The flow runs from the work folder, because its tools leave scratch files in the current one.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# keep a calling make's flags, such as its job count, out of the flow
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$(date +%s)

# run-time copy of the DRC deck
# The kit's deck asks KLayout for four threads, so the copy asks for one.
drc_deck=$work/sky130hd_one_thread.lydrc
sed 's/^threads([0-9]*)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
[ "$(grep -c '^threads(1)$' "$drc_deck")" = 1 ] || fail "the DRC deck's thread count was not found"

# run the stock flow, a step at a time
orfs=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$config"
      WORK_HOME="$work" KLAYOUT_DRC_FILE="$drc_deck")
for step in synth floorplan place cts route finish drc; do
  step_start=$(date +%s)
  echo "flow: $step"
  if ! "${orfs[@]}" "$step" > "$work/$step.log" 2>&1; then
    tail -n 20 "$work/$step.log" >&2
    fail "$step failed, see $work/$step.log"
  fi
  echo "flow: $step done in $(( $(date +%s) - step_start )) s"
done

results=$work/results/sky130hd/clkgen/base
reports=$work/reports/sky130hd/clkgen/base
logs=$work/logs/sky130hd/clkgen/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/6_drc.lyrdb" \
            "$reports/6_drc_count.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "$file is missing"
done

# violations
declare -A figures
figures[drc_violations]=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
figures[antenna_violations]=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\./\1/p' "$logs/5_2_route.log" | tail -n 1)

# timing at each corner alone
for corner in slow fast; do
  echo "flow: timing at $corner"
  library=$(config_var "${corner^^}_LIB_FILES")
  [ -f "$library" ] || fail "no Liberty file for $corner: '$library'"
  if ! STA_LIB=$library STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
       STA_SDC=$root/flow/clkgen.sdc \
       openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    fail "timing at $corner failed, see $work/sta_$corner.log"
  fi
  for kind in setup hold; do
    figures[${kind}_slack_${corner}_ns]=$(sed -n "s/^${kind}_slack_ns = //p" "$work/sta_$corner.log")
  done
  if [ "$corner" = slow ]; then
    figures[area_um2]=$(sed -n 's/^area_um2 = //p' "$work/sta_$corner.log")
    figures[cell_count]=$(sed -n 's/^cell_count = //p' "$work/sta_$corner.log")
  fi
done
echo "flow: finished in $(( $(date +%s) - start )) s, work in $work"

# figures
names=(drc_violations antenna_violations setup_slack_slow_ns hold_slack_slow_ns
       setup_slack_fast_ns hold_slack_fast_ns area_um2 cell_count)
for name in "${names[@]}"; do
  pattern='^-?[0-9]+(\.[0-9]+)?$'
  [[ $name = *_violations || $name = cell_count ]] && pattern='^[0-9]+$'
  [[ ${figures[$name]:-} =~ $pattern ]] || fail "$name unreadable: '${figures[$name]:-}'"
done
for name in "${names[@]}"; do
  echo "$name = ${figures[$name]}"
done
