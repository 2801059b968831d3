// Offset-trim testbench of the real-number model with the SAR, one search for each line of a case file.
`timescale 1ns / 1fs

module model_trim_tb;

  localparam real T_LO = 1.0 / 1.2;             // ns

  real        vdd = 1.2;
  real        rf_in = 0.0;                      // RF port terminated
  logic       lo_0, lo_90, lo_180, lo_270;
  logic       trim_clk = 1'b0;
  logic       rst_n;                            // unknown until the first case asserts it
  logic       enable = 1'b0;
  logic       comp;
  logic [5:0] code, dac;
  logic       done, settle;
  real        if_p, if_n, idd;

  spire_mix_rnm dut (
      .vdd, .rf_in, .lo_0, .lo_90, .lo_180, .lo_270, .trim_clk,
      .c5(dac[5]), .c4(dac[4]), .c3(dac[3]), .c2(dac[2]), .c1(dac[1]), .c0(dac[0]),
      .settle, .comp, .if_p, .if_n, .idd
  );

  trim_sar sar (
      .clk(trim_clk), .rst_n, .enable, .comp,
      .override_en(1'b0), .override_code(6'b000000),
      .code, .dac, .done, .settle
  );

`ifdef MODEL_PARAMS
  `include "model_params.svh"
`endif

  // LO
  quadrature_lo #(.PERIOD_NS(T_LO)) lo (.lo_0, .lo_90, .lo_180, .lo_270);

  // SEARCH SEQUENCE
  // As the transistor trim bench: trim_clk rises at 5 ns and every 20 ns, reset
  // is released and enable asserted at 2 ns, done rises at 165 ns, and the
  // residual is averaged from 170 to 190 ns. Each case starts 200 ns after the
  // last, from reset.
  localparam real CASE_NS = 200.0;
  string  cases = "cases.txt";
  string  results = "results.txt";
  integer case_file, result_file, fields, index;
  real    if_offset, comp_offset, start, before_sum, after_sum;
  integer before_count, after_count;
  logic   done_seen;

  initial begin
    if ($value$plusargs("vdd=%f", vdd)) ;
    if ($value$plusargs("cases=%s", cases)) ;
    if ($value$plusargs("results=%s", results)) ;
    case_file = $fopen(cases, "r");
    result_file = $fopen(results, "w");
    if (case_file == 0 || result_file == 0) begin
      $display("model_trim_tb: cannot open %s or %s", cases, results);
      $fatal(1);
    end
    $fwrite(result_file, "if_offset_v comp_offset_v offset_before_v offset_after_v code done\n");
    index = 0;
    while (!$feof(case_file)) begin
      fields = $fscanf(case_file, "%f %f\n", if_offset, comp_offset);
      if (fields != 2) begin
        if (!$feof(case_file)) begin
          $display("model_trim_tb: unreadable case line %0d", index + 1);
          $fatal(1);
        end
      end else begin
        run_case();
        index = index + 1;
      end
    end
    $fclose(result_file);
    $display("model_trim_cases = %0d", index);
    $finish;
  end

  task automatic run_case();
    start = $realtime;
    dut.if_offset_v = if_offset;
    dut.comp_offset_v = comp_offset;
    rst_n = 1'b0;
    enable = 1'b0;
    trim_clk = 1'b0;
    before_sum = 0.0;
    after_sum = 0.0;
    before_count = 0;
    after_count = 0;
    done_seen = 1'b0;
    fork
      begin
        #2.0;
        rst_n = 1'b1;
        enable = 1'b1;
      end
      begin
        #5.0;
        repeat (9) begin
          trim_clk = 1'b1;
          #10.0;
          trim_clk = 1'b0;
          #10.0;
        end
        trim_clk = 1'b1;
        #5.0;
      end
      while ($realtime - start < 190.0) begin
        #0.01;
        if ($realtime - start >= 54.5 && $realtime - start < 64.5) begin
          before_sum = before_sum + (if_p - if_n);
          before_count = before_count + 1;
        end
        if ($realtime - start >= 170.0) begin
          after_sum = after_sum + (if_p - if_n);
          after_count = after_count + 1;
          done_seen = done_seen | done;
        end
      end
    join
    $fwrite(result_file, "%.6e %.6e %.6e %.6e %0d %0d\n", if_offset, comp_offset,
            before_sum / before_count, after_sum / after_count, code, done_seen);
    #(CASE_NS - ($realtime - start));
  endtask

endmodule
