#!/usr/bin/env bash
# plumram_bist_ctrl through OpenROAD-flow-scripts: timing at the slow and fast corners, router
# violations, the committed routed netlist against the flow's; the test mux's pass-through
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
orfs=$work/orfs
: "${FLOW_HOME:?FLOW_HOME is not set: the flow folder of OpenROAD-flow-scripts}"
for f in rtl/plumram_bist_ctrl.sv rtl/plumram_testmux.sv cells/plumram_bist_ctrl_routed.sp; do
  [ -f "$root/$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
done
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# The flow, from a clean work folder, on two cores
rm -rf "$orfs" "$work"/plumram_bist_ctrl_*.v "$work"/sta_* "$work"/testmux*
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: ORFS failed ($work/flow.log)" >&2; exit 1; }
res=$orfs/results/ihp-sg13g2/plumram_bist_ctrl/base
logs=$orfs/logs/ihp-sg13g2/plumram_bist_ctrl/base
for f in 6_final.odb 6_final.spef 6_final.v 1_2_yosys.v; do
  [ -s "$res/$f" ] || { echo "flow: $res/$f is missing" >&2; exit 1; }
done
cp "$res/1_2_yosys.v" "$work/plumram_bist_ctrl_yosys.v"
cp "$res/6_final.v" "$work/plumram_bist_ctrl_final.v"

# OpenSTA on the routed design and its SPEF, one corner loaded at a time, the committed SDC
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
liberty_of() {
  case $1 in
    slow) echo "$lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) echo "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
}
for corner in slow fast; do
  liberty=$(liberty_of $corner)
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

# The test mux's pass-through (functional pins to the core's pins): OpenSTA on its kit cells at
# each corner, each input from a kit buf_4, each output into a core pin and wire (15 fF); it adds
# to the core's setup and comes off its hold at the macro's pins (doc/datasheet.md)
yosys -q -p "read_liberty -lib $lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_verilog -sv $root/rtl/plumram_testmux.sv; \
  hierarchy -check -top plumram_testmux; flatten; opt_clean -purge; write_verilog -noattr $work/testmux.v" \
  > "$work/testmux_yosys.log" 2>&1 || { cat "$work/testmux_yosys.log" >&2; echo "flow: yosys failed on the test mux" >&2; exit 1; }
for corner in slow fast; do
  liberty=$(liberty_of $corner)
  cat > "$work/testmux_$corner.tcl" <<EOF
read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
read_liberty $liberty
read_verilog $work/testmux.v
link_design plumram_testmux
create_clock -name V -period 10
set ins [get_ports {CEN WEN A[*] D[*]}]
set outs [get_ports {CEN_C WEN_C A_C[*] D_C[*]}]
set_input_delay 0 -clock V \$ins
set_output_delay 0 -clock V \$outs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X \$ins
set_load 0.015 \$outs
set_case_analysis 0 [get_ports TM]
set pmax 0.0; set pmin 1e9; set n 0
foreach e [find_timing_paths -from \$ins -to \$outs -path_delay max -group_path_count 100 -endpoint_path_count 1] {
  set a [sta::time_sta_ui [\$e data_arrival_time]]; incr n; if {\$a > \$pmax} { set pmax \$a }
}
foreach e [find_timing_paths -from \$ins -to \$outs -path_delay min -group_path_count 100 -endpoint_path_count 1] {
  set a [sta::time_sta_ui [\$e data_arrival_time]]; if {\$a < \$pmin} { set pmin \$a }
}
puts "paths \$n"
puts "passmax [format %.4f \$pmax]"
puts "passmin [format %.4f \$pmin]"
EOF
  openroad -exit -no_init -threads 1 "$work/testmux_$corner.tcl" > "$work/testmux_$corner.log" 2>&1 \
    || { tail -20 "$work/testmux_$corner.log" >&2; echo "flow: OpenSTA failed on the test mux at $corner" >&2; exit 1; }
done

# The committed routed netlist, which the transistor decks simulate, against the one written from
# this run's 6_final.v
python3 "$root/scripts/bist_netlist.py" --top plumram_bist_ctrl --gates "$work/plumram_bist_ctrl_final.v" \
  --source "the flow's routed netlist (flow/run.sh, 6_final.v)" --out "$work/plumram_bist_ctrl_routed.sp" \
  > /dev/null || { echo "flow: no SPICE netlist written from the routed netlist" >&2; exit 1; }
if cmp -s "$work/plumram_bist_ctrl_routed.sp" "$root/cells/plumram_bist_ctrl_routed.sp"; then
  differs=0
else
  differs=1
  diff "$root/cells/plumram_bist_ctrl_routed.sp" "$work/plumram_bist_ctrl_routed.sp" | head -20 >&2
  echo "flow: cells/plumram_bist_ctrl_routed.sp differs from this run's; write it again from $work" >&2
fi

# Figures: worst over both corners; each must have been read
num='^-?[0-9]+(\.[0-9]+)?$'
pick() { awk -v k="$1" '$1 == k { print $2 }' "$2" | tail -1; }
setup=; hold=
for corner in slow fast; do
  s=$(pick setup "$work/sta_$corner.log"); h=$(pick hold "$work/sta_$corner.log")
  # a number, and a path's: OpenSTA gives 1e30 where nothing is timed
  [[ $s =~ $num && $h =~ $num ]] && awk -v a="$s" -v b="$h" 'BEGIN { exit !(a < 1000 && b < 1000) }' \
    || { echo "flow: no slack read at $corner (setup '$s', hold '$h')" >&2; exit 1; }
  echo "setup_slack_${corner}_ns = $s"
  echo "hold_slack_${corner}_ns = $h"
  setup=$(awk -v a="$s" -v b="${setup:-$s}" 'BEGIN { print (a < b ? a : b) }')
  hold=$(awk -v a="$h" -v b="${hold:-$h}" 'BEGIN { print (a < b ? a : b) }')
done
for corner in slow fast; do
  n=$(pick paths "$work/testmux_$corner.log")
  pm=$(pick passmax "$work/testmux_$corner.log"); pn=$(pick passmin "$work/testmux_$corner.log")
  [[ $n == 22 && $pm =~ $num && $pn =~ $num ]] \
    || { echo "flow: the test mux's 22 pass-through paths not read at $corner (paths '$n')" >&2; exit 1; }
  echo "pass_max_${corner}_ns = $pm"
  echo "pass_min_${corner}_ns = $pn"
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
echo "routed_netlist_differs = $differs"
