// Self-checking testbench of the controller sequence against a simple comparator model.
`timescale 1ps / 1ps

module tb_sar_controller;

  localparam time Period = 31250;           // 32 MHz
  localparam time CheckDelay = 5000;        // after the rising edge, inside the high phase
  localparam time DecisionDelay = 6000;     // after the falling edge

  logic       clk = 1'b0;
  logic       rst_n;
  logic       dec = 1'b0;
  logic       cmp_en, samp, rst_top, purge, refine, coarse, hold_rst, valid, ready;
  logic [8:0] dac_en, dac_p, dac_n;
  logic [9:0] code;

  int  passed = 0;
  int  failed = 0;
  real input_lsb = 0.0;                     // differential input in LSB, -512 to 512

  sar_controller dut (.*);

  always #(Period / 2) clk = ~clk;

  // COMPARATOR MODEL
  // Merged switching: a released pair moves the difference down by its weight
  // when dac_n is high and up when dac_p is high.
  function automatic real residue();
    real difference = input_lsb;
    for (int i = 0; i < 9; i++)
      if (dac_en[i]) difference -= dac_n[i] ? real'(1 << i) : -real'(1 << i);
    return difference;
  endfunction

  always @(negedge clk)
    if (cmp_en) begin
      #(DecisionDelay);
      dec = residue() > 0.0;
    end

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps", what, $time);
    end
  endtask

  // Icarus gives $isunknown of a wide concatenation as 1 even when every bit
  // is known, so a reduction XOR finds the unknown bits instead.
  task automatic check_known();
    check((^{cmp_en, samp, rst_top, purge, refine, coarse, hold_rst, dac_en, dac_p, dac_n, code, valid, ready}) !== 1'bx,
          "no unknown output");
  endtask

  task automatic check_reset_state();
    check_known();
    check({hold_rst, rst_top, purge} == 3'b111, "hold_rst, rst_top and purge in reset");
    check({samp, cmp_en, refine, valid, ready} == 5'b0, "other controls low in reset");
    check(coarse == 1'b1, "coarse steps selected in reset");
    check(dac_en == 9'd0 && dac_p == 9'd0 && dac_n == 9'd0, "plates at Vcom in reset");
  endtask

  task automatic check_refinement(input int index);
    string where = $sformatf("refinement cycle %0d", index);
    check_known();
    check({rst_top, cmp_en, refine} == 3'b111, {where, " controls high"});
    check({samp, purge, hold_rst, valid, ready} == 5'b0, {where, " controls low"});
    check(dac_en == 9'd0, {where, " plates at Vcom"});
    check(coarse == (index < 32), {where, " coarse step"});
  endtask

  // Expected phase controls and released pairs of one conversion cycle.
  task automatic check_cycle(input int cycle);
    string      where = $sformatf("cycle %0d", cycle);
    logic [4:0] expected;
    logic [8:0] released;
    expected = {cycle == 1 || cycle == 2, cycle == 0 || cycle >= 13, cycle == 0, cycle >= 3, cycle >= 13};
    released = cycle <= 3 ? 9'd0 : cycle >= 13 ? 9'h1ff : ~((9'd1 << (12 - cycle)) - 9'd1);
    check_known();
    check({samp, rst_top, purge, cmp_en, refine} == expected, {where, " phase controls"});
    check(hold_rst == 1'b0, {where, " hold_rst low"});
    check(coarse == 1'b0, {where, " fine steps"});
    check(ready == 1'b1, {where, " ready high"});
    check(valid == (cycle == 13), {where, " valid"});
    check(dac_en == released, {where, " released pairs"});
    check((dac_p | dac_n) == dac_en && (dac_p & dac_n) == 9'd0, {where, " one reference per released plate"});
  endtask

  task automatic run_refinement();
    for (int index = 0; index < 48; index++) begin
      @(posedge clk);
      #(CheckDelay);
      check_refinement(index);
    end
  endtask

  task automatic convert(input real value);
    int expected_code;
    input_lsb = value;
    expected_code = $floor(value) + 512;
    for (int cycle = 0; cycle < 16; cycle++) begin
      @(posedge clk);
      #(CheckDelay);
      check_cycle(cycle);
      if (cycle == 13) begin
        check(code == 10'(expected_code), $sformatf("code %0d for %.2f LSB (expected %0d)", code, value, expected_code));
        check(dac_n == code[9:1], "final plates match the code");
      end
    end
  endtask

  // STIMULUS
  real inputs[10] = '{0.5, -0.5, 100.3, -200.7, 511.5, -511.5, 341.2, -1.2, 255.9, -256.1};

  initial begin
    rst_n = 1'b0;
    #(Period / 4);
    check_reset_state();
    repeat (3) @(posedge clk);
    #(CheckDelay);
    check_reset_state();

    // power-up
    @(negedge clk) rst_n = 1'b1;
    run_refinement();
    foreach (inputs[i]) convert(inputs[i]);

    // reset in the middle of a conversion
    input_lsb = 77.7;
    repeat (8) @(posedge clk);
    #(CheckDelay) rst_n = 1'b0;
    #1000;
    check_reset_state();
    repeat (2) @(posedge clk);
    #(CheckDelay);
    check_reset_state();
    @(negedge clk) rst_n = 1'b1;
    run_refinement();
    convert(77.7);
    check(code == 10'd589, "code held after the strobe");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller sequence check failed");
    $finish;
  end

endmodule
