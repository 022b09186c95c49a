#!/usr/bin/env bash
# asar8 and asar10 control logic gate-level run
set -euo pipefail

width=${1:-8}
out=${SIGNOFF_DIR:?gates: SIGNOFF_DIR must name the run folder}
cells=${PDK_ROOT:?gates: PDK_ROOT must name the kit}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
case "$width" in
  8) design=sar_logic; work=build/flow; sources=(rtl/sar_logic.sv) ;;
  10) design=sar_logic10; work=build/flow10; sources=(rtl/sar_logic.sv flow/sar_logic10.sv) ;;
  *) echo "gates: width $width is neither 8 nor 10" >&2; exit 1 ;;
esac
routed=$work/results/sky130hd/$design/base/6_final.v
echo "gates: $width-bit logic, $routed"

# Check the routed netlist and the cell models
for file in "$routed" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -s "$file" ] || { echo "gates: $file is missing or empty" >&2; exit 1; }
done
for source in "${sources[@]}"; do
  if [ "$source" -nt "$routed" ]; then
    echo "gates: $source is newer than $routed; run make flow" >&2
    exit 1
  fi
done

# Rename the routed module so that it sits beside the RTL
sed "s/^module $design\b/module sar_logic_gates/" "$routed" > "$out/sar_logic_gates.v"
grep -q '^module sar_logic_gates' "$out/sar_logic_gates.v" || { echo "gates: no module $design in $routed" >&2; exit 1; }

# Compile with the kit's functional models, a unit delay in each flip-flop
echo "gates: compiling $routed with the kit's cell models"
iverilog -g2012 -DGATES -DFUNCTIONAL '-DUNIT_DELAY=#1' -s logic_tb -P "logic_tb.WIDTH=$width" -o "$out/gates.vvp" \
  rtl/sar_logic.sv model/asar8_model.sv model/logic_tb.sv "$out/sar_logic_gates.v" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

# Run the logic bench's stimulus on both
echo "gates: running the logic bench's stimulus"
vvp -n "$out/gates.vvp" +parameters=model/ideal_parameters.txt +seed=1
