// PLL lock detector

module lock_detect #(
  parameter int LOCK_CYCLES = 128,
  parameter int LOSS_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic phase_err,
  output logic lock,
  output logic loss
);

  localparam int LOCK_WIDTH = $clog2(LOCK_CYCLES + 1);
  localparam int LOSS_WIDTH = $clog2(LOSS_CYCLES + 1);
  localparam logic [LOCK_WIDTH-1:0] LOCK_LAST = LOCK_WIDTH'(LOCK_CYCLES - 1);
  localparam logic [LOSS_WIDTH-1:0] LOSS_LAST = LOSS_WIDTH'(LOSS_CYCLES - 1);

  logic [1:0]            reset_sync;
  logic                  reset_n;
  logic [1:0]            error_sync;
  logic                  error;
  logic [LOCK_WIDTH-1:0] good_count;
  logic [LOSS_WIDTH-1:0] bad_count;

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // synchronise phase_err
  // The synchroniser resets to the error state, so lock cannot be counted
  // from flop values that were never sampled.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) error_sync <= '1;
    else          error_sync <= {error_sync[0], phase_err};

  assign error = error_sync[1];

  // count clean and bad cycles
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      good_count <= '0;
      bad_count  <= '0;
      lock       <= 1'b0;
      loss       <= 1'b0;
    end else begin
      loss <= 1'b0;

      if (error) begin
        good_count <= '0;
        if (lock) begin
          if (bad_count == LOSS_LAST) begin
            bad_count <= '0;
            lock      <= 1'b0;
            loss      <= 1'b1;
          end else begin
            bad_count <= bad_count + 1'b1;
          end
        end
      end else begin
        bad_count <= '0;
        if (!lock) begin
          if (good_count == LOCK_LAST) begin
            good_count <= '0;
            lock       <= 1'b1;
          end else begin
            good_count <= good_count + 1'b1;
          end
        end
      end
    end

endmodule
