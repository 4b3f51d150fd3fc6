// noatak control logic

module noatak_ctrl #(
  parameter int LOG_SHORT       = 18,
  parameter int LOG_LONG        = 22,
  parameter int PASS_LIMIT      = 40,
  parameter int WATCHDOG_CYCLES = 64
) (
  input  logic         ref_clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         tap200,
  input  logic         phase_err,
  input  logic         low,
  input  logic         high,
  input  logic         ring_clk,
  input  logic [7:0]   s,

  input  logic [5:0]   reg_addr,
  input  logic         reg_write,
  input  logic [31:0]  reg_wdata,
  output logic [31:0]  reg_rdata,

  output logic [3:0]   band,
  output logic [1:0]   icp,
  output logic         preset,
  output logic         div16_rst,
  output logic         bias_en,
  output logic [31:0]  trim,
  output logic [47:0]  dtrim,
  output logic         ring_en,
  output logic [1:0]   dither,
  output logic [7:0]   rot,
  output logic         lock
);

  localparam logic [31:0] CAP_RESET   = 32'h8888_8888;
  localparam logic [47:0] DELAY_RESET = 48'h8208_2082_0820;
  localparam int DOG_WIDTH = $clog2(WATCHDOG_CYCLES + 1);
  localparam logic [DOG_WIDTH-1:0] DOG_LAST = DOG_WIDTH'(WATCHDOG_CYCLES - 1);

  typedef enum logic [1:0] {
    GRANT_NONE,
    GRANT_TRIM,
    GRANT_SOFT
  } grant_t;

  logic [1:0]           ref_reset_sync;
  logic                 ref_reset_n;
  logic [1:0]           ring_reset_sync;
  logic                 ring_reset_n;
  logic                 loop_reset_raw_n;
  logic [1:0]           loop_reset_sync;
  logic                 loop_reset_n;

  logic [1:0]           enable_sync;
  logic [1:0]           low_sync;
  logic [1:0]           high_sync;
  logic [2:0]           heartbeat;
  logic [2:0]           heartbeat_sync;
  logic [DOG_WIDTH-1:0] quiet_count;
  logic                 ref_dead;

  logic                 count_run;
  logic [8:0]           count_window;
  logic                 count_done;
  logic [11:0]          count_value;
  logic                 detect_run;
  logic                 detect_lock;
  logic                 detect_loss;
  logic                 locked;
  logic [3:0]           search_status;
  logic [2:0]           retries;
  logic [11:0]          last_count;

  logic                 cal_start;
  logic                 bist_start;
  logic                 bist_long;
  logic                 code_override;
  logic                 dither_en;
  logic [31:0]          cap_override;
  logic [47:0]          delay_override;

  logic                 trim_window_req;
  logic                 trim_window_long;
  logic [31:0]          cap_codes;
  logic [47:0]          delay_codes;
  logic                 cal_busy;
  logic                 cal_done;
  logic                 cal_failed;
  logic                 monitor_flagged;
  logic [7:0]           delay_saturated;
  logic [3:0]           pair_saturated;

  grant_t               grant;
  logic                 soft_pending;
  logic                 counts_valid;
  logic                 window_ready;
  logic                 bist_busy;
  logic [183:0]         high_counts;
  logic [183:0]         diff_counts;
  logic [22:0]          invalid_count;

  // assert resets at once, release them on a clock edge
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_reset_n = ref_reset_sync[1];

  always_ff @(posedge ring_clk or negedge rst_n)
    if (!rst_n) ring_reset_sync <= '0;
    else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};

  assign ring_reset_n = ring_reset_sync[1];

  // The loop side is also reset by the ring-clock watchdog, which is the only way
  // to clear lock while the reference is stopped.
  assign loop_reset_raw_n = rst_n && !ref_dead;

  always_ff @(posedge ref_clk or negedge loop_reset_raw_n)
    if (!loop_reset_raw_n) loop_reset_sync <= '0;
    else                   loop_reset_sync <= {loop_reset_sync[0], 1'b1};

  assign loop_reset_n = loop_reset_sync[1];

  // synchronise enable and the window comparators
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      enable_sync <= '0;
      low_sync    <= '0;
      high_sync   <= '0;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      low_sync    <= {low_sync[0], low};
      high_sync   <= {high_sync[0], high};
    end

  // The ring follows enable alone, so the watchdog keeps running when the
  // reference stops and can release the loop reset when it returns.
  assign ring_en = enable_sync[1];

  // divide the reference into a heartbeat the slowest ring can sample
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) heartbeat <= '0;
    else              heartbeat <= heartbeat + 1'b1;

  // watch the heartbeat on the ring clock
  always_ff @(posedge ring_clk or negedge ring_reset_n)
    if (!ring_reset_n) begin
      heartbeat_sync <= '0;
      quiet_count    <= '0;
      ref_dead       <= 1'b0;
    end else begin
      heartbeat_sync <= {heartbeat_sync[1:0], heartbeat[2]};
      if (heartbeat_sync[2] != heartbeat_sync[1]) begin
        quiet_count <= '0;
        ref_dead    <= 1'b0;
      end else if (quiet_count == DOG_LAST) begin
        ref_dead <= 1'b1;
      end else begin
        quiet_count <= quiet_count + 1'b1;
      end
    end

  // count tap200 for the search
  freq_count counter (
    .clk    (ref_clk),
    .rst_n  (loop_reset_n),
    .tap    (tap200),
    .run    (count_run),
    .window (count_window),
    .done   (count_done),
    .count  (count_value)
  );

  // detect lock once the loop is released
  lock_detect detector (
    .clk       (ref_clk),
    .rst_n     (detect_run),
    .phase_err (phase_err),
    .low       (low),
    .high      (high),
    .lock      (detect_lock),
    .loss      (detect_loss)
  );

  sequencer control (
    .clk          (ref_clk),
    .rst_n        (loop_reset_n),
    .enable       (enable_sync[1]),
    .low          (low_sync[1]),
    .high         (high_sync[1]),
    .lock         (detect_lock),
    .loss         (detect_loss),
    .count_run    (count_run),
    .count_window (count_window),
    .count_done   (count_done),
    .count_value  (count_value),
    .band         (band),
    .icp          (icp),
    .preset       (preset),
    .div16_rst    (div16_rst),
    .bias_en      (bias_en),
    .detect_run   (detect_run),
    .locked       (locked),
    .status       (search_status),
    .retries      (retries),
    .last_count   (last_count)
  );

  assign lock = locked;

  // calibrate only while locked
  trim_lms #(
    .PASS_LIMIT (PASS_LIMIT)
  ) calibration (
    .clk              (ref_clk),
    .rst_n            (ref_reset_n),
    .start            (cal_start && locked),
    .abort            (!locked),
    .window_req       (trim_window_req),
    .window_long      (trim_window_long),
    .window_ready     (window_ready && grant == GRANT_TRIM),
    .high_counts      (high_counts),
    .diff_counts      (diff_counts),
    .invalid_count    (invalid_count),
    .cap_codes        (cap_codes),
    .delay_codes      (delay_codes),
    .busy             (cal_busy),
    .done             (cal_done),
    .failed           (cal_failed),
    .monitor_flagged  (monitor_flagged),
    .delay_saturated  (delay_saturated),
    .pair_saturated   (pair_saturated)
  );

  // share the counters between calibration and register requests
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      grant        <= GRANT_NONE;
      soft_pending <= 1'b0;
      counts_valid <= 1'b0;
    end else begin
      if (bist_start) soft_pending <= 1'b1;

      case (grant)
        GRANT_NONE:
          if (trim_window_req) begin
            grant        <= GRANT_TRIM;
            counts_valid <= 1'b0;
          end else if (soft_pending) begin
            grant        <= GRANT_SOFT;
            counts_valid <= 1'b0;
          end

        default:
          if (window_ready) begin
            if (grant == GRANT_SOFT) soft_pending <= 1'b0;
            counts_valid <= 1'b1;
            grant        <= GRANT_NONE;
          end
      endcase
    end

  bist_count #(
    .LOG_SHORT (LOG_SHORT),
    .LOG_LONG  (LOG_LONG)
  ) monitor (
    .ring_clk      (ring_clk),
    .ring_rst_n    (ring_reset_n),
    .s             (s),
    .dither_en     (dither_en),
    .dither        (dither),
    .rot           (rot),
    .clk           (ref_clk),
    .rst_n         (ref_reset_n),
    .window_req    (grant != GRANT_NONE),
    .window_long   (grant == GRANT_TRIM ? trim_window_long : bist_long),
    .window_ready  (window_ready),
    .busy          (bist_busy),
    .high_counts   (high_counts),
    .diff_counts   (diff_counts),
    .invalid_count (invalid_count)
  );

  // drive the trim codes from calibration or the override
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      trim  <= CAP_RESET;
      dtrim <= DELAY_RESET;
    end else begin
      trim  <= code_override ? cap_override : cap_codes;
      dtrim <= code_override ? delay_override : delay_codes;
    end

  regs registers (
    .clk              (ref_clk),
    .rst_n            (ref_reset_n),
    .reg_addr         (reg_addr),
    .reg_write        (reg_write),
    .reg_wdata        (reg_wdata),
    .reg_rdata        (reg_rdata),
    .cal_start        (cal_start),
    .bist_start       (bist_start),
    .bist_long        (bist_long),
    .code_override    (code_override),
    .dither_en        (dither_en),
    .cap_override     (cap_override),
    .delay_override   (delay_override),
    .lock             (locked),
    .cal_busy         (cal_busy),
    .cal_done         (cal_done),
    .cal_failed       (cal_failed),
    .monitor_flagged  (monitor_flagged),
    .counts_valid     (counts_valid),
    .bist_busy        (bist_busy),
    .search_status    (search_status),
    .retries          (retries),
    .delay_saturated  (delay_saturated),
    .pair_saturated   (pair_saturated),
    .band             (band),
    .icp              (icp),
    .last_count       (last_count),
    .trim             (trim),
    .dtrim            (dtrim),
    .high_counts      (high_counts),
    .diff_counts      (diff_counts),
    .invalid_count    (invalid_count)
  );

endmodule
