#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER [ORFS targets]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
shift
: "${FLOW_HOME:=/opt/orfs/flow}"

# HOME only holds the tools' caches here; CI runs with an empty one.
export HOME=${HOME:-$work}
exec make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
    "${@:-finish}"
