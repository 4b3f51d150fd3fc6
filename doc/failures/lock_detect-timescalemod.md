# Lock detector: TIMESCALEMOD on the wrapper

The first combined lint, `verilator --lint-only -Wall rtl/lock_detect.sv tb/cosim/lock_detect_cosim.sv`, stopped with `%Warning-TIMESCALEMOD` and exit code 1. The co-simulation wrapper carries a `timescale` and the synthesisable RTL does not, and Verilator refuses to mix modules with and without one.

The fix is to pass `--timescale 1ns/1ps` to Verilator, both in the combined lint and in the vlnggen build in `tb/build_cosim.sh`. It only sets the default for modules without a directive, so `rtl/lock_detect.sv` stays free of simulation directives and still lints clean on its own.
