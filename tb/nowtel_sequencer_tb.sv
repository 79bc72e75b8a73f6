// Self-checking testbench of the slot sequencer: slot table, calibration conversion, pd in mid-conversion.
`timescale 1ns / 1ps
module nowtel_sequencer_tb;

  localparam real HALF = 41.667;

  logic clk = 1'b0, pd = 1'b1, rst = 1'b0, sample = 1'b0;
  logic cal = 1'b0, vfix_pos = 1'b0, force_h = 1'b0, force_l = 1'b0;
  logic [3:0] cal_pos = '0;
  logic [7:0] enables1, enables2;
  logic cal_out, vfp, fh, fl, busy, valid;
  int failures = 0;
  int checks = 0;

  nowtel_sequencer dut (.*);

  always #(HALF) clk = ~clk;

  // EXPECTED SLOT TABLE
  function automatic logic [7:0] expected(input int slot, input bit calibrate, input bit first_b);
    logic [7:0] e = '0;
    if (slot < 0 || slot >= 22) e = 8'b0000_1110;
    else if (slot <= 9) e = first_b ? 8'b0100_1010 : 8'b1000_0110;
    else begin
      bit first_amplifies = (slot % 2) == 0;
      if (first_amplifies != first_b) e[5] = 1'b1;
      else e[4] = 1'b1;
      e[0] = calibrate && slot == 10;
    end
    return e;
  endfunction

  task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %b, want %b at %0t", what, got, want, $time);
    end
  endtask

  // An enable may change only while the phase that it gates is low; pd acts at once.
  logic [7:0] last1 = 'x, last2 = 'x;
  always @(enables1) begin
    if (clk === 1'b1 && !pd && !$isunknown(last1)) begin
      failures++;
      $display("FAIL enables1 changed while ph1 is high at %0t", $time);
    end
    last1 = enables1;
  end
  always @(enables2) begin
    if (clk === 1'b0 && !pd && !$isunknown(last2)) begin
      failures++;
      $display("FAIL enables2 changed while ph2 is high at %0t", $time);
    end
    last2 = enables2;
  end

  // Sample each half period's enables in its middle, where the phase that uses them is high.
  task automatic run_conversion(input bit calibrate, input bit [3:0] position, input bit positive);
    bit first_b = calibrate && !position[0];
    @(negedge clk);
    cal = calibrate;
    cal_pos = position;
    vfix_pos = positive;
    force_h = positive;
    force_l = 1'b1;
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    cal = 1'b0;
    @(posedge clk);
    for (int slot = 0; slot < 24; slot++) begin
      #(HALF / 2);
      if (slot % 2 == 0) check($sformatf("ph1 slot %0d", slot), enables1, expected(slot, calibrate, first_b));
      else check($sformatf("ph2 slot %0d", slot), enables2, expected(slot, calibrate, first_b));
      if (slot == 12) begin
        checks++;
        if (!busy || cal_out !== calibrate || vfp !== positive) begin
          failures++;
          $display("FAIL status in slot 12: busy %b cal %b vfp %b", busy, cal_out, vfp);
        end
      end
      #(HALF / 2);
    end
  endtask

  initial begin
    #(5 * HALF);
    pd = 1'b0;
    repeat (4) @(posedge clk);
    checks++;
    if (valid !== 1'b0 || busy !== 1'b0) begin
      failures++;
      $display("FAIL state after pd release: valid %b busy %b", valid, busy);
    end

    // NORMAL CONVERSION
    wait (clk == 1'b1);
    @(posedge clk);
    #1;
    run_conversion(1'b0, 4'd0, 1'b0);
    #(HALF);
    checks++;
    if (valid !== 1'b1) begin
      failures++;
      $display("FAIL valid not set after a whole conversion");
    end

    // BACK TO BACK: a strobe in period 10 starts the next conversion twelve periods after the first
    @(negedge clk);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    @(posedge clk);
    repeat (10) @(posedge clk);
    @(negedge clk);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    @(posedge clk);
    for (int slot = 0; slot < 24; slot++) begin
      #(HALF / 2);
      if (slot % 2 == 0) check($sformatf("back-to-back ph1 slot %0d", slot), enables1, expected(slot, 1'b0, 1'b0));
      else check($sformatf("back-to-back ph2 slot %0d", slot), enables2, expected(slot, 1'b0, 1'b0));
      checks++;
      if (busy !== 1'b1) begin
        failures++;
        $display("FAIL back-to-back conversion not busy in slot %0d", slot);
      end
      #(HALF / 2);
    end
    #(HALF);

    // CALIBRATION CONVERSIONS: even position on pair B, odd on pair A
    @(posedge clk);
    #1;
    run_conversion(1'b1, 4'd4, 1'b1);
    @(posedge clk);
    #1;
    run_conversion(1'b1, 4'd7, 1'b0);

    // PD IN S15: the interrupted conversion is abandoned and never flagged valid
    @(negedge clk);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    repeat (7) @(posedge clk);
    #(HALF + 5);
    pd = 1'b1;
    #2;
    checks++;
    if (valid !== 1'b0 || busy !== 1'b0 || enables1 !== 8'b0000_1110 || enables2 !== 8'b0000_1110) begin
      failures++;
      $display("FAIL pd in S15 did not abandon the conversion: valid %b busy %b", valid, busy);
    end
    #(20 * HALF);
    pd = 1'b0;
    repeat (30) @(posedge clk);
    checks++;
    if (valid !== 1'b0 || busy !== 1'b0) begin
      failures++;
      $display("FAIL stale conversion after pd release: valid %b busy %b", valid, busy);
    end
    @(posedge clk);
    #1;
    run_conversion(1'b0, 4'd0, 1'b0);
    #(HALF);
    checks++;
    if (valid !== 1'b1) begin
      failures++;
      $display("FAIL conversion after pd release not valid");
    end

    // RESET STROBE in mid-conversion
    @(negedge clk);
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk);
    rst = 1'b1;
    @(negedge clk);
    rst = 1'b0;
    #(2 * HALF);
    checks++;
    if (busy !== 1'b0 || valid !== 1'b0 || enables1 !== 8'b0000_1110) begin
      failures++;
      $display("FAIL rst did not stop the conversion");
    end

    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

  initial begin
    #100us;
    $fatal(1, "watchdog");
  end

endmodule
