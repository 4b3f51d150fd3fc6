// Phase spacing calibration

module trim_lms #(
  parameter int PASS_LIMIT = 40
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  /* verilator lint_off SYMRSVDWORD */
  input  logic         abort,
  /* verilator lint_on SYMRSVDWORD */
  output logic         window_req,
  output logic         window_long,
  input  logic         window_ready,
  input  logic [183:0] high_counts,
  input  logic [183:0] diff_counts,
  output logic [31:0]  cap_codes,
  output logic [47:0]  delay_codes,
  output logic         busy,
  output logic         done,
  output logic         failed,
  output logic [7:0]   delay_saturated,
  output logic [3:0]   pair_saturated
);

  localparam int WIDTH      = 36;
  localparam int PASS_WIDTH = $clog2(PASS_LIMIT + 1);

  // Positions are held as E(k) = 8 Q(k) - sum of Q, where Q(k) sums 4 s(j) - N over j < k
  // and s(j) = D(j) + H(j) - H(j+1). E is 8N/45 times the position error in degrees, so the
  // dead zones are scaled by that factor and rounded down, which keeps the compare exact.
  localparam logic signed [WIDTH-1:0] SHORT_WINDOW = WIDTH'(64'd1 << 18);
  localparam logic signed [WIDTH-1:0] LONG_WINDOW  = WIDTH'(64'd1 << 22);
  localparam logic signed [WIDTH-1:0] PAIR_LIMIT   = WIDTH'((64'd32 << 18) / 64'd225);
  localparam logic signed [WIDTH-1:0] PHASE_LIMIT  = WIDTH'((64'd8 << 22) / 64'd225);

  localparam logic [PASS_WIDTH-1:0] LAST_PASS = PASS_WIDTH'(PASS_LIMIT - 1);

  typedef enum logic [2:0] {
    IDLE,
    REQUEST,
    PREFIX,
    CENTER,
    DECIDE
  } state_t;

  logic [1:0]              reset_sync;
  logic                    reset_n;
  state_t                  state;
  logic                    fine;
  logic                    confirm;
  logic [PASS_WIDTH-1:0]   pass_count;
  logic [1:0]              quiet;
  logic [3:0]              turn;
  logic signed [WIDTH-1:0] value [8];
  logic signed [WIDTH-1:0] running;
  logic signed [WIDTH-1:0] total;
  logic [2:0]              lane;
  logic [7:0][3:0]         cap;
  logic [7:0][5:0]         delay;
  logic [7:0]              moves [8];

  logic [7:0][3:0]         cap_next;
  logic [7:0][5:0]         delay_next;
  logic [7:0][1:0]         move_next;
  logic [3:0]              turn_next;
  logic [3:0]              pair_stuck;
  logic [7:0]              delay_stuck;
  logic                    held;
  logic                    moved;
  logic                    settled;

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  assign cap_codes   = cap;
  assign delay_codes = delay;
  assign window_req  = state == REQUEST;
  assign window_long = fine;

  // step each pair or each buffer against its error
  // A move is held as 2'b01 (up), 2'b11 (down) or 2'b00 (none).
  always_comb begin
    logic signed [WIDTH-1:0] error;
    logic [2:0]              chosen;
    logic [2:0]              other;
    logic                    up;

    error        = '0;
    chosen       = '0;
    other        = '0;
    up           = 1'b0;
    cap_next     = cap;
    delay_next   = delay;
    turn_next    = turn;
    pair_stuck   = '0;
    delay_stuck  = '0;
    moved        = 1'b0;
    move_next    = '0;

    if (!fine) begin
      for (int p = 0; p < 4; p++) begin
        error  = value[p] + value[p+4];
        up     = error < -PAIR_LIMIT;
        chosen = turn[p] ? 3'(p + 4) : 3'(p);
        other  = turn[p] ? 3'(p) : 3'(p + 4);
        if (error > PAIR_LIMIT || up) begin
          if (up ? cap[chosen] != 4'd15 : cap[chosen] != 4'd0) begin
            cap_next[chosen] = up ? cap[chosen] + 4'd1 : cap[chosen] - 4'd1;
            turn_next[p]     = ~turn[p];
            moved            = 1'b1;
          end else if (up ? cap[other] != 4'd15 : cap[other] != 4'd0) begin
            cap_next[other] = up ? cap[other] + 4'd1 : cap[other] - 4'd1;
            turn_next[p]    = ~turn[p];
            moved           = 1'b1;
          end else begin
            pair_stuck[p] = 1'b1;
          end
        end
      end
    end else begin
      for (int k = 0; k < 8; k++) begin
        error = value[k];
        up    = error < -PHASE_LIMIT;
        if (error > PHASE_LIMIT || up) begin
          if (up ? delay[k] != 6'd63 : delay[k] != 6'd0) begin
            delay_next[k] = up ? delay[k] + 6'd1 : delay[k] - 6'd1;
            move_next[k]  = up ? 2'b01 : 2'b11;
            moved         = 1'b1;
          end else begin
            delay_stuck[k] = 1'b1;
          end
        end
      end
    end
  end

  // check every position against the fine step's hold
  always_comb begin
    held = 1'b1;
    for (int k = 0; k < 8; k++)
      if (value[k] > PHASE_LIMIT || value[k] < -PHASE_LIMIT) held = 1'b0;
  end

  // find codes that only step back and forth
  // Over the last four passes, including this one, every code's nonzero moves must alternate in
  // sign, so no code has drifted by more than one step.
  always_comb begin
    logic [1:0] last;
    settled = pass_count >= PASS_WIDTH'(3);
    for (int k = 0; k < 8; k++) begin
      last = 2'b00;
      for (int i = 1; i < 4; i++)
        if (moves[k][2*i +: 2] != 2'b00) begin
          if (moves[k][2*i +: 2] == last) settled = 1'b0;
          last = moves[k][2*i +: 2];
        end
      if (move_next[k] != 2'b00 && move_next[k] == last) settled = 1'b0;
    end
  end

  // sequence the passes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state            <= IDLE;
      fine             <= 1'b0;
      confirm          <= 1'b0;
      pass_count       <= '0;
      quiet            <= '0;
      turn             <= '0;
      busy             <= 1'b0;
      done             <= 1'b0;
      failed           <= 1'b0;
      delay_saturated  <= '0;
      pair_saturated   <= '0;
      cap              <= {8{4'd8}};
      delay            <= {8{6'd32}};
      running          <= '0;
      total            <= '0;
      lane             <= '0;
      for (int k = 0; k < 8; k++) begin
        value[k] <= '0;
        moves[k] <= '0;
      end
    end else if (abort) begin
      state <= IDLE;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state            <= REQUEST;
            fine             <= 1'b0;
            confirm          <= 1'b0;
            pass_count       <= '0;
            quiet            <= '0;
            turn             <= '0;
            busy             <= 1'b1;
            done             <= 1'b0;
            failed           <= 1'b0;
            delay_saturated  <= '0;
            pair_saturated   <= '0;
          end

        // take each lane's spacing less a quarter window
        REQUEST:
          if (window_ready) begin
            for (int k = 0; k < 8; k++)
              value[k] <= ((WIDTH'(diff_counts[23*k +: 23]) + WIDTH'(high_counts[23*k +: 23])
                           - WIDTH'(high_counts[23*((k+1)%8) +: 23])) <<< 2)
                          - (fine ? LONG_WINDOW : SHORT_WINDOW);
            running <= '0;
            total   <= '0;
            lane    <= '0;
            state   <= PREFIX;
          end

        // sum the positions one lane a cycle, which keeps one adder between flops
        PREFIX: begin
          value[lane] <= running;
          running     <= running + value[lane];
          total       <= total + running;
          lane        <= lane + 3'd1;
          if (lane == 3'd7) state <= CENTER;
        end

        // refer each position to the mean of all eight
        CENTER: begin
          for (int k = 0; k < 8; k++) value[k] <= (value[k] <<< 3) - total;
          state <= DECIDE;
        end

        // apply the pass and close the step
        DECIDE: begin
          cap              <= cap_next;
          delay            <= delay_next;
          turn             <= turn_next;
          pair_saturated   <= pair_saturated | pair_stuck;
          delay_saturated  <= delay_saturated | delay_stuck;
          for (int k = 0; k < 8; k++)
            moves[k] <= {move_next[k], moves[k][7:2]};
          quiet      <= moved ? 2'd0 : (quiet == 2'd2 ? 2'd2 : quiet + 2'd1);
          pass_count <= pass_count + 1'b1;
          confirm    <= 1'b0;
          state      <= REQUEST;

          // The fine step's end only asks for a confirming window at the final codes, and
          // done waits until that window reads every position inside the hold.
          if (pair_stuck != '0) begin
            state  <= IDLE;
            busy   <= 1'b0;
            failed <= 1'b1;
          end else if (confirm && held) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end else if (!fine && !moved && quiet != 2'd0) begin
            fine       <= 1'b1;
            pass_count <= '0;
            quiet      <= '0;
            for (int k = 0; k < 8; k++) moves[k] <= '0;
          end else if (pass_count == LAST_PASS) begin
            state  <= IDLE;
            busy   <= 1'b0;
            failed <= 1'b1;
          end else if (fine && ((!moved && quiet != 2'd0) || settled)) begin
            confirm <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
