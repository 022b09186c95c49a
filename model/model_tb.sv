// asar8 and asar10 model stimulus

`timescale 1ns / 1ps

module model_tb #(
    parameter int WIDTH = 8
);

  localparam real PERIOD_NS = 500.0;
  localparam real RELEASE_NS = 1000.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic res = 1'b1;
  real vin = 0.0;
  logic [WIDTH-1:0] data;
  logic eoc;

  string inputs_path;
  string codes_path;
  integer inputs_file;
  integer codes_file;
  integer inputs_read = 0;
  integer codes_written = 0;
  integer conversions = 0;

  asar8_model #(
      .WIDTH(WIDTH)
  ) adc (
      .clk(clk),
      .pd(pd),
      .res(res),
      .vin(vin),
      .data(data),
      .eoc(eoc)
  );

  // Clock at 2 MHz, first rising edge at half a period
  initial #(PERIOD_NS / 2) forever #(PERIOD_NS / 2) clk = ~clk;

  // Read the next input, or count the inputs out
  task automatic next_input();
    real value;
    integer status;
    status = $fscanf(inputs_file, "%f", value);
    if (status == 1) begin
      vin = value;
      inputs_read = inputs_read + 1;
    end else if (!$feof(inputs_file)) begin
      $fatal(1, "%0s: input %0d is not a number", inputs_path, inputs_read + 1);
    end
  endtask

  // Open the files and release power-down half a cycle ahead of a rising edge
  initial begin
    integer resolution;
    if ($value$plusargs("res=%d", resolution)) begin
      if (resolution != 0 && resolution != 1) $fatal(1, "+res takes 0 or 1, not %0d", resolution);
      if (WIDTH == 8 && resolution == 0) $fatal(1, "+res=0 needs a WIDTH above 8");
      res = resolution[0];
    end
    if (WIDTH > 8)
      $display("model: %0d-bit logic, RES %b, codes on %0d bits", WIDTH, res, WIDTH);
    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "no +inputs=PATH given");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=PATH given");
    inputs_file = $fopen(inputs_path, "r");
    if (inputs_file == 0) $fatal(1, "cannot open %0s", inputs_path);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %0s", codes_path);
    next_input();
    if (inputs_read == 0) $fatal(1, "%0s holds no input", inputs_path);
    #(RELEASE_NS) pd = 1'b0;
  end

  // Move to the next input once the present one is held
  always @(negedge adc.sample) begin
    if (!pd) begin
      conversions = conversions + 1;
      next_input();
    end
  end

  // Write each code as eoc falls, a cycle after the output register loaded it
  always @(negedge eoc) begin
    if (!pd) begin
      $fdisplay(codes_file, "%0d", data);
      codes_written = codes_written + 1;
      if (codes_written == inputs_read) begin
        $fclose(codes_file);
        $display("model: %0d conversions, %0d decisions drawn in the metastable window",
                 codes_written, adc.metastable_count);
        $finish;
      end
    end
  end

endmodule
