#!/usr/bin/env bash
# plumram self-test reset test: builds and runs tb/reset_test.sv in Icarus; prints unknown_outputs = N
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/reset_test}"
mkdir -p "$out"
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
for f in tb/reset_test.sv rtl/plumram_bist.sv rtl/plumram_bist_ctrl.sv rtl/plumram_testmux.sv tb/vddt_switch_model.sv "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$f" ] || { echo "run_reset: missing $f" >&2; exit 1; }
done
# the test mux's kit cells, their models taken from the kit's verilog view at run time
kit="$out/kit_cells.v"
bash tb/kit_cells.sh "$kit"
iverilog -g2012 -o "$out/reset_test.vvp" -s reset_test tb/reset_test.sv rtl/plumram_bist.sv \
  rtl/plumram_bist_ctrl.sv rtl/plumram_testmux.sv tb/vddt_switch_model.sv \
  "$kit" "$cells/sg13g2_udp.v"
if ! timeout 120 vvp -n "$out/reset_test.vvp" | tee "$out/reset_test.log"; then
  echo "run_reset: the simulation failed or timed out" >&2; exit 1
fi
[ "$(grep -c '^unknown_outputs = [0-9]*$' "$out/reset_test.log")" -eq 1 ] || { echo "run_reset: no unknown_outputs figure" >&2; exit 1; }
