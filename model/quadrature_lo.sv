// Quadrature LO for the model's testbenches: four 50% phases, one pair changing every quarter period.
`timescale 1ns / 1fs

module quadrature_lo #(
    parameter real PERIOD_NS = 1.0 / 1.2
) (
    output logic lo_0 = 1'b1,
    output logic lo_90 = 1'b0,
    output logic lo_180 = 1'b0,
    output logic lo_270 = 1'b1
);

  // Edges are placed from absolute time, so the phases do not drift. The first
  // edge is a quarter into the p0 pulse, as in the ngspice fixture.
  integer quarter = 0;

  initial begin
    forever begin
      #((PERIOD_NS / 8.0 + quarter * PERIOD_NS / 4.0) - $realtime);
      case (quarter % 4)
        0: begin lo_90 = 1'b1; lo_270 = 1'b0; end
        1: begin lo_0 = 1'b0; lo_180 = 1'b1; end
        2: begin lo_90 = 1'b0; lo_270 = 1'b1; end
        3: begin lo_0 = 1'b1; lo_180 = 1'b0; end
      endcase
      quarter = quarter + 1;
    end
  end

endmodule
