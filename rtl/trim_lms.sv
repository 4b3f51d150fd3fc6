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
  input  logic [22:0]  invalid_count,
  output logic [31:0]  cap_codes,
  output logic [47:0]  delay_codes,
  output logic         busy,
  output logic         done,
  output logic         failed,
  output logic         monitor_flagged,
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

  // A window is flagged where its invalid words, or the miss of its disagreements from twice its
  // samples, exceed 0.5% of the samples. After the last lane the running sum holds four times
  // that miss. The eight parts of the rotation are equal by construction in bist_count, so they
  // need no check here.
  localparam logic [WIDTH-1:0] FLAG_SHARE = WIDTH'(200);

  localparam logic [PASS_WIDTH-1:0] LAST_PASS = PASS_WIDTH'(PASS_LIMIT - 1);

  typedef enum logic [2:0] {
    IDLE,
    REQUEST,
    PREFIX,
    SUM,
    CENTER,
    PAIR,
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
  logic [7:0][1:0]         step;
  logic [7:0]              stuck;
  logic                    held;
  logic                    settled;

  logic [22:0]             high;
  logic [22:0]             diff;
  logic signed [WIDTH-1:0] position;
  logic signed [WIDTH-1:0] centered;
  logic signed [WIDTH-1:0] error;
  logic signed [WIDTH-1:0] limit;
  logic                    early;
  logic                    late;
  logic [1:0]              pair;
  logic [2:0]              chosen;
  logic [2:0]              other;
  logic                    chosen_rail;
  logic                    other_rail;
  logic                    delay_rail;
  logic [2:0]              target;
  logic                    at_rail;
  logic [1:0]              lane_step;
  logic                    lane_stuck;
  logic                    lane_settled;
  logic                    moved;
  logic [3:0]              pair_moved;
  logic [3:0]              pair_stuck;
  logic [WIDTH-1:0]        samples;
  logic [WIDTH-1:0]        miss;
  logic                    monitor_bad;

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  assign cap_codes   = cap;
  assign delay_codes = delay;
  assign window_req  = state == REQUEST;
  assign window_long = fine;

  // read one lane's counts
  // The counts are read a lane a cycle after window_ready, so they must hold for the pass. The
  // monitor keeps its snapshot until its next window ends, far longer than a pass.
  assign high = high_counts[23*lane +: 23];
  assign diff = diff_counts[23*lane +: 23];

  // place the lane, refer it to the mean, or add its pair
  // The H terms of Q(k) add up to H(0) - H(k), and H(0) is common to every lane, so it cancels
  // in E. Each lane is placed at P(k) - 4 H(k), where P(k) sums 4 D(j) - N over j < k.
  assign position = running - (WIDTH'(high) <<< 2);
  assign centered = (value[0] <<< 3) - total;
  assign error    = state == PAIR ? value[0] + value[4] : centered;
  assign limit    = state == PAIR ? PAIR_LIMIT : PHASE_LIMIT;
  assign late     = error > limit;
  assign early    = error < -limit;

  // check the window's words and disagreements
  assign samples     = fine ? LONG_WINDOW : SHORT_WINDOW;
  assign miss        = running < 0 ? -running : running;
  assign monitor_bad = FLAG_SHARE * WIDTH'(invalid_count) > samples
                       || (FLAG_SHARE >> 2) * miss > samples;

  // pick the pair's cell in turn, and find the codes at a rail
  assign pair        = lane[1:0];
  assign chosen      = {turn[pair], pair};
  assign other       = {~turn[pair], pair};
  assign chosen_rail = early ? cap[chosen] == 4'd15 : cap[chosen] == 4'd0;
  assign other_rail  = early ? cap[other] == 4'd15 : cap[other] == 4'd0;
  assign delay_rail  = early ? delay[lane] == 6'd63 : delay[lane] == 6'd0;

  // step the lane's code against its error
  // A move is held as 2'b01 (up), 2'b11 (down) or 2'b00 (none).
  assign target     = state == PAIR ? (chosen_rail ? other : chosen) : lane;
  assign at_rail    = state == PAIR ? chosen_rail && other_rail : delay_rail;
  assign lane_step  = (early || late) && !at_rail ? (early ? 2'b01 : 2'b11) : 2'b00;
  assign lane_stuck = (early || late) && at_rail;

  // find a code that only steps back and forth
  // Over the last four passes, including this one, the code's nonzero moves must alternate in
  // sign, so it has drifted by no more than one step.
  always_comb begin
    logic [1:0] last;
    lane_settled = 1'b1;
    last         = 2'b00;
    for (int i = 1; i < 4; i++)
      if (moves[lane][2*i +: 2] != 2'b00) begin
        if (moves[lane][2*i +: 2] == last) lane_settled = 1'b0;
        last = moves[lane][2*i +: 2];
      end
    if (lane_step != 2'b00 && lane_step == last) lane_settled = 1'b0;
  end

  // sum up the pass's steps
  assign moved      = step != '0;
  assign pair_stuck = fine ? 4'd0 : stuck[3:0];

  for (genvar p = 0; p < 4; p++) begin : pairs
    assign pair_moved[p] = step[p] != 2'b00 || step[p+4] != 2'b00;
  end

  // rotate the positions a lane a cycle, taking the new one in at the top
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      for (int k = 0; k < 8; k++) value[k] <= '0;
    end else if (state == PREFIX || state == CENTER || state == PAIR) begin
      for (int k = 0; k < 7; k++) value[k] <= value[k+1];
      case (state)
        PREFIX:  value[7] <= position;
        CENTER:  value[7] <= centered;
        default: value[7] <= value[0];
      endcase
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
      monitor_flagged  <= 1'b0;
      delay_saturated  <= '0;
      pair_saturated   <= '0;
      cap              <= {8{4'd8}};
      delay            <= {8{6'd32}};
      running          <= '0;
      total            <= '0;
      lane             <= '0;
      step             <= '0;
      stuck            <= '0;
      held             <= 1'b0;
      settled          <= 1'b0;
      for (int k = 0; k < 8; k++) moves[k] <= '0;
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
            monitor_flagged  <= 1'b0;
            delay_saturated  <= '0;
            pair_saturated   <= '0;
          end

        // take the window and start from the first lane
        REQUEST:
          if (window_ready) begin
            running <= '0;
            total   <= '0;
            lane    <= '0;
            step    <= '0;
            stuck   <= '0;
            held    <= 1'b1;
            settled <= pass_count >= PASS_WIDTH'(3);
            state   <= PREFIX;
          end

        // sum the positions one lane a cycle
        // Each lane's position joins the total a cycle after it is placed, which keeps one
        // adder between the counts and a flop.
        PREFIX: begin
          running <= running + (WIDTH'(diff) <<< 2) - (fine ? LONG_WINDOW : SHORT_WINDOW);
          if (lane != 3'd0) total <= total + value[7];
          lane <= lane + 3'd1;
          if (lane == 3'd7) state <= SUM;
        end

        // add the last lane's position, or end failed on a window the monitor flags
        SUM: begin
          total <= total + value[7];
          state <= CENTER;
          if (monitor_bad) begin
            state           <= IDLE;
            busy            <= 1'b0;
            failed          <= 1'b1;
            monitor_flagged <= 1'b1;
          end
        end

        // refer each position to the mean, and in the fine step move its buffer
        CENTER: begin
          if (fine) begin
            step[target] <= lane_step;
            stuck[lane]  <= lane_stuck;
            held         <= held && !(early || late);
            settled      <= settled && lane_settled;
          end
          lane <= lane + 3'd1;
          if (lane == 3'd7) begin
            if (fine) state <= DECIDE;
            else      state <= PAIR;
          end
        end

        // step one cell of each pair against the pair's error
        PAIR: begin
          step[target] <= lane_step;
          stuck[lane]  <= lane_stuck;
          lane         <= lane + 3'd1;
          if (lane == 3'd3) state <= DECIDE;
        end

        // apply the pass and close the step
        DECIDE: begin
          for (int k = 0; k < 8; k++) begin
            if (step[k] != 2'b00) begin
              if (fine) delay[k] <= step[k] == 2'b01 ? delay[k] + 6'd1 : delay[k] - 6'd1;
              else      cap[k]   <= step[k] == 2'b01 ? cap[k] + 4'd1 : cap[k] - 4'd1;
            end
            moves[k] <= {fine ? step[k] : 2'b00, moves[k][7:2]};
          end
          if (fine) delay_saturated <= delay_saturated | stuck;
          else      pair_saturated  <= pair_saturated | pair_stuck;
          if (!fine) turn <= turn ^ pair_moved;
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
