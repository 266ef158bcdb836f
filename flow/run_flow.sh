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

# The flow's make and scripts split their paths at spaces, and resolve links:
# a project or work folder whose path has one runs in a temporary folder,
# with copies of flow/ and rtl/, and the work is copied back at the end
run_here=$here
run_work=$work
case "$here$work" in
*[[:space:]]*)
    scratch=$(mktemp -d)
    case "$scratch" in *[[:space:]]*) echo "run_flow.sh: the temporary folder $scratch has a space" >&2; exit 2 ;; esac
    trap 'rm -rf "$scratch"' EXIT
    mkdir "$scratch/root" "$scratch/work"
    cp -R "$here" "$scratch/root/flow"
    cp -R "$here/../rtl" "$scratch/root/rtl"
    run_here=$scratch/root/flow
    run_work=$scratch/work
    ;;
esac

cd "$FLOW_HOME"
status=0
timeout --kill-after=30 "$((minutes * 60))" \
    make DESIGN_CONFIG="$run_here/config.mk" WORK_HOME="$run_work" NUM_CORES="${FLOW_CORES:-2}" finish \
    >"$work/flow.log" 2>&1 || status=$?
if [ "$run_work" != "$work" ]; then
    cp -R "$run_work/." "$work/"
fi
exit "$status"
