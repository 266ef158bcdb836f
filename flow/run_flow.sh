#!/bin/sh
# ----------------------------------------------------------------------------
# run_flow.sh  stock OpenROAD flow on the SAR trim search, into a work folder
# ----------------------------------------------------------------------------
# Usage: flow/run_flow.sh WORK   (results, logs, reports and objects under WORK)
# Environment: FLOW_HOME, PDK_ROOT; FLOW_CORES (2), FLOW_MINUTES (15, at least 1).
set -eu
work=${1:?usage: run_flow.sh WORK}
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
minutes=${FLOW_MINUTES:-15}
[ "$minutes" -ge 1 ] || { echo "run_flow.sh: FLOW_MINUTES must be 1 or more" >&2; exit 2; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow's make splits its paths at spaces: a project or work folder whose
# path has one is reached through links from a temporary folder
case "$here$work" in
*[[:space:]]*)
    links=$(mktemp -d)
    case "$links" in *[[:space:]]*) echo "run_flow.sh: the temporary folder $links has a space" >&2; exit 2 ;; esac
    trap 'rm -rf "$links"' EXIT
    ln -s "$here/.." "$links/root"
    ln -s "$work" "$links/work"
    here=$links/root/flow
    work=$links/work
    ;;
esac

cd "$FLOW_HOME"
status=0
timeout --kill-after=30 "$((minutes * 60))" \
    make DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" finish \
    >"$work/flow.log" 2>&1 || status=$?
exit "$status"
