#!/usr/bin/env bash
# Writes the Verilog models of the kit cells that the self-test's test mux instances (lgcp_1,
# and2_1, or2_1, inv_1, mux2_1), taken from the kit's verilog view, into one file:
#   bash tb/kit_cells.sh OUT.v        (then compile OUT.v with the kit's sg13g2_udp.v)
set -euo pipefail
out=${1:?usage: tb/kit_cells.sh OUT.v}
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
[ -f "$cells" ] || { echo "kit_cells: missing $cells" >&2; exit 1; }
echo '`timescale 1ns/10ps' > "$out"
for c in sg13g2_lgcp_1 sg13g2_and2_1 sg13g2_or2_1 sg13g2_inv_1 sg13g2_mux2_1; do
  body=$(awk -v c="$c" '$1 == "module" && $2 == c { p = 1 } p { print } p && /^endmodule/ { p = 0 }' "$cells")
  grep -q '^endmodule' <<< "$body" || { echo "kit_cells: no $c in the kit" >&2; exit 1; }
  printf '%s\n' "$body" >> "$out"
done
