#!/usr/bin/env bash
# OpenROAD-flow-scripts on kasor_search, from the RTL to the final routed design
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}

# Tools and kit
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[[ -f $FLOW_HOME/Makefile ]] || { echo "flow/run.sh: no OpenROAD-flow-scripts in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad klayout make; do
    command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not on PATH" >&2; exit 1; }
done

# A fresh run every time
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.{log,times}

# Yosys's abc can hang under a long TMPDIR when TERM is unset, as in CI, so keep it short.
export TMPDIR=/tmp

start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# In a command substitution, times would see no children
times >"$work/flow.times"
echo "flow: $(( $(date +%s) - start )) s on one thread; CPU time, user and system: $(tail -n 1 "$work/flow.times")"
