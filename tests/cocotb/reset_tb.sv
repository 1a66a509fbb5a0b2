// Reset test of pll_ctrl in Icarus: every output known under reset and after it
`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk, fb_clk, rst_n, sleep, early, late, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [1:0] range;
  logic [3:0] icp, ndiv;
  logic       cp_en, clamp, hold, osc_en, div_rst_n, pfd_rst, buf_en, lock, lol, cal_fail;

  pll_ctrl dut (.*);

  integer unknowns = 0;
  integer checks = 0;

  task automatic check(input string phase);
    logic [40:0] outputs;
    outputs = {reg_rdata, band, range, icp, ndiv, cp_en, clamp, hold, osc_en, div_rst_n, pfd_rst, buf_en,
               lock, lol, cal_fail};
    checks = checks + 1;
    for (int bit_index = 0; bit_index < 41; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknowns = unknowns + 1;
        if (unknowns <= 10) $display("unknown output bit %0d %s at %0t", bit_index, phase, $time);
      end
    end
  endtask

  // clocks at X until started, fb_clk unrelated to ref_clk
  logic clocks_on = 1'b0;
  always #2 if (clocks_on) ref_clk = !ref_clk;
  always #1.7 if (clocks_on) fb_clk = !fb_clk;

  task automatic cycles(input integer count, input string phase);
    repeat (count) begin
      @(posedge ref_clk);
      #0.3 check(phase);
      @(negedge ref_clk);
      #0.3 check(phase);
    end
  endtask

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  initial begin
    // reset asserted with every other input unknown, clocks stopped at X
    {ref_clk, fb_clk, sleep, early, late, reg_we, reg_addr, reg_wdata} = 'x;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1 check("in reset, inputs X");

    // clocks running, data still X
    ref_clk = 1'b0;
    fb_clk = 1'b0;
    clocks_on = 1'b1;
    cycles(10, "in reset, clocks running, data X");

    // inputs driven, reset still low
    {sleep, early, late, reg_we, reg_addr, reg_wdata} = '0;
    cycles(5, "in reset, inputs driven");

    // released idle, then enabled in automatic and in manual mode, every register read
    rst_n = 1'b1;
    cycles(20, "after reset");
    write(3'd0, 8'h01);
    cycles(700, "after reset, automatic");
    write(3'd0, 8'h05);
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      cycles(1, "after reset, register reads");
    end
    cycles(100, "after reset, manual");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test finished");
    $finish;
  end

endmodule
