// Frame counter and 6-bit successive approximation register for the Ravix residue SAR.

module ravix_sar (
    input  logic [2:0]  pins_in,   // {rst_n, cmp, clk}
    output logic [13:0] pins_out   // {frame, code[5:0], dac[5:0], en0}
);

  logic       clk, cmp, rst_n;
  logic       reset_meta, reset_sync_n;
  logic [2:0] cycle;               // cycle now running, 7 while held in reset
  logic [5:0] trial;               // one-hot bit under test
  logic [5:0] dac, code, decided;
  logic       en0, frame;

  assign {rst_n, cmp, clk} = pins_in;
  assign pins_out = {frame, code, dac, en0};

  // RESET SYNCHRONISER
  // Assertion is asynchronous. Release passes two flops so that the first
  // frame starts on a whole clock cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // BIT DECISION
  // cmp = 1 means the DAC is above the residue, so the trial bit is cleared.
  assign decided = (cmp ? (dac & ~trial) : dac) | (trial >> 1);

  // FRAME SEQUENCE
  // Every register changes at the clock rise that starts the next cycle.
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      cycle <= 3'd7;
      trial <= 6'd0;
      dac   <= 6'd0;
      code  <= 6'd0;
      en0   <= 1'b0;
      frame <= 1'b0;
    end else begin
      cycle <= cycle + 3'd1;
      en0   <= (cycle == 3'd7);
      frame <= (cycle == 3'd6);

      case (cycle)
        3'd7: begin
          trial <= 6'd0;
          dac   <= 6'd0;
        end
        3'd0: begin
          trial <= 6'b100000;
          dac   <= 6'b100000;
        end
        default: begin
          trial <= trial >> 1;
          dac   <= decided;
          if (cycle == 3'd6)
            code <= decided;
        end
      endcase
    end
  end

endmodule
