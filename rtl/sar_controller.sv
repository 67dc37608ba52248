// Sequencer, successive-approximation register and power-up offset refinement of the converter.
module sar_controller (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low
    input  logic       dec,         // comparator decision, captured at the rising edge
    output logic       cmp_en,
    output logic       samp,
    output logic       rst_top,
    output logic       purge,
    output logic       refine,
    output logic       coarse,      // coarse refinement steps
    output logic       hold_rst,
    output logic [8:0] dac_en,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] code,        // offset binary
    output logic       valid,
    output logic       ready
);

  // SEQUENCE CONSTANTS
  localparam logic [5:0] WarmupCycles  = 6'd48;
  localparam logic [5:0] CoarseCycles  = 6'd32;
  localparam logic [3:0] PurgeCycle    = 4'd0;
  localparam logic [3:0] FirstSample   = 4'd1;
  localparam logic [3:0] LastSample    = 4'd2;
  localparam logic [3:0] FirstDecision = 4'd3;
  localparam logic [3:0] FirstRelease  = 4'd4;
  localparam logic [3:0] LastRelease   = 4'd12;
  localparam logic [3:0] CodeCycle     = 4'd13;

  logic [5:0] warmup_count;         // refinement cycles started after reset
  logic [3:0] cycle;                // conversion cycle now running
  logic [8:0] decisions;            // decisions 9 to 1, oldest at the top
  logic [3:0] next_cycle;
  logic       in_conversion;

  assign next_cycle = cycle + 4'd1;
  assign in_conversion = ready || warmup_count == WarmupCycles;

  // STATE AND OUTPUT REGISTERS
  // Every output is a flop that changes at the rising edge only, so clk_cmp,
  // gated from the low clock phase by cmp_en, cannot glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warmup_count <= 6'd0;
      cycle        <= 4'd15;
      decisions    <= 9'd0;
      ready        <= 1'b0;
      hold_rst     <= 1'b1;
      rst_top      <= 1'b1;
      purge        <= 1'b1;
      samp         <= 1'b0;
      cmp_en       <= 1'b0;
      refine       <= 1'b0;
      coarse       <= 1'b1;
      dac_en       <= 9'd0;
      dac_p        <= 9'd0;
      dac_n        <= 9'd0;
      code         <= 10'd0;
      valid        <= 1'b0;
    end else if (!in_conversion) begin
      // power-up refinement
      warmup_count <= warmup_count + 6'd1;
      hold_rst     <= 1'b0;
      rst_top      <= 1'b1;
      purge        <= 1'b0;
      cmp_en       <= 1'b1;
      refine       <= 1'b1;
      coarse       <= warmup_count < CoarseCycles;
    end else begin
      ready    <= 1'b1;
      hold_rst <= 1'b0;
      coarse   <= 1'b0;
      cycle    <= next_cycle;
      samp     <= next_cycle == FirstSample || next_cycle == LastSample;
      rst_top  <= next_cycle == PurgeCycle || next_cycle >= CodeCycle;
      purge    <= next_cycle == PurgeCycle;
      cmp_en   <= next_cycle >= FirstDecision;
      refine   <= next_cycle >= CodeCycle;
      valid    <= next_cycle == CodeCycle;

      // bottom plates back to Vcom
      if (next_cycle == PurgeCycle) begin
        dac_en    <= 9'd0;
        dac_p     <= 9'd0;
        dac_n     <= 9'd0;
        decisions <= 9'd0;
      end

      // store the decision and release the next pair
      if (next_cycle >= FirstRelease && next_cycle <= LastRelease) begin
        decisions <= {decisions[7:0], dec};
        for (int i = 0; i < 9; i++) begin
          if (next_cycle == LastRelease - 4'(i)) begin
            dac_en[i] <= 1'b1;
            dac_p[i]  <= !dec;
            dac_n[i]  <= dec;
          end
        end
      end

      if (next_cycle == CodeCycle) code <= {decisions, dec};
    end
  end

endmodule
