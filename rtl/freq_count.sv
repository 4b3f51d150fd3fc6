// Tap frequency counter

module freq_count #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             tap,
  input  logic             run,
  input  logic [8:0]       window,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  logic [1:0]       tap_reset_sync;
  logic             tap_reset_n;
  logic [WIDTH-1:0] tap_binary;
  logic [WIDTH-1:0] tap_gray;
  logic [WIDTH-1:0] tap_next;

  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] edges;
  logic [WIDTH-1:0] base;
  logic [8:0]       remaining;
  logic             running;

  // release the tap domain on a tap edge
  always_ff @(posedge tap or negedge rst_n)
    if (!rst_n) tap_reset_sync <= '0;
    else        tap_reset_sync <= {tap_reset_sync[0], 1'b1};

  assign tap_reset_n = tap_reset_sync[1];

  // count tap edges, Gray copy from a flop
  assign tap_next = tap_binary + 1'b1;

  always_ff @(posedge tap or negedge tap_reset_n)
    if (!tap_reset_n) begin
      tap_binary <= '0;
      tap_gray   <= '0;
    end else begin
      tap_binary <= tap_next;
      tap_gray   <= tap_next ^ (tap_next >> 1);
    end

  // bring the Gray count to the reference
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= tap_gray;
      gray_sync <= gray_meta;
    end

  // convert back to binary
  always_comb begin
    edges[WIDTH-1] = gray_sync[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      edges[i] = edges[i+1] ^ gray_sync[i];
  end

  // count over the window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      base      <= '0;
      remaining <= '0;
      running   <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;

      if (!run) begin
        running <= 1'b0;
      end else if (!running) begin
        base      <= edges;
        remaining <= window;
        running   <= 1'b1;
      end else if (remaining != '0) begin
        remaining <= remaining - 1'b1;
        if (remaining == 9'd1) begin
          count <= edges - base;
          done  <= 1'b1;
        end
      end
    end

endmodule
