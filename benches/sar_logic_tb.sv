// Self-checking testbench of the SAR logic against a reference model of its frame sequence.
`timescale 1ns / 1ps

// REFERENCE MODEL
// Counts clock rises from the release of reset. The first frame starts at the third rise,
// once the two synchroniser flops have passed the release.
module sar_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    output logic [13:0] expected    // {frame, code[5:0], dac[5:0], en0}
);

  int         rises;
  int         position;             // cycle of the frame, -1 before the first frame
  logic [5:0] value, code;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rises    = 0;
      position = -1;
      value    = 6'd0;
      code     = 6'd0;
    end else begin
      rises = rises + 1;
      if (rises >= 3)
        position = (rises - 3) % 8;

      // Decision on the bit tried in the cycle that has just ended
      if (position >= 2 && cmp)
        value[7 - position] = 1'b0;

      if (position == 0)
        value = 6'd0;
      else if (position <= 6)
        value[6 - position] = 1'b1;
      else
        code = value;
    end
  end

  assign expected = {position == 7, code, (position >= 1) ? value : 6'd0, position == 0};

endmodule


module sar_logic_tb;

  localparam real PERIOD = 50.0;    // ns, fs = 20 MHz
  localparam int  CODES  = 64;
  localparam int  SHOWN  = 20;      // failure lines printed before they are only counted

  logic        clk = 1'b0, rst_n = 1'b0, cmp = 1'b0;
  logic [13:0] pins_out, expected;
  logic [5:0]  dac, code;
  logic        en0, frame;

  int residue;                      // code of the residue that the comparator answers for
  int next_residue;
  int checks, failures, frames_checked, resets;
  bit [CODES-1:0] codes_seen;

  ravix_sar dut (.pins_in({rst_n, cmp, clk}), .pins_out(pins_out));
  sar_model model (.clk(clk), .rst_n(rst_n), .cmp(cmp), .expected(expected));

  assign {frame, code, dac, en0} = pins_out;

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // Decides in the second half of each cycle, as the SAR comparator does on p2, against the
  // residue that the array sampled in this frame's cycle 0.
  always @(posedge clk) begin
    #(0.6 * PERIOD);
    cmp = (dac > residue[5:0]) === 1'b1;
  end

  // RESIDUE OF EACH FRAME
  // Every code once, in an order that gives each code a different predecessor.
  always @(posedge clk) begin
    #1;
    if (model.position == 0) begin
      residue      = (37 * next_residue + 5) % CODES;
      next_residue = next_residue + 1;
    end
  end

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= SHOWN)
      $display("FAIL %0t ns: %s", $time, what);
  endtask

  task automatic compare(input string when);
    checks = checks + 1;
    if (pins_out !== expected)
      fail($sformatf("%s: outputs %b, model %b (frame code dac en0)", when, pins_out, expected));
  endtask

  // OUTPUT CHECKS
  // Early in the cycle and just before the next rise.
  always @(posedge clk) begin
    #(0.2 * PERIOD);
    compare("early");
    if (model.position == 7) begin
      frames_checked = frames_checked + 1;
      codes_seen[residue[5:0]] = 1'b1;
      if (code !== residue[5:0])
        fail($sformatf("code %0d for a residue at code %0d", code, residue));
    end
    #(0.7 * PERIOD);
    compare("late");
  end

  // RESET IN ONE CYCLE
  // Asserted at a given cycle of the frame, in the high or the low half of the clock, held for
  // more than a cycle and released in a low half.
  task automatic reset_in_cycle(input int cycle, input bit low_half);
    do @(posedge clk); while (model.position != cycle);
    #(low_half ? 0.7 * PERIOD : 0.2 * PERIOD);
    rst_n = 1'b0;
    #1;
    compare($sformatf("reset asserted in cycle %0d", cycle));
    resets = resets + 1;
    repeat (2) @(posedge clk);
    #(0.7 * PERIOD);
    rst_n = 1'b1;
    repeat (3 + 2 * 8) @(posedge clk);
  endtask

  initial begin
    checks = 0;
    failures = 0;
    frames_checked = 0;
    resets = 0;
    codes_seen = '0;
    next_residue = 0;
    residue = 0;

    repeat (2) @(posedge clk);
    #(0.7 * PERIOD);
    rst_n = 1'b1;

    // CODE SWEEP
    wait (next_residue == CODES);
    do @(posedge clk); while (model.position != 0);
    repeat (8) @(posedge clk);

    // RESET IN EVERY CYCLE
    for (int cycle = 0; cycle < 8; cycle++) begin
      reset_in_cycle(cycle, 1'b0);
      reset_in_cycle(cycle, 1'b1);
    end

    $display("SUMMARY checks=%0d failures=%0d frames=%0d codes=%0d resets=%0d",
             checks, failures, frames_checked, $countones(codes_seen), resets);
    $finish;
  end

endmodule
