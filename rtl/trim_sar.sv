// Successive-approximation search of the baseband offset trim code, with a pin override.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,            // trim_clk, rising edge
    input  logic       rst_n,
    input  logic       enable,
    input  logic       comp,           // 1 when if_p is above if_n
    input  logic       override_en,
    input  logic [5:0] override_code,
    output logic [5:0] code,
    output logic       done,
    output logic       settle          // half-LSB cell to if_p
);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    HOLD
  } state_t;

  state_t     state;
  logic [5:0] trial;
  logic [5:0] probe;                   // one-hot bit under test

  // SEARCH STATE MACHINE
  // comp is read only from the second rising edge that sees enable, so the latch's
  // power-up state and any decision made before enable never reach the code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      trial <= 6'b100000;
      probe <= 6'b100000;
    end else begin
      case (state)
        IDLE:   if (enable) state <= SEARCH;
        SEARCH: begin
          if (comp) trial <= (trial & ~probe) | (probe >> 1);
          else      trial <= trial | (probe >> 1);
          probe <= probe >> 1;
          if (probe[0]) state <= HOLD;
        end
        HOLD:   state <= HOLD;
        default: state <= IDLE;
      endcase
    end
  end

  // OUTPUTS
  assign done   = (state == HOLD);
  assign code   = override_en ? override_code : trial;
  assign settle = done | override_en;

endmodule
