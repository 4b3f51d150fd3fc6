// Monitor sample counters

module bist_count #(
  parameter int LOG_SHORT = 18,
  parameter int LOG_LONG  = 22
) (
  input  logic         ring_clk,
  input  logic         ring_rst_n,
  input  logic [7:0]   s,
  input  logic         dither_en,
  output logic [1:0]   dither,

  input  logic         clk,
  input  logic         rst_n,
  input  logic         window_req,
  input  logic         window_long,
  output logic         window_ready,
  output logic         busy,
  output logic [183:0] high_counts,
  output logic [183:0] diff_counts
);

  localparam int WIDTH = 23;
  localparam logic [WIDTH-1:0] SHORT_LAST = WIDTH'((64'd1 << LOG_SHORT) - 1);
  localparam logic [WIDTH-1:0] LONG_LAST  = WIDTH'((64'd1 << LOG_LONG) - 1);

  typedef enum logic [1:0] {
    RING_IDLE,
    RING_COUNT,
    RING_READY,
    RING_RELEASE
  } ring_state_t;

  typedef enum logic [1:0] {
    REF_IDLE,
    REF_WAIT,
    REF_ACK
  } ref_state_t;

  // ring clock domain
  ring_state_t            ring_state;
  logic [7:0]             sample;
  logic [WIDTH-1:0]       remaining;
  logic [7:0][WIDTH-1:0]  high_count;
  logic [7:0][WIDTH-1:0]  diff_count;
  logic [7:0][WIDTH-1:0]  high_next;
  logic [7:0][WIDTH-1:0]  diff_next;
  logic [7:0][WIDTH-1:0]  high_snapshot;
  logic [7:0][WIDTH-1:0]  diff_snapshot;
  logic [1:0]             run_sync;
  logic [1:0]             ack_sync;
  logic [1:0]             dither_sync;
  logic                   ready;
  logic [30:0]            lfsr;
  logic                   first_bit;
  logic                   second_bit;

  // reference domain
  ref_state_t             ref_state;
  logic [1:0]             ready_sync;
  logic                   run;
  logic                   long_window;
  logic                   ack;

  // synchronise the handshake and controls into the ring domain
  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      run_sync    <= '0;
      ack_sync    <= '0;
      dither_sync <= '0;
    end else begin
      run_sync    <= {run_sync[0], run};
      ack_sync    <= {ack_sync[0], ack};
      dither_sync <= {dither_sync[0], dither_en};
    end

  // dither the ring from an LFSR, two shifts a ring cycle
  // x^31 + x^28 + 1 does not repeat within the long window, and two fresh bits a cycle keep
  // neighbouring dither values independent.
  assign first_bit  = lfsr[30] ^ lfsr[27];
  assign second_bit = lfsr[29] ^ lfsr[26];

  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      lfsr   <= 31'h2bad_1ace;
      dither <= '0;
    end else begin
      lfsr   <= {lfsr[28:0], first_bit, second_bit};
      dither <= dither_sync[1] ? {second_bit, first_bit} : 2'b00;
    end

  // add this sample to the counts
  always_comb
    for (int k = 0; k < 8; k++) begin
      high_next[k] = high_count[k] + WIDTH'(sample[k]);
      diff_next[k] = diff_count[k] + WIDTH'(sample[k] ^ sample[(k + 1) % 8]);
    end

  // take the sampler outputs half a ring period after the edge that fires them
  // The rising edge fires the samplers, so a flop on that edge races their clock-to-output
  // time against the clock tree. The flow constrains this half-cycle path instead.
  always_ff @(negedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) sample <= '0;
    else             sample <= s;

  // count one window and hold the snapshot until the reference takes it
  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      ring_state    <= RING_IDLE;
      remaining     <= '0;
      high_count    <= '0;
      diff_count    <= '0;
      high_snapshot <= '0;
      diff_snapshot <= '0;
      ready         <= 1'b0;
    end else begin
      case (ring_state)
        RING_IDLE:
          if (run_sync[1]) begin
            high_count <= '0;
            diff_count <= '0;
            remaining  <= long_window ? LONG_LAST : SHORT_LAST;
            ring_state <= RING_COUNT;
          end

        RING_COUNT: begin
          high_count <= high_next;
          diff_count <= diff_next;
          remaining  <= remaining - 1'b1;
          if (remaining == '0) begin
            high_snapshot <= high_next;
            diff_snapshot <= diff_next;
            ready         <= 1'b1;
            ring_state    <= RING_READY;
          end
        end

        RING_READY:
          if (ack_sync[1]) begin
            ready      <= 1'b0;
            ring_state <= RING_RELEASE;
          end

        // A new request may already be up when ack falls, so only ack is awaited here.
        RING_RELEASE:
          if (!ack_sync[1]) ring_state <= RING_IDLE;

        default: ring_state <= RING_IDLE;
      endcase
    end

  // request windows from the reference domain
  // long_window is held from the request until the snapshot is taken, so the ring
  // domain can read it without a synchroniser.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready_sync   <= '0;
      ref_state    <= REF_IDLE;
      run          <= 1'b0;
      long_window  <= 1'b0;
      ack          <= 1'b0;
      window_ready <= 1'b0;
    end else begin
      ready_sync   <= {ready_sync[0], ready};
      window_ready <= 1'b0;

      case (ref_state)
        REF_IDLE:
          if (window_req) begin
            long_window <= window_long;
            run         <= 1'b1;
            ref_state   <= REF_WAIT;
          end

        REF_WAIT:
          if (ready_sync[1]) begin
            run          <= 1'b0;
            ack          <= 1'b1;
            window_ready <= 1'b1;
            ref_state    <= REF_ACK;
          end

        REF_ACK:
          if (!ready_sync[1]) begin
            ack       <= 1'b0;
            ref_state <= REF_IDLE;
          end

        default: ref_state <= REF_IDLE;
      endcase
    end

  assign busy        = ref_state != REF_IDLE;
  assign high_counts = high_snapshot;
  assign diff_counts = diff_snapshot;

endmodule
