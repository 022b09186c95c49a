// asar8 SAR control logic

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    output logic       sample,
    output logic       reset_ref,
    output logic [7:0] ref_on,
    output logic [7:0] gnd,
    output logic       latch,
    output logic [7:0] data,
    output logic       eoc
);

  // State: flag F, counter K, shift register S
  logic       sampling;
  logic [2:0] layer;
  logic [7:0] decisions;

  logic [7:0] shifted;
  assign shifted = {comp, decisions[7:1]};

  // Sequence and output register
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sampling  <= 1'b1;
      layer     <= 3'd0;
      decisions <= 8'hFF;
      data      <= 8'h00;
    end else if (sampling) begin
      decisions <= 8'hFF;
      if (layer == 3'd7) begin
        sampling <= 1'b0;
        layer    <= 3'd0;
      end else if (layer == 3'd5) begin
        // Skip (1, 6) after power-down so that eoc never flags the reset code.
        layer <= 3'd7;
      end else begin
        layer <= layer + 3'd1;
      end
    end else begin
      decisions <= shifted;
      if (layer == 3'd7) begin
        // Load the code bit-reversed, with the last decision as its LSB
        data     <= {decisions[1], decisions[2], decisions[3], decisions[4],
                     decisions[5], decisions[6], decisions[7], comp};
        sampling <= 1'b1;
        layer    <= 3'd6;
      end else begin
        layer <= layer + 3'd1;
      end
    end
  end

  // Decode DAC2 bottom-plate code
  always_comb begin
    if (sampling) begin
      ref_on = 8'h80;
    end else begin
      ref_on = 8'h00;
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        if (bit_index == 7 - layer)
          ref_on[bit_index] = 1'b1;
        else if (bit_index > 7 - layer)
          ref_on[bit_index] = ~decisions[15 - layer - bit_index];
      end
    end
  end

  assign gnd       = ~ref_on;
  assign sample    = sampling;
  assign reset_ref = sampling & (layer != 3'd7);
  assign eoc       = sampling & (layer == 3'd6);
  assign latch     = ~(clk | sampling);

endmodule
