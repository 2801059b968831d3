// Reset test of trim_sar: known outputs and state from the first reset edge, and a full search after it.
`timescale 1ns / 1ps

module trim_sar_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       enable = 1'bx;
  logic       comp = 1'bx;
  logic       override_en = 1'bx;
  logic [5:0] override_code = 6'bxxxxxx;
  logic [5:0] code, dac;
  logic       done;
  logic       settle;

  trim_sar dut (.*);

  always #10 clk = ~clk;

  integer failures = 0;
  integer rises = 0;
  logic   watching = 1'b0;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20) $display("  FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // OUTPUT AND STATE MONITOR
  // Every output on each change, and the internal registers on both clock edges.
  // The reduction XOR is unknown if any bit is; Icarus's $isunknown of a
  // concatenation reports 1 for known bits.
  always @(code or dac or done or settle)
    if (watching) begin
      #0.001;
      if ((^{code, dac, done, settle}) === 1'bx)
        fail($sformatf("unknown output: code=%b dac=%b done=%b settle=%b", code, dac, done, settle));
    end

  always @(clk) begin
    #0.5;
    if (watching) begin
      if ((^{code, dac, done, settle}) === 1'bx)
        fail($sformatf("unknown output: code=%b dac=%b done=%b settle=%b", code, dac, done, settle));
      if ((^{dut.reset_sync, dut.enable_sync, dut.override_sync, dut.enable_seen, dut.override_seen, dut.step,
             dut.trial}) === 1'bx)
        fail($sformatf({"unknown state: reset_sync=%b enable_sync=%b override_sync=%b enable_seen=%b ",
                        "override_seen=%b step=%b trial=%b"}, dut.reset_sync, dut.enable_sync, dut.override_sync,
                       dut.enable_seen, dut.override_seen, dut.step, dut.trial));
    end
  end

  always @(posedge clk) rises = rises + 1;

  task automatic expect_idle(input string when);
    if (code !== 6'b100000 || dac !== 6'b100000 || done !== 1'b0 || settle !== 1'b0)
      fail($sformatf("%s: code=%b dac=%b done=%b settle=%b, expected 100000 100000 0 0",
                     when, code, dac, done, settle));
  endtask

  // SEARCH WITH A KNOWN DECISION PATTERN
  // enable rises 3 ns after a rising edge. Two edges synchronise it, the third
  // starts the search and clears done, and the six after that take the
  // decisions, so done must rise on the ninth edge and not before.
  task automatic search(input logic [5:0] decisions);
    integer first, k;
    @(posedge clk);
    #3 enable = 1'b1;
    first = rises;
    fork
      begin
        wait (rises == first + 3);
        for (k = 5; k >= 0; k = k - 1) begin
          @(negedge clk);
          #1 comp = decisions[k];
          @(posedge clk);
        end
      end
      while (rises < first + 9) begin
        @(posedge clk);
        #1;
        if (rises >= first + 3 && rises < first + 9 && done !== 1'b0)
          fail($sformatf("done=%b after %0d edges, during the search", done, rises - first));
      end
    join
    if (done !== 1'b1 || code !== ~decisions || dac !== ~decisions || settle !== 1'b1)
      fail($sformatf("after nine edges: done=%b code=%b dac=%b settle=%b, expected 1 %b %b 1",
                     done, code, dac, settle, ~decisions, ~decisions));

    // held while comp keeps toggling
    for (k = 0; k < 4; k = k + 1) begin
      @(negedge clk);
      #1 comp = ~comp;
      @(posedge clk);
      #1;
      if (done !== 1'b1 || code !== ~decisions)
        fail($sformatf("hold lost: done=%b code=%b", done, code));
    end
    @(negedge clk);
    enable = 1'b0;
  endtask

  // RESET SEQUENCE
  // Every input starts unknown, as it can at power-up.
  initial begin
    #3 rst_n = 1'b0;
    watching = 1'b1;
    #1 expect_idle("reset asserted before any clock");
    repeat (3) @(posedge clk);
    #1 expect_idle("reset asserted after clocks");
    enable = 1'b0;
    override_en = 1'b0;
    override_code = 6'b010101;
    comp = 1'b0;
    #4 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 expect_idle("after reset with enable low");

    search(6'b101100);
    search(6'b010011);

    // reset asserted in the middle of a search
    @(posedge clk);
    #3 enable = 1'b1;
    repeat (6) @(posedge clk);
    #4 rst_n = 1'b0;
    #1 expect_idle("reset asserted during a search");
    enable = 1'b0;
    repeat (2) @(posedge clk);
    #4 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 expect_idle("after the second reset");
    search(6'b111000);

    // The row's figure counts every failed check, an unknown or a wrong value.
    $display("unknown_outputs = %0d", failures);
    $finish;
  end

  initial begin
    #5000;
    $display("  FAIL time-out");
    $display("unknown_outputs = %0d", failures + 1);
    $finish;
  end

endmodule
