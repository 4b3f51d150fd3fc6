#!/usr/bin/env bash
# lock detector co-simulation build
#
# Run from the project root: bash tb/build_cosim.sh
# It needs verilator, g++ and ngspice 45 on PATH and writes
# build/cosim/lock_detect_cosim.so, which benches/lock_detect.sp loads
# through d_cosim.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/cosim
library=$out/lock_detect_cosim.so

# lint the RTL
echo "build_cosim: lint rtl/lock_detect.sv"
verilator --lint-only -Wall "$root/rtl/lock_detect.sv"
verilator --lint-only -Wall --timescale 1ns/1ps \
  "$root/tb/cosim/lock_detect_cosim.sv" "$root/rtl/lock_detect.sv"

# clear the previous build
echo "build_cosim: clean $out"
mkdir -p "$out"
rm -rf "$library" "$out/lock_detect_cosim_obj_dir" "$out/lock_detect_cosim.v"
rm -f "$out"/*.h

# link the wrapper under a .v name
# vlnggen names the library after the first argument ending in .v and
# otherwise writes a hidden ".so", so the wrapper is given that suffix here.
ln -s "$root/tb/cosim/lock_detect_cosim.sv" "$out/lock_detect_cosim.v"

# build with vlnggen
# RTL without a timescale gets 1ns/1ps, to avoid TIMESCALEMOD against the wrapper.
echo "build_cosim: ngspice vlnggen in $out"
cd "$out"
ngspice vlnggen -- --timescale 1ns/1ps lock_detect_cosim.v "$root/rtl/lock_detect.sv" \
  < /dev/null > vlnggen.log 2>&1 || true

# check the library
# ngspice exits with 0 even when vlnggen quits on an error, so the result is
# judged by the library it leaves.
if [[ ! -f $library ]]; then
  tail -n 40 vlnggen.log >&2
  echo "build_cosim: FAILED, no $library (see $out/vlnggen.log)" >&2
  exit 1
fi
echo "build_cosim: wrote $library"
