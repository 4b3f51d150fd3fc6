// noatak_ctrl reset test

`timescale 1ns / 1ps

module reset_test;

  localparam int OUTPUT_BITS = 133;

  logic         ref_clk = 1'b0;
  logic         ring_clk = 1'b0;
  logic         tap200 = 1'b0;
  logic         rst_n = 1'b1;
  logic         enable = 1'b0;
  logic         phase_err = 1'b1;
  logic         low = 1'b0;
  logic         high = 1'b0;
  logic [7:0]   s = 8'h0f;
  logic [5:0]   reg_addr = '0;
  logic         reg_write = 1'b0;
  logic [31:0]  reg_wdata = '0;

  logic [31:0]  reg_rdata;
  logic [3:0]   band;
  logic [1:0]   icp;
  logic         preset;
  logic         div16_rst;
  logic         bias_en;
  logic [31:0]  trim;
  logic [47:0]  dtrim;
  logic         ring_en;
  logic [1:0]   dither;
  logic [7:0]   rot;
  logic         lock;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  logic                   checking = 1'b0;
  int                     samples = 0;
  int                     count;

  noatak_ctrl dut (.*);

  assign outputs = {reg_rdata, band, icp, preset, div16_rst, bias_en, trim, dtrim, ring_en,
                    dither, rot, lock};

  // clocks: reference 100 MHz, ring 89.7 MHz, tap 200 MHz
  always #5     ref_clk = ~ref_clk;
  always #5.574 ring_clk = ~ring_clk;
  always #2.5   tap200 = ~tap200;

  // record every output bit that is ever x or z once reset is asserted
  initial unknown = '0;

  always @(negedge ref_clk)
    if (checking) begin
      samples++;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    end

  // walk the register map so reg_rdata shows every address
  always @(negedge ref_clk)
    if (checking) reg_addr <= reg_addr + 1'b1;

  initial begin
    $display("reset_test: assert reset");
    #2 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (20) @(posedge ref_clk);

    $display("reset_test: release reset, enable low");
    rst_n = 1'b1;
    repeat (200) @(posedge ref_clk);

    $display("reset_test: enable");
    enable = 1'b1;
    repeat (400) @(posedge ref_clk);

    $display("reset_test: reset again while running");
    rst_n = 1'b0;
    repeat (20) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (100) @(posedge ref_clk);

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i]) count++;
    $display("reset_test: %0d samples of %0d output bits", samples, OUTPUT_BITS);
    if (count != 0) $display("reset_test: unknown bits %b", unknown);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
