#!/usr/bin/env bash
# plumram self-test bench: builds and runs tb/bist_bench.sv in Icarus; prints failures = N
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/bist}"
mkdir -p "$out"
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
for f in tb/bist_bench.sv rtl/plumram_bist.sv rtl/plumram_bist_ctrl.sv rtl/plumram_testmux.sv tb/vddt_switch_model.sv model/plumram_model.sv "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$f" ] || { echo "run_bist: missing $f" >&2; exit 1; }
done
# the test mux's kit cells, their models taken from the kit's verilog view at run time
kit="$out/kit_cells.v"
bash tb/kit_cells.sh "$kit"
iverilog -g2012 -o "$out/bist.vvp" -s bist_bench tb/bist_bench.sv rtl/plumram_bist.sv \
  rtl/plumram_bist_ctrl.sv rtl/plumram_testmux.sv tb/vddt_switch_model.sv \
  tb/model_faults.sv model/plumram_model.sv "$kit" "$cells/sg13g2_udp.v"
if ! timeout 600 vvp -n "$out/bist.vvp" | tee "$out/bist.log"; then
  echo "run_bist: the simulation failed or timed out" >&2; exit 1
fi
[ "$(grep -c '^failures = [0-9]*$' "$out/bist.log")" -eq 1 ] || { echo "run_bist: no failures figure" >&2; exit 1; }
