#!/usr/bin/env bash
# Usage: flow/run.sh OUT_DIR
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: flow/run.sh OUT_DIR}

mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" NUM_CORES="${NUM_CORES:-2}"
