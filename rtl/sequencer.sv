// Start-up sequencer

module sequencer #(
  parameter int BIAS_WAIT     = 100,
  parameter int SETTLE        = 8,
  parameter int DIV_RESET     = 2,
  parameter int LOCK_TIMEOUT  = 1200,
  parameter int HOLD_TIMEOUT  = 4000,
  parameter int OUTSIDE_LIMIT = 16,
  parameter int EARLY_LOSS    = 256,
  parameter int RETRY_HOLD    = 32,
  parameter int RETRY_LIMIT   = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        low,
  input  logic        high,
  input  logic        lock,
  input  logic        loss,
  output logic        count_run,
  output logic [8:0]  count_window,
  input  logic        count_done,
  input  logic [11:0] count_value,
  output logic [3:0]  band,
  output logic [1:0]  icp,
  output logic        preset,
  output logic        div16_rst,
  output logic        bias_en,
  output logic        detect_run,
  output logic        locked,
  output logic [3:0]  status,
  output logic [2:0]  retries,
  output logic [11:0] last_count
);

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    SETTLING,
    COUNTING,
    PREPARE,
    WAITING,
    LOCKED,
    RETRY,
    OUT_LOW,
    OUT_HIGH,
    FAILED
  } state_t;

  typedef enum logic [2:0] {
    BIT3,
    BIT2,
    BIT1,
    BIT0,
    LOWER,
    UPPER,
    DIRECTION
  } stage_t;

  localparam logic [11:0] TARGET = 12'd512;
  localparam int TIMER_WIDTH = 12;
  localparam int AGE_WIDTH   = $clog2(EARLY_LOSS + 1);
  localparam int OUT_WIDTH   = $clog2(OUTSIDE_LIMIT + 1);
  localparam logic [AGE_WIDTH-1:0] AGE_FULL = AGE_WIDTH'(EARLY_LOSS);
  localparam logic [OUT_WIDTH-1:0] OUT_LAST = OUT_WIDTH'(OUTSIDE_LIMIT - 1);
  localparam logic [2:0]           RETRY_LAST = 3'(RETRY_LIMIT);

  state_t                 state;
  stage_t                 stage;
  logic [TIMER_WIDTH-1:0] timer;
  logic [AGE_WIDTH-1:0]   age;
  logic [OUT_WIDTH-1:0]   outside_count;
  logic [11:0]            lower_count;
  logic                   hold;
  logic                   previous_valid;
  logic [3:0]             previous_band;
  logic                   previous_up;
  logic                   previous_inside;

  logic                   fail;
  logic                   fail_up;
  logic                   fail_inside;
  logic                   need_count;
  logic                   restart;
  logic [4:0]             neighbour;
  logic                   opposite;
  logic [11:0]            lower_error;
  logic [11:0]            upper_error;

  // scale the pump down as the band rises
  assign icp = ~band[3:2];

  // report the state
  assign status = state == IDLE                          ? 4'd0 :
                  state == BIAS                          ? 4'd1 :
                  state == LOCKED                        ? 4'd4 :
                  state == RETRY                         ? 4'd5 :
                  state == OUT_LOW                       ? 4'd6 :
                  state == OUT_HIGH                      ? 4'd7 :
                  state == FAILED                        ? 4'd8 :
                  hold                                   ? 4'd9 :
                  state == WAITING || stage == DIRECTION ? 4'd3 :
                                                           4'd2;

  // pick each count's window
  always_comb
    case (stage)
      BIT3, BIT2: count_window = 9'd64;
      BIT1:       count_window = 9'd128;
      default:    count_window = 9'd256;
    endcase

  // measure both final counts from the target
  assign lower_error = lower_count > TARGET ? lower_count - TARGET : TARGET - lower_count;
  assign upper_error = count_value > TARGET ? count_value - TARGET : TARGET - count_value;

  // decide whether the loop has failed on this band, and which way to step
  always_comb begin
    fail        = 1'b0;
    fail_up     = 1'b0;
    fail_inside = 1'b0;
    need_count  = 1'b0;
    restart     = 1'b0;

    case (state)
      WAITING:
        if (!lock) begin
          if ((low || high) && outside_count == OUT_LAST) begin
            fail    = 1'b1;
            fail_up = high;
          end else if (timer == '0) begin
            if (high || low) begin
              fail    = 1'b1;
              fail_up = high;
            end else begin
              need_count = 1'b1;
            end
          end
        end

      LOCKED:
        if (loss) begin
          if (age == AGE_FULL) begin
            restart = 1'b1;
          end else if (high || low) begin
            fail    = 1'b1;
            fail_up = high;
          end else begin
            need_count = 1'b1;
          end
        end

      COUNTING:
        if (stage == DIRECTION && count_done && !lock) begin
          fail        = 1'b1;
          fail_up     = count_value < TARGET;
          fail_inside = 1'b1;
        end

      default: ;
    endcase
  end

  // find the next band and whether it failed the other way
  assign neighbour = fail_up ? {1'b0, band} + 5'd1 : {1'b0, band} - 5'd1;
  assign opposite  = previous_valid && !neighbour[4] && previous_band == neighbour[3:0] &&
                     previous_up != fail_up;

  // step the sequence, and fall back to idle whenever enable is low
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      stage           <= BIT3;
      timer           <= '0;
      age             <= '0;
      outside_count   <= '0;
      lower_count     <= '0;
      last_count      <= '0;
      hold            <= 1'b0;
      previous_valid  <= 1'b0;
      previous_band   <= '0;
      previous_up     <= 1'b0;
      previous_inside <= 1'b0;
      retries         <= '0;
      band            <= '0;
      preset          <= 1'b1;
      div16_rst       <= 1'b1;
      bias_en         <= 1'b0;
      detect_run      <= 1'b0;
      locked          <= 1'b0;
      count_run       <= 1'b0;
    end else if (!enable) begin
      state      <= IDLE;
      stage      <= BIT3;
      timer      <= '0;
      hold       <= 1'b0;
      retries    <= '0;
      band       <= '0;
      preset     <= 1'b1;
      div16_rst  <= 1'b1;
      bias_en    <= 1'b0;
      detect_run <= 1'b0;
      locked     <= 1'b0;
      count_run  <= 1'b0;

      previous_valid <= 1'b0;
    end else begin
      if (timer != '0) timer <= timer - 1'b1;

      // count cycles outside the window while the loop runs
      if (state == WAITING && (low || high)) outside_count <= outside_count + 1'b1;
      else                                   outside_count <= '0;

      if (state == LOCKED && age != AGE_FULL) age <= age + 1'b1;

      case (state)
        // start the bias and wait
        IDLE: begin
          bias_en <= 1'b1;
          timer   <= TIMER_WIDTH'(BIAS_WAIT - 1);
          state   <= BIAS;
        end

        // run DIV16 for the tap, preset held, and try band 8 first
        BIAS:
          if (timer == '0) begin
            div16_rst <= 1'b0;
            band      <= 4'b1000;
            stage     <= BIT3;
            timer     <= TIMER_WIDTH'(SETTLE - 1);
            state     <= SETTLING;
          end

        SETTLING:
          if (timer == '0) begin
            count_run <= 1'b1;
            state     <= COUNTING;
          end

        COUNTING:
          if (stage == DIRECTION && lock) begin
            count_run <= 1'b0;
            age       <= '0;
            locked    <= 1'b1;
            state     <= LOCKED;
          end else if (count_done) begin
            count_run  <= 1'b0;
            last_count <= count_value;
            timer      <= TIMER_WIDTH'(SETTLE - 1);
            state      <= SETTLING;

            case (stage)
              // keep or clear one bit a count
              BIT3, BIT2, BIT1, BIT0: begin
                if (count_value >= {2'b0, count_window, 1'b0})
                  band[3 - stage] <= 1'b0;
                if (stage == BIT0) begin
                  stage <= LOWER;
                end else begin
                  band[2 - stage] <= 1'b1;
                  stage           <= stage_t'(stage + 1'b1);
                end
              end

              // count the upper neighbour next, unless at the top
              LOWER:
                if (band != 4'd15) begin
                  lower_count <= count_value;
                  band        <= band + 1'b1;
                  stage       <= UPPER;
                end else if (count_value < TARGET) begin
                  state <= OUT_HIGH;
                end else begin
                  timer     <= TIMER_WIDTH'(DIV_RESET - 1);
                  div16_rst <= 1'b1;
                  state     <= PREPARE;
                end

              // keep the nearer band, the lower one on a tie
              UPPER: begin
                timer     <= TIMER_WIDTH'(DIV_RESET - 1);
                div16_rst <= 1'b1;
                state     <= PREPARE;
                if (upper_error < lower_error) begin
                  if (band == 4'd15 && count_value < TARGET) state <= OUT_HIGH;
                end else begin
                  band <= band - 1'b1;
                  if (band == 4'd1 && lower_count > TARGET) state <= OUT_LOW;
                end
              end

              default: ;
            endcase
          end

        // hold DIV16 in reset before the aligned release
        PREPARE:
          if (timer == '0) begin
            preset     <= 1'b0;
            div16_rst  <= 1'b0;
            detect_run <= 1'b1;
            timer      <= TIMER_WIDTH'(LOCK_TIMEOUT - 1);
            state      <= WAITING;
          end

        WAITING:
          if (lock) begin
            age    <= '0;
            locked <= 1'b1;
            state  <= LOCKED;
          end else if (need_count) begin
            stage     <= DIRECTION;
            count_run <= 1'b1;
            state     <= COUNTING;
          end

        LOCKED:
          if (restart) begin
            locked     <= 1'b0;
            detect_run <= 1'b0;
            hold       <= 1'b0;
            retries    <= '0;
            previous_valid <= 1'b0;
            preset     <= 1'b1;
            band       <= 4'b1000;
            stage      <= BIT3;
            timer      <= TIMER_WIDTH'(SETTLE - 1);
            state      <= SETTLING;
          end else if (need_count) begin
            locked    <= 1'b0;
            stage     <= DIRECTION;
            count_run <= 1'b1;
            state     <= COUNTING;
          end

        // hold the loop, then release it
        RETRY:
          if (timer == '0) begin
            preset     <= 1'b0;
            div16_rst  <= 1'b0;
            detect_run <= 1'b1;
            timer      <= TIMER_WIDTH'((hold ? HOLD_TIMEOUT : LOCK_TIMEOUT) - 1);
            state      <= WAITING;
          end

        // stop with the loop held
        OUT_LOW, OUT_HIGH, FAILED: begin
          preset     <= 1'b1;
          div16_rst  <= 1'b1;
          detect_run <= 1'b0;
        end

        default: ;
      endcase

      // step the band after a failure
      if (fail) begin
        locked     <= 1'b0;
        detect_run <= 1'b0;
        preset     <= 1'b1;
        div16_rst  <= 1'b1;
        timer      <= TIMER_WIDTH'(RETRY_HOLD - 1);
        state      <= RETRY;

        if (hold || retries == RETRY_LAST || neighbour[4]) begin
          state <= FAILED;
        end else if (opposite && fail_inside) begin
          hold    <= 1'b1;
          retries <= retries + 1'b1;
        end else if (opposite && previous_inside) begin
          hold    <= 1'b1;
          retries <= retries + 1'b1;
          band    <= previous_band;
        end else if (opposite) begin
          state <= FAILED;
        end else begin
          retries         <= retries + 1'b1;
          band            <= neighbour[3:0];
          previous_valid  <= 1'b1;
          previous_band   <= band;
          previous_up     <= fail_up;
          previous_inside <= fail_inside;
        end
      end
    end

endmodule
