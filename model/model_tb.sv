// Conversion-gain testbench of the real-number model: a sine from 50 ohm and the quadrature LO.
`timescale 1ns / 1fs

module model_tb;

  localparam real PI = 3.14159265358979;
  localparam real T_LO = 1.0 / 1.2;             // ns

  real        vdd = 1.2;
  real        rf_in = 0.0;
  logic       lo_0, lo_90, lo_180, lo_270;
  logic       trim_clk = 1'b1;                  // latch held in reset
  logic       c5 = 1'b1, c4 = 1'b0, c3 = 1'b0, c2 = 1'b0, c1 = 1'b0, c0 = 1'b0;
  logic       settle = 1'b1;                    // mid-scale code, settled
  logic       comp;
  real        if_p, if_n, idd, i_in_excess;

  spire_mix_rnm dut (.*);

`ifdef MODEL_PARAMS
  `include "model_params.svh"
`endif

  // RUN SETTINGS
  real    emf_amplitude = 6.325e-3;             // -40 dBm available from 50 ohm
  real    f_rf = 2.425e9;
  real    t_stop = 60.0;                        // ns
  real    t_record = 18.0;                      // ns
  string  record = "model.dat";
  integer file;

  initial begin
    if ($value$plusargs("vdd=%f", vdd)) ;
    if ($value$plusargs("emf=%f", emf_amplitude)) ;
    if ($value$plusargs("f_rf=%f", f_rf)) ;
    if ($value$plusargs("stop=%f", t_stop)) ;
    if ($value$plusargs("record_from=%f", t_record)) ;
    if ($value$plusargs("record=%s", record)) ;
  end

  // LO
  quadrature_lo #(.PERIOD_NS(T_LO)) lo (.lo_0, .lo_90, .lo_180, .lo_270);

  // RF SOURCE
  // 50 ohm into the model's input admittance and its large-signal excess,
  // integrated at the model's step
  real emf, t_s, tau_in, v_target, decay;
  real idd_sum = 0.0;
  integer idd_count = 0;
  initial begin
    file = $fopen(record, "w");
    if (file == 0) begin
      $display("model_tb: cannot open %s", record);
      $finish(1);
    end
    $fwrite(file, "time v(rf_in) v(if_p) v(if_n) idd\n");
    tau_in = dut.c_in_f / (1.0 / 50.0 + dut.g_in_s);
    decay = $exp(-dut.t_step_s / tau_in);
    while ($realtime < t_stop) begin
      #(dut.t_step_s * 1e9);
      t_s = $realtime * 1e-9;
      emf = emf_amplitude * $sin(2.0 * PI * f_rf * t_s);
      v_target = (emf - 50.0 * i_in_excess) / (1.0 + 50.0 * dut.g_in_s);
      rf_in = v_target + (rf_in - v_target) * decay;
      if ($realtime >= t_record) begin
        $fwrite(file, "%.6e %.9e %.9e %.9e %.6e\n", t_s, rf_in, if_p, if_n, idd);
        idd_sum = idd_sum + idd;
        idd_count = idd_count + 1;
      end
    end
    $fclose(file);
    $display("model_idd_ma = %.4f", 1e3 * idd_sum / idd_count);
    $display("model_s11_db = %.3f", dut.s11_db(f_rf));
    $finish;
  end

endmodule
