# Lock detector: vlnggen names the library ".so"

The first `ngspice vlnggen` run on `tb/cosim/lock_detect_cosim.sv` and `rtl/lock_detect.sv` (scratch folder, before `tb/build_cosim.sh` existed) completed with exit code 0 but wrote a hidden library named `.so` and an object folder named `_obj_dir`. vlnggen takes the library name from the first argument ending in `.v` and ignores `.sv`. When no argument matches, the name is empty instead of its intended default `verilated`.

The build script now links the wrapper as `build/cosim/lock_detect_cosim.v` and passes that name first, so the library is `build/cosim/lock_detect_cosim.so`. Verilator parses the `.v` file as SystemVerilog by default. Because ngspice returns 0 even when vlnggen quits on an error, the script checks that the library exists after the build.
