#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/flow"
run() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/build/flow" NUM_CORES=2 "$@"
}
run clean_all
run
