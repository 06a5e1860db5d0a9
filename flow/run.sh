#!/usr/bin/env bash
# Controller through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
shift $(( $# > 0 ? 1 : 0 ))
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Check the tools and the kit
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
env time true 2>/dev/null || { echo "flow: GNU time is not installed" >&2; exit 1; }
python3 -c 'import yaml' 2>/dev/null || { echo "flow: python3 has no yaml module, which the flow scripts need" >&2; exit 1; }
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow scripts in $FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: no sky130_fd_sc_hd Liberty under $PDK_ROOT" >&2; exit 1; }

# Start from an empty work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}

# Run every stage into the work folder
echo "flow: wiska_controller into $work" >&2
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="${NUM_CORES:-2}" "${@:-finish}"
