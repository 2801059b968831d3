// Reset test of trim_sar: every output must be known while and after reset is asserted.
`timescale 1ns / 1ps

module trim_sar_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       enable = 1'bx;
  logic       comp = 1'bx;
  logic       override_en = 1'b0;
  logic [5:0] override_code = 6'bxxxxxx;
  logic [5:0] code;
  logic       done;
  logic       settle;
  integer     unknown = 0;

  trim_sar dut (.*);

  always #10 clk = ~clk;

  task automatic check(input string when);
    if ($isunknown(code) || $isunknown(done) || $isunknown(settle)) begin
      unknown = unknown + 1;
      $display("unknown output %s: code=%b done=%b settle=%b", when, code, done, settle);
    end
  endtask

  // RESET SEQUENCE
  // rst_n, comp, enable and override_code start unknown, as they can at power-up.
  initial begin
    #1 rst_n = 1'b0;
    #1 check("with reset asserted before any clock");
    repeat (3) @(posedge clk);
    #1 check("with reset asserted after clocks");
    enable = 1'b0;
    #5 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check("after reset");
    if (code !== 6'b100000 || done !== 1'b0 || settle !== 1'b0) begin
      unknown = unknown + 1;
      $display("wrong reset state: code=%b done=%b settle=%b", code, done, settle);
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
