`timescale 1ns / 1ps

module reset_test;
  reg clk_ctrl, rst_n, standby, fb_cnt, cmp_out, reg_we;
  reg [3:0] reg_addr;
  reg [7:0] reg_wdata;
  wire bias_en, ring_en, div_rst, hold, cp_en, locked, cal_fail;
  wire [3:0] band, preset;
  wire [7:0] reg_rdata;
  wire [26:0] outputs = {bias_en, ring_en, div_rst, band, preset, hold, cp_en, locked, cal_fail, reg_rdata};
  reg [26:0] unknown;
  reg clock_on, feedback_on;
  integer count, bit_index;

  rovphase_ctrl dut (
      .clk_ctrl(clk_ctrl), .rst_n(rst_n), .standby(standby), .fb_cnt(fb_cnt), .cmp_out(cmp_out),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
      .bias_en(bias_en), .ring_en(ring_en), .div_rst(div_rst), .band(band), .preset(preset),
      .hold(hold), .cp_en(cp_en), .locked(locked), .cal_fail(cal_fail), .reg_rdata(reg_rdata));

  always #6.4 if (clock_on) clk_ctrl = ~clk_ctrl;
  always #6.5 if (feedback_on) fb_cnt = ~fb_cnt;

  // every output bit that is X or Z at any check counts once
  task check;
    begin
      for (bit_index = 0; bit_index < 27; bit_index = bit_index + 1)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
    end
  endtask

  initial begin
    clock_on = 0;
    feedback_on = 0;
    unknown = 0;
    {clk_ctrl, rst_n, standby, fb_cnt, cmp_out, reg_we, reg_addr, reg_wdata} = {19{1'bx}};
    #50;

    // reset with every other input unknown, clock edges included
    rst_n = 0;
    #10 clk_ctrl = 1;
    #10 clk_ctrl = 1'bx;
    #10 fb_cnt = 1;
    #10 fb_cnt = 1'bx;
    #10 clk_ctrl = 0;
    #20;

    // defined inputs, then release
    {standby, cmp_out, reg_we, reg_addr, reg_wdata} = 0;
    clk_ctrl = 0;
    fb_cnt = 0;
    clock_on = 1;
    #40 rst_n = 1;
    #100 check;

    // through the bias wait into the search, then every register address
    feedback_on = 1;
    #2500 check;
    for (count = 0; count < 16; count = count + 1) begin
      reg_addr = count;
      #1 check;
    end
    #20000 check;

    count = 0;
    for (bit_index = 0; bit_index < 27; bit_index = bit_index + 1) count = count + unknown[bit_index];
    $display("unknown_outputs = %0d", count);
    $finish;
  end
endmodule
