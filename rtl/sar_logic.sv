// asar8 and asar10 SAR control logic

`timescale 1ns / 1ps

module sar_logic #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             pd,
    input  logic             comp,
    input  logic             res,
    output logic             sample,
    output logic             reset_ref,
    output logic [WIDTH-1:0] ref_on,
    output logic [WIDTH-1:0] gnd,
    output logic             latch,
    output logic [WIDTH-1:0] data,
    output logic             eoc
);

  // State: flag F, counter K, shift register S
  localparam int COUNT_BITS = $clog2(WIDTH);
  logic                  sampling;
  logic [COUNT_BITS-1:0] layer;
  logic [WIDTH-1:0]      decisions;

  logic [WIDTH-1:0] shifted;
  assign shifted = {comp, decisions[WIDTH-1:1]};

  // The 8-bit branch is asar8's signed-off logic, which never reads res. Keep it
  // as it is: Yosys and ABC map even an equivalent rewrite to another netlist,
  // which would change the routed block inside the drawn asar8 macro.
  if (WIDTH == 8) begin : single_width

    // Sequence and output register
    always_ff @(posedge clk or posedge pd) begin
      if (pd) begin
        sampling  <= 1'b1;
        layer     <= '0;
        decisions <= '1;
        data      <= '0;
      end else if (sampling) begin
        decisions <= '1;
        if (layer == 7) begin
          sampling <= 1'b0;
          layer    <= '0;
        end else if (layer == 5) begin
          // Skip (1, 6) after power-down so that eoc never flags the reset code.
          layer <= 7;
        end else begin
          layer <= layer + 1'b1;
        end
      end else begin
        decisions <= shifted;
        if (layer == 7) begin
          // Load the code bit-reversed, with the last decision as its LSB
          data     <= {decisions[1], decisions[2], decisions[3], decisions[4],
                       decisions[5], decisions[6], decisions[7], comp};
          sampling <= 1'b1;
          layer    <= 6;
        end else begin
          layer <= layer + 1'b1;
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

  end else begin : dual_width

    // DAC2 takes the top eight plates, the Y plates of lsb_array the rest
    localparam int DAC_BITS = 8;
    localparam int Y_BITS = WIDTH - DAC_BITS;
    localparam logic [WIDTH-1:0] Y_PLATES = (1 << Y_BITS) - 1;

    // Mode M: full width, or 8 bits left-aligned, taken as F clears
    logic full_width;
    always_ff @(posedge clk or posedge pd) begin
      if (pd) full_width <= 1'b1;
      else if (sampling && layer == 7) full_width <= res;
    end

    // Last trial, and the code it completes read bit-reversed from S
    logic             last_trial;
    logic [WIDTH-1:0] code;
    assign last_trial = full_width ? layer == WIDTH - 1 : layer == DAC_BITS - 1;

    always_comb begin
      for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
        if (full_width)
          code[bit_index] = shifted[WIDTH - 1 - bit_index];
        else if (bit_index >= Y_BITS)
          code[bit_index] = shifted[WIDTH - 1 + Y_BITS - bit_index];
        else
          code[bit_index] = 1'b0;
      end
    end

    // Sequence and output register
    always_ff @(posedge clk or posedge pd) begin
      if (pd) begin
        sampling  <= 1'b1;
        layer     <= '0;
        decisions <= '1;
        data      <= '0;
      end else if (sampling) begin
        decisions <= '1;
        if (layer == 7) begin
          sampling <= 1'b0;
          layer    <= '0;
        end else if (layer == 5) begin
          layer <= 7;
        end else begin
          layer <= layer + 1'b1;
        end
      end else begin
        decisions <= shifted;
        if (last_trial) begin
          data     <= code;
          sampling <= 1'b1;
          layer    <= 6;
        end else begin
          layer <= layer + 1'b1;
        end
      end
    end

    // Decode the plate code, plate i tried in layer WIDTH - 1 - i
    // The Y plates rest at VREF and drop to ground for their trial, the opposite
    // sense to DAC2's plates, so they are decoded as DAC2's and flipped.
    logic [WIDTH-1:0] plates;
    always_comb begin
      if (sampling) begin
        plates = 1 << (WIDTH - 1);
      end else begin
        plates = '0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
          if (bit_index == WIDTH - 1 - layer)
            plates[bit_index] = 1'b1;
          else if (bit_index > WIDTH - 1 - layer)
            plates[bit_index] = ~decisions[2 * WIDTH - 1 - layer - bit_index];
        end
      end
    end
    assign ref_on = plates ^ Y_PLATES;

  end

  assign gnd       = ~ref_on;
  assign sample    = sampling;
  assign reset_ref = sampling & (layer != 7);
  assign eoc       = sampling & (layer == 6);
  assign latch     = ~(clk | sampling);

endmodule
