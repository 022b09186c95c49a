#!/usr/bin/env bash
# asar8 control logic flow
set -euo pipefail

work=${1:?usage: flow/run.sh WORK_HOME [CONFIG]}
root=$(cd "$(dirname "$0")/.." && pwd)
config=$(realpath "${2:-$root/flow/config.mk}")
design=$(sed -n 's/^export DESIGN_NICKNAME = *//p' "$config" | tail -n 1)
[ -n "$design" ] || { echo "flow: $config sets no DESIGN_NICKNAME" >&2; exit 1; }

# Check the tools and the kit
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in yosys openroad sta; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on the path" >&2; exit 1; }
done

# Run the stock flow into the work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work" in
  /opt/*) echo "flow: refusing to write under /opt ($work)" >&2; exit 1 ;;
esac
echo "flow: $design on sky130hd into $work, from $config"

# Start from synthesis, because the stock flow's own dependencies miss a changed SDC or setting
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/sky130hd/$design"
done
# The stock flow's own targets race under a parallel make, so the job server of a parent make is not passed on
start=$(date +%s)
TMPDIR=/tmp env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 finish
echo "flow: done in $(( $(date +%s) - start )) s"
