// Reset test of the SAR logic in four-state simulation, counting unknown output bits after reset.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real PERIOD  = 50.0;   // ns
  localparam int  RESIDUE = 42;     // code that the comparator answers for

  logic        clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
  logic [13:0] pins_out;
  logic [5:0]  dac;
  bit          running = 1'b0;
  bit          watching = 1'b0;
  int          samples = 0, unknown_outputs = 0, first_unknown = -1;

  ravix_sar dut (.pins_in({rst_n, cmp, clk}), .pins_out(pins_out));

  assign dac = pins_out[6:1];

  always #(PERIOD / 2) if (running) clk = ~clk;

  // COMPARATOR
  // A real comparator always answers 0 or 1, so an unknown DAC word reads as 0.
  always @(posedge clk) begin
    #(0.6 * PERIOD);
    cmp = (dac > RESIDUE) === 1'b1;
  end

  // SAMPLING
  // Every output bit every 5 ns from the first assertion of reset on.
  always #5 if (watching) begin
    samples = samples + 1;
    for (int bit_index = 0; bit_index < 14; bit_index++)
      if (pins_out[bit_index] !== 1'b0 && pins_out[bit_index] !== 1'b1) begin
        unknown_outputs = unknown_outputs + 1;
        if (first_unknown < 0) begin
          first_unknown = bit_index;
          $display("UNKNOWN %0t ns: pins_out[%0d] is %b", $time, bit_index, pins_out[bit_index]);
        end
      end
  end

  initial begin
    // Power-up with the clock stopped, every register unknown
    #12 rst_n = 1'b0;
    #1 watching = 1'b1;
    #100;

    // Clock starts while reset is held
    running = 1'b1;
    repeat (3) @(posedge clk);
    #(0.7 * PERIOD) rst_n = 1'b1;
    repeat (3 + 3 * 8) @(posedge clk);

    // Reset again in the middle of a frame
    repeat (4) @(posedge clk);
    #(0.3 * PERIOD) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(0.7 * PERIOD) rst_n = 1'b1;
    repeat (3 + 2 * 8) @(posedge clk);

    $display("SUMMARY samples=%0d unknown_outputs=%0d", samples, unknown_outputs);
    $finish;
  end

endmodule
