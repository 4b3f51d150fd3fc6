#!/bin/bash
# noatak_ctrl through the stock flow

set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# take the run folder and the make target, build/flow and finish unless given
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
target=${2:-finish}
shift $(( $# < 2 ? $# : 2 ))

# keep abc's temporary paths short
export TMPDIR=/tmp

# Under sign-off the flow shares the cores with ngspice runs, and an OpenMP thread that waits at a
# barrier for a thread held off its core spins by default: global placement took 758 s of CPU in
# CI at 6af72d9, and 60 s in a hand run on 2026-12-24 with waiting threads asleep. They sleep.
export OMP_WAIT_POLICY=PASSIVE

echo "flow: $target of noatak_ctrl in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NOATAK_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" "$target" "$@"
