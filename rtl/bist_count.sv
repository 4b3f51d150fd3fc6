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
  output logic [7:0]   rot,

  input  logic         clk,
  input  logic         rst_n,
  input  logic         window_req,
  input  logic         window_long,
  output logic         window_ready,
  output logic         busy,
  output logic [183:0] high_counts,
  output logic [183:0] diff_counts,
  output logic [22:0]  invalid_count
);

  localparam int WIDTH      = 23;
  localparam int PART_WIDTH = LOG_LONG - 3;
  localparam logic [PART_WIDTH-1:0] SHORT_LAST = PART_WIDTH'((64'd1 << (LOG_SHORT - 3)) - 1);
  localparam logic [PART_WIDTH-1:0] LONG_LAST  = PART_WIDTH'((64'd1 << (LOG_LONG - 3)) - 1);

  // ring cycles left uncounted after each rotation step, less one
  localparam logic [1:0] SETTLE_LAST = 2'd3;

  typedef enum logic [2:0] {
    RING_IDLE,
    RING_SETTLE,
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
  logic [2:0]             rotation;
  logic [1:0]             settle;
  logic [7:0]             unrotated;
  logic [7:0]             changes;
  logic [3:0]             change_count;
  logic [7:0]             sample;
  logic                   sample_invalid;
  logic [PART_WIDTH-1:0]  remaining;
  logic [7:0][WIDTH-1:0]  high_count;
  logic [7:0][WIDTH-1:0]  diff_count;
  logic [WIDTH-1:0]       invalid_total;
  logic [7:0][WIDTH-1:0]  high_next;
  logic [7:0][WIDTH-1:0]  diff_next;
  logic [WIDTH-1:0]       invalid_next;
  logic [7:0][WIDTH-1:0]  high_snapshot;
  logic [7:0][WIDTH-1:0]  diff_snapshot;
  logic [WIDTH-1:0]       invalid_snapshot;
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
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      high_next[k] = high_count[k] + WIDTH'(sample[k]);
      diff_next[k] = diff_count[k] + WIDTH'(sample[k] ^ sample[(k + 1) % 8]);
    end
    invalid_next = invalid_total + WIDTH'(sample_invalid);
  end

  // rotate the word back by r, so bit k is phase k again
  // Sampler j reads phase (j + r) mod 8, so phase m sits on bit (m - r) mod 8.
  always_comb
    for (int m = 0; m < 8; m++)
      unrotated[m] = s[3'(m) - rotation];

  // count the disagreements around the ring, which the rotation does not change
  assign changes = s ^ {s[0], s[7:1]};

  always_comb begin
    change_count = '0;
    for (int k = 0; k < 8; k++) change_count += 4'(changes[k]);
  end

  // take the sampler outputs half a ring period after the edge that fires them
  // The rising edge fires the samplers, so a flop on that edge races their clock-to-output
  // time against the clock tree. The flow constrains this half-cycle path instead. The word is
  // rotated back and checked here, where the path from s has most of half a period to spare.
  always_ff @(negedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      sample         <= '0;
      sample_invalid <= 1'b0;
    end else begin
      sample         <= unrotated;
      sample_invalid <= change_count != 4'd2;
    end

  // count one window in eight parts, one a rotation, and hold the snapshot until the reference
  // takes it
  // The state after a rising edge tells whether the word fired on that edge is counted, and
  // rotation names its part for the capture. A step of rot switches the selectors while the
  // samplers fire, so the word of the step's own edge and the next three are not counted.
  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      ring_state       <= RING_IDLE;
      rotation         <= '0;
      rot              <= '0;
      settle           <= '0;
      remaining        <= '0;
      high_count       <= '0;
      diff_count       <= '0;
      invalid_total    <= '0;
      high_snapshot    <= '0;
      diff_snapshot    <= '0;
      invalid_snapshot <= '0;
      ready            <= 1'b0;
    end else begin
      case (ring_state)
        RING_IDLE:
          if (run_sync[1]) begin
            high_count    <= '0;
            diff_count    <= '0;
            invalid_total <= '0;
            rotation      <= '0;
            rot           <= 8'b0000_0001;
            settle        <= SETTLE_LAST;
            ring_state    <= RING_SETTLE;
          end

        RING_SETTLE:
          if (settle == '0) begin
            remaining  <= long_window ? LONG_LAST : SHORT_LAST;
            ring_state <= RING_COUNT;
          end else begin
            settle <= settle - 1'b1;
          end

        RING_COUNT: begin
          high_count    <= high_next;
          diff_count    <= diff_next;
          invalid_total <= invalid_next;
          remaining     <= remaining - 1'b1;
          if (remaining == '0) begin
            if (rotation == 3'd7) begin
              high_snapshot    <= high_next;
              diff_snapshot    <= diff_next;
              invalid_snapshot <= invalid_next;
              rot              <= '0;
              ready            <= 1'b1;
              ring_state       <= RING_READY;
            end else begin
              rotation   <= rotation + 1'b1;
              rot        <= {rot[6:0], rot[7]};
              settle     <= SETTLE_LAST;
              ring_state <= RING_SETTLE;
            end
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
  assign high_counts   = high_snapshot;
  assign diff_counts   = diff_snapshot;
  assign invalid_count = invalid_snapshot;

endmodule
