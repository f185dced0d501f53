// Scalar ports for the SAR logic in the flow, named as in its SPICE level.
module ravix_sar_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic en0,
    output logic dac5, dac4, dac3, dac2, dac1, dac0,
    output logic code5, code4, code3, code2, code1, code0,
    output logic frame
);

  // The clock tree's cells and nets take the clock port's name, and a bit of a vector port
  // gives escaped names that the final SPEF no longer matches.
  ravix_sar core (
      .pins_in ({rst_n, cmp, clk}),
      .pins_out({frame, code5, code4, code3, code2, code1, code0,
                 dac5, dac4, dac3, dac2, dac1, dac0, en0})
  );

endmodule
