// Successive-approximation search of the baseband offset trim code, with a pin override.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,            // trim_clk, rising edge
    input  logic       rst_n,          // asynchronous
    input  logic       enable,         // asynchronous
    input  logic       comp,           // 1 when if_p is above if_n
    input  logic       override_en,    // asynchronous
    input  logic [5:0] override_code,
    output logic [5:0] code,           // search result, valid while done is high
    output logic [5:0] dac,            // DAC drive
    output logic       done,
    output logic       settle          // half-LSB cell to if_p
);

  // One 3-bit step register holds both the state and the bit under test, and
  // every one of its eight values is a legal state. It must stay binary: the
  // flow synthesises without FSM extraction, because a one-hot recoding would
  // bring back illegal states.
  localparam logic [2:0] HOLD = 3'd6;
  localparam logic [2:0] IDLE = 3'd7;

  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic [1:0] override_sync;
  logic       enable_seen;             // enable_sync[1] one edge earlier
  logic       override_seen;           // override_sync[1] one edge earlier
  (* fsm_encoding = "none" *)
  logic [2:0] step;                    // 5 to 0: bit under test
  logic [5:0] trial;
  logic       reset_n;
  logic       overridden;
  logic       start;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // These clear on rst_n itself, so that they sample enable from the first
  // rising edge after its release while the rest waits for reset_n.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable_sync   <= 2'b00;
      override_sync <= 2'b00;
    end else begin
      enable_sync   <= {enable_sync[0], enable};
      override_sync <= {override_sync[0], override_en};
    end

  assign overridden = override_sync[1];

  // RELEASE DETECTOR
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) override_seen <= 1'b0;
    else          override_seen <= overridden;

  // A search starts on a rising edge of enable and on a release of the
  // override, whatever the level of enable. From IDLE it also starts whenever
  // enable is high, so that a step register upset into IDLE cannot stop a
  // search that enable asks for.
  assign start = (enable_sync[1] && (!enable_seen || step == IDLE)) || (override_seen && !overridden);

  // SEARCH
  // The DAC holds the start code from the start edge to the first decision,
  // so the StrongARM's evaluation on the falling edge in between sees it.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable_seen <= 1'b0;
      step        <= IDLE;
      trial       <= 6'b100000;
    end else begin
      enable_seen <= enable_sync[1];
      if (overridden) begin
        step <= IDLE;
      end else if (start) begin
        step  <= 3'd5;
        trial <= 6'b100000;
      end else begin
        case (step)
          IDLE, HOLD: ;
          default: begin
            trial[step] <= ~comp;
            if (step == 3'd0) begin
              step <= HOLD;
            end else begin
              trial[step - 3'd1] <= 1'b1;
              step <= step - 3'd1;
            end
          end
        endcase
      end
    end

  // OUTPUTS
  assign code   = trial;
  assign done   = (step == HOLD) && !overridden;
  assign dac    = overridden ? override_code : trial;
  assign settle = done | overridden;

endmodule
