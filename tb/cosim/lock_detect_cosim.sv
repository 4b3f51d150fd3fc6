// lock detector co-simulation wrapper

`timescale 1ns / 1ps

// The d_cosim shim maps port index 0 to the most significant bit, so the
// instance lists its nodes as {high, low, phase_err, rst_n, clk} and {loss, lock}.
module lock_detect_cosim (
  input  logic [4:0] din,
  output logic [1:0] dout
);

  lock_detect detector (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .phase_err (din[2]),
    .low       (din[3]),
    .high      (din[4]),
    .lock      (dout[0]),
    .loss      (dout[1])
  );

endmodule
