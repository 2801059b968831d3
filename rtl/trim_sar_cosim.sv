// Packs trim_sar's ports into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [10:0] pins_in,       // clk rst_n enable comp override_en override_code[5:0]
    output logic [13:0] pins_out       // dac[5:0] code[5:0] done settle
);

  trim_sar sar (
      .clk          (pins_in[10]),
      .rst_n        (pins_in[9]),
      .enable       (pins_in[8]),
      .comp         (pins_in[7]),
      .override_en  (pins_in[6]),
      .override_code(pins_in[5:0]),
      .dac          (pins_out[13:8]),
      .code         (pins_out[7:2]),
      .done         (pins_out[1]),
      .settle       (pins_out[0])
  );

endmodule
