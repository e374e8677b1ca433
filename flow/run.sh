#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work"

# CI may leave HOME empty, and the flow's tools may write under it
if [ -z "${HOME:-}" ] || [ ! -w "$HOME" ]; then
    export HOME=$work/home
    mkdir -p "$HOME"
fi

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in build/flow/flow.log" >&2
    exit 1
fi

python3 -m flow.report "$work"
