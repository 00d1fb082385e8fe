#!/usr/bin/env bash
# plumram_bist through OpenROAD-flow-scripts: timing at the slow and fast corners, router violations
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
orfs=$work/orfs
: "${FLOW_HOME:?FLOW_HOME is not set: the flow folder of OpenROAD-flow-scripts}"
[ -f "$root/rtl/plumram_bist.sv" ] || { echo "flow: rtl/plumram_bist.sv is missing" >&2; exit 1; }
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# The flow, from a clean work folder, on two cores
rm -rf "$orfs" "$work"/plumram_bist_*.v "$work"/sta_*
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: ORFS failed ($work/flow.log)" >&2; exit 1; }
res=$orfs/results/ihp-sg13g2/plumram_bist/base
logs=$orfs/logs/ihp-sg13g2/plumram_bist/base
for f in 6_final.odb 6_final.spef 6_final.v 1_2_yosys.v; do
  [ -s "$res/$f" ] || { echo "flow: $res/$f is missing" >&2; exit 1; }
done
cp "$res/1_2_yosys.v" "$work/plumram_bist_yosys.v"
cp "$res/6_final.v" "$work/plumram_bist_final.v"

# OpenSTA on the routed design and its SPEF, one corner loaded at a time, the committed SDC
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  cat > "$work/sta_$corner.tcl" <<EOF
read_db $res/6_final.odb
read_liberty $liberty
read_sdc $root/flow/constraint.sdc
set_propagated_clock [get_clocks GCLK]
read_spef $res/6_final.spef
check_setup -verbose
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
# the test mux's pass-through (functional pins to the core's pins), less the pins' input delay:
# it adds to the core's setup and comes off its hold at the macro's pins (doc/datasheet.md)
set pmax 0.0; set pmin 1e9
foreach e [find_timing_paths -from [get_ports {CEN WEN A[*] D[*]}] -to [get_ports {CEN_C WEN_C A_C[*] D_C[*]}] -path_delay max -group_path_count 100 -endpoint_path_count 1] {
  set a [expr {[sta::time_sta_ui [\$e data_arrival_time]] - 2.0}]; if {\$a > \$pmax} { set pmax \$a }
}
foreach e [find_timing_paths -from [get_ports {CEN WEN A[*] D[*]}] -to [get_ports {CEN_C WEN_C A_C[*] D_C[*]}] -path_delay min -group_path_count 100 -endpoint_path_count 1] {
  set a [expr {[sta::time_sta_ui [\$e data_arrival_time]] - 0.1}]; if {\$a < \$pmin} { set pmin \$a }
}
puts "passmax [format %.4f \$pmax]"
puts "passmin [format %.4f \$pmin]"
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
set n 0; set a 0.0
foreach i [[ord::get_db_block] getInsts] {
  set m [\$i getMaster]
  if {[\$m getType] eq "CORE_SPACER"} { continue }
  incr n; set a [expr {\$a + [\$m getWidth] * [\$m getHeight]}]
}
set die [[ord::get_db_block] getDieArea]
set u [[ord::get_db_block] getDbUnitsPerMicron]
puts "cells \$n"
puts "area [format %.1f [expr {\$a / double(\$u * \$u)}]]"
puts "die [format %.1f [expr {[\$die dx] * [\$die dy] / double(\$u * \$u)}]]"
EOF
  openroad -exit -no_init -threads 1 "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; echo "flow: OpenSTA failed at $corner" >&2; exit 1; }
  # check_setup: every port delayed, every register clocked, every endpoint constrained, no loop
  if grep -qE '^(Error|\[ERROR)|^Warning: There (is|are) ' "$work/sta_$corner.log"; then
    grep -E '^(Error|\[ERROR)|^Warning: There (is|are) ' "$work/sta_$corner.log" >&2
    echo "flow: the constraints leave paths untimed at $corner ($work/sta_$corner.log)" >&2; exit 1
  fi
done

# Figures: worst over both corners; each must have been read
num='^-?[0-9]+(\.[0-9]+)?$'
pick() { awk -v k="$1" '$1 == k { print $2 }' "$2" | tail -1; }
setup=; hold=
for corner in slow fast; do
  s=$(pick setup "$work/sta_$corner.log"); h=$(pick hold "$work/sta_$corner.log")
  # a number, and a path's: OpenSTA gives 1e30 where nothing is timed
  [[ $s =~ $num && $h =~ $num ]] && awk -v a="$s" -v b="$h" 'BEGIN { exit !(a < 1000 && b < 1000) }' \
    || { echo "flow: no slack read at $corner (setup '$s', hold '$h')" >&2; exit 1; }
  pm=$(pick passmax "$work/sta_$corner.log"); pn=$(pick passmin "$work/sta_$corner.log")
  [[ $pm =~ $num && $pn =~ $num ]] || { echo "flow: no pass-through delay read at $corner" >&2; exit 1; }
  echo "pass_max_${corner}_ns = $pm"
  echo "pass_min_${corner}_ns = $pn"
  echo "setup_slack_${corner}_ns = $s"
  echo "hold_slack_${corner}_ns = $h"
  setup=$(awk -v a="$s" -v b="${setup:-$s}" 'BEGIN { print (a < b ? a : b) }')
  hold=$(awk -v a="$h" -v b="${hold:-$h}" 'BEGIN { print (a < b ? a : b) }')
done
drc=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.?$/\1/p' "$logs/5_2_route.log" | tail -1)
ant=$(sed -nE 's/^\[INFO ANT-0002\] Found ([0-9]+) net violations\.?$/\1/p' "$logs/5_2_route.log" | tail -1)
[[ $drc =~ ^[0-9]+$ ]] || { echo "flow: no violation count in $logs/5_2_route.log" >&2; exit 1; }
[[ $ant =~ ^[0-9]+$ ]] || { echo "flow: no antenna count in $logs/5_2_route.log" >&2; exit 1; }
echo "route_drc = $drc"
echo "route_antenna_nets = $ant"
for k in cells area die; do
  v=$(pick $k "$work/sta_slow.log"); [[ $v =~ $num ]] || { echo "flow: no $k read" >&2; exit 1; }
  eval "$k=$v"
done
echo "cell_count = $cells"
echo "area_um2 = $area"
echo "die_area_um2 = $die"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + ant))"
