// Register block

module regs (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [5:0]   reg_addr,
  input  logic         reg_write,
  input  logic [31:0]  reg_wdata,
  output logic [31:0]  reg_rdata,

  output logic         cal_start,
  output logic         bist_start,
  output logic         bist_long,
  output logic         code_override,
  output logic         dither_en,
  output logic [31:0]  cap_override,
  output logic [47:0]  delay_override,

  input  logic         lock,
  input  logic         cal_busy,
  input  logic         cal_done,
  input  logic         cal_failed,
  input  logic         monitor_flagged,
  input  logic         counts_valid,
  input  logic         bist_busy,
  input  logic [3:0]   search_status,
  input  logic [2:0]   retries,
  input  logic [7:0]   delay_saturated,
  input  logic [3:0]   pair_saturated,
  input  logic [3:0]   band,
  input  logic [1:0]   icp,
  input  logic [11:0]  last_count,
  input  logic [31:0]  trim,
  input  logic [47:0]  dtrim,
  input  logic [183:0] high_counts,
  input  logic [183:0] diff_counts,
  input  logic [22:0]  invalid_count
);

  localparam logic [5:0] CONTROL         = 6'h00;
  localparam logic [5:0] STATUS          = 6'h01;
  localparam logic [5:0] SATURATION      = 6'h02;
  localparam logic [5:0] BAND            = 6'h03;
  localparam logic [5:0] CAP_OVERRIDE    = 6'h04;
  localparam logic [5:0] DELAY_OVERRIDE  = 6'h05;
  localparam logic [5:0] DELAY_HIGH      = 6'h06;
  localparam logic [5:0] TRIM            = 6'h07;
  localparam logic [5:0] DTRIM           = 6'h08;
  localparam logic [5:0] DTRIM_HIGH      = 6'h09;
  localparam logic [5:0] INVALID_COUNT   = 6'h0a;

  // put every code at its mid value (capacitor 8, delay 32)
  localparam logic [31:0] CAP_RESET   = 32'h8888_8888;
  localparam logic [47:0] DELAY_RESET = 48'h8208_2082_0820;

  logic [31:0] read_value;

  // take writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_start      <= 1'b0;
      bist_start     <= 1'b0;
      bist_long      <= 1'b0;
      code_override  <= 1'b0;
      dither_en      <= 1'b1;
      cap_override   <= CAP_RESET;
      delay_override <= DELAY_RESET;
    end else begin
      cal_start  <= 1'b0;
      bist_start <= 1'b0;

      if (reg_write)
        case (reg_addr)
          CONTROL: begin
            cal_start     <= reg_wdata[0];
            bist_start    <= reg_wdata[1];
            bist_long     <= reg_wdata[2];
            code_override <= reg_wdata[3];
            dither_en     <= reg_wdata[4];
          end
          CAP_OVERRIDE:   cap_override          <= reg_wdata;
          DELAY_OVERRIDE: delay_override[23:0]  <= reg_wdata[23:0];
          DELAY_HIGH:     delay_override[47:24] <= reg_wdata[23:0];
          default: ;
        endcase
    end

  // return reads one cycle after the address
  always_comb begin
    read_value = '0;
    case (reg_addr)
      CONTROL:         read_value = {27'b0, dither_en, code_override, bist_long, 2'b0};
      STATUS:          read_value = {17'b0, retries, search_status, 1'b0, monitor_flagged,
                                     bist_busy, counts_valid, cal_failed, cal_done, cal_busy,
                                     lock};
      SATURATION:      read_value = {20'b0, pair_saturated, delay_saturated};
      BAND:            read_value = {4'b0, last_count, 10'b0, icp, band};
      CAP_OVERRIDE:    read_value = cap_override;
      DELAY_OVERRIDE:  read_value = {8'b0, delay_override[23:0]};
      DELAY_HIGH:      read_value = {8'b0, delay_override[47:24]};
      TRIM:            read_value = trim;
      DTRIM:           read_value = {8'b0, dtrim[23:0]};
      DTRIM_HIGH:      read_value = {8'b0, dtrim[47:24]};
      INVALID_COUNT:   read_value = {9'b0, invalid_count};
      default:
        if (reg_addr[5:4] == 2'b01)
          read_value = reg_addr[3] ? {9'b0, diff_counts[23 * reg_addr[2:0] +: 23]}
                                   : {9'b0, high_counts[23 * reg_addr[2:0] +: 23]};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_value;

endmodule
