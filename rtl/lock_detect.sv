// PLL lock detector

module lock_detect #(
  parameter int LOCK_CYCLES   = 128,
  parameter int LOSS_CYCLES   = 4,
  parameter int WINDOW_CYCLES = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic phase_err,
  input  logic low,
  input  logic high,
  output logic lock,
  output logic loss
);

  localparam int LOCK_WIDTH   = $clog2(LOCK_CYCLES + 1);
  localparam int LOSS_WIDTH   = $clog2(LOSS_CYCLES + 1);
  localparam int WINDOW_WIDTH = $clog2(WINDOW_CYCLES + 1);
  localparam logic [LOCK_WIDTH-1:0]   LOCK_FULL   = LOCK_WIDTH'(LOCK_CYCLES);
  localparam logic [LOSS_WIDTH-1:0]   LOSS_LAST   = LOSS_WIDTH'(LOSS_CYCLES - 1);
  localparam logic [WINDOW_WIDTH-1:0] WINDOW_FULL = WINDOW_WIDTH'(WINDOW_CYCLES);

  logic [1:0]              reset_sync;
  logic                    reset_n;
  logic [1:0]              error_sync;
  logic [1:0]              low_sync;
  logic [1:0]              high_sync;
  logic                    error;
  logic                    in_window;
  logic [LOCK_WIDTH-1:0]   good_count;
  logic [LOSS_WIDTH-1:0]   bad_count;
  logic [WINDOW_WIDTH-1:0] window_count;
  logic [LOCK_WIDTH-1:0]   good_next;
  logic [WINDOW_WIDTH-1:0] window_next;

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // synchronise phase_err and the window
  // The synchronisers reset to the error and outside states, so lock cannot
  // be counted from flop values that were never sampled.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      error_sync <= '1;
      low_sync   <= '1;
      high_sync  <= '1;
    end else begin
      error_sync <= {error_sync[0], phase_err};
      low_sync   <= {low_sync[0], low};
      high_sync  <= {high_sync[0], high};
    end

  assign error  = error_sync[1];
  assign in_window = !low_sync[1] && !high_sync[1];

  // count clean and in-window runs, saturating
  always_comb begin
    good_next = good_count;
    if (error)                        good_next = '0;
    else if (good_count != LOCK_FULL) good_next = good_count + 1'b1;

    window_next = window_count;
    if (!in_window)                         window_next = '0;
    else if (window_count != WINDOW_FULL)   window_next = window_count + 1'b1;
  end

  // assert lock, flag a loss
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      good_count   <= '0;
      window_count <= '0;
      bad_count    <= '0;
      lock         <= 1'b0;
      loss         <= 1'b0;
    end else begin
      good_count   <= good_next;
      window_count <= window_next;
      loss         <= 1'b0;

      if (lock) begin
        if (!error) begin
          bad_count <= '0;
        end else if (bad_count == LOSS_LAST) begin
          bad_count <= '0;
          lock      <= 1'b0;
          loss      <= 1'b1;
        end else begin
          bad_count <= bad_count + 1'b1;
        end
      end else if (good_next == LOCK_FULL && window_next == WINDOW_FULL) begin
        lock <= 1'b1;
      end
    end

endmodule
