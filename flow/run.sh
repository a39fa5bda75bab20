#!/usr/bin/env bash
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: $0 WORK_DIR" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
project_dir=$(dirname "$flow_dir")
work=$(realpath -m "$1")
case "$work/" in
  "$(realpath "$FLOW_HOME")"/*) echo "work folder lies inside FLOW_HOME: $work" >&2; exit 2 ;;
  "$project_dir"/build/*) ;;
  "$project_dir"/*) echo "work folder lies in the project's tracked tree: $work" >&2; exit 2 ;;
esac
mkdir -p "$work"

# The stock make lvs is left out because it fails as installed.
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  synth floorplan place cts route finish drc
