// asar8 and asar10 real-number model

`timescale 1ns / 1ps

module asar8_model #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             pd,
    input  logic             res,
    input  real              vin,
    output logic [WIDTH-1:0] data,
    output logic             eoc
);

  // The logic captures comp at the rising edge and the delayed latch clock resets it
  // this long after; the comp_hold row keeps the converter's own figure above it.
  localparam real COMP_HOLD_NS = 1.0;
  localparam logic [7:0] SAMPLING_CODE = 8'h80;
  localparam int EXTRA_BITS = WIDTH - 8;
  localparam int PARAMETER_COUNT = 25;
  localparam logic [PARAMETER_COUNT-1:0] NEEDED = EXTRA_BITS > 0 ? '1 : 25'h07F_FFFF;

  // Block-run parameters
  real vref_v;
  real weight_lsb[0:7];
  real y_lsb;
  real pedestal_mv[0:8];
  real lsb1_weight_lsb;
  real lsb0_weight_lsb;
  real offset_mv;
  real noise_mv;
  real delay_1mv_ns;
  real tau_ns;
  integer seed;

  // Analog state
  real lsb;
  real held;
  real z;
  real y;
  real y_drop_lsb;
  real overdrive;
  real delay_ns;
  real last_rise_ns;
  real period_ns;
  logic comp;
  logic decision;
  integer metastable_count;

  // Control logic
  logic             sample;
  logic             reset_ref;
  logic [WIDTH-1:0] ref_on;
  logic [WIDTH-1:0] gnd;
  logic             latch;

  sar_logic #(
      .WIDTH(WIDTH)
  ) control (
      .clk(clk),
      .pd(pd),
      .comp(comp),
      .res(res),
      .sample(sample),
      .reset_ref(reset_ref),
      .ref_on(ref_on),
      .gnd(gnd),
      .latch(latch),
      .data(data),
      .eoc(eoc)
  );

  // Read the parameter file
  initial begin : read_parameters
    string path;
    integer file;
    integer status;
    reg [PARAMETER_COUNT-1:0] seen;
    integer index;
    reg [8*64-1:0] name;
    reg [8*256-1:0] line;
    real value;

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=PATH given");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %0s", path);
    seen = 0;
    while (!$feof(file)) begin
      line = 0;
      status = $fgets(line, file);
      name = 0;
      status = $sscanf(line, "%s = %f", name, value);
      if (status == 2) begin
        if (name == "vref_v") begin vref_v = value; seen[0] = 1'b1; end
        if (name == "y_lsb") begin y_lsb = value; seen[1] = 1'b1; end
        if (name == "offset_mv") begin offset_mv = value; seen[2] = 1'b1; end
        if (name == "noise_mv") begin noise_mv = value; seen[3] = 1'b1; end
        if (name == "delay_1mv_ns") begin delay_1mv_ns = value; seen[4] = 1'b1; end
        if (name == "tau_ns") begin tau_ns = value; seen[5] = 1'b1; end
        for (index = 0; index < 8; index++)
          if (name == {"weight", 8'h30 + 8'(index), "_lsb"}) begin
            weight_lsb[index] = value;
            seen[6 + index] = 1'b1;
          end
        for (index = 0; index < 9; index++)
          if (name == {"pedestal_0v", 8'h30 + 8'(index), "_mv"}) begin
            pedestal_mv[index] = value;
            seen[14 + index] = 1'b1;
          end
        if (name == "lsb1_weight_lsb") begin lsb1_weight_lsb = value; seen[23] = 1'b1; end
        if (name == "lsb0_weight_lsb") begin lsb0_weight_lsb = value; seen[24] = 1'b1; end
      end
    end
    $fclose(file);

    // Demand every parameter, the Y plates' weights only at more than 8 bits
    if ((seen & NEEDED) != NEEDED) $fatal(1, "%0s lacks model parameters (found mask %b)", path, seen);
    if (vref_v <= 0.0 || tau_ns <= 0.0 || noise_mv < 0.0) $fatal(1, "%0s: parameter out of range", path);
    lsb = vref_v / 256.0;
    $display("model: vref %.4f V, weights %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f LSB, Y %.3f LSB",
             vref_v, weight_lsb[7], weight_lsb[6], weight_lsb[5], weight_lsb[4],
             weight_lsb[3], weight_lsb[2], weight_lsb[1], weight_lsb[0], y_lsb);
    $display("model: offset %.4f mV, noise %.4f mV rms, delay %.3f ns at 1 mV, tau %.3f ns, seed %0d",
             offset_mv, noise_mv, delay_1mv_ns, tau_ns, seed);
    if (EXTRA_BITS > 0)
      $display("model: %0d bits, Y plates %.4f and %.4f LSB", WIDTH, lsb1_weight_lsb, lsb0_weight_lsb);
  end

  // Pedestal against VIN, linear between the nine points and held beyond them
  function automatic real pedestal(input real level);
    real position;
    integer index;
    position = level / 0.1;
    if (position <= 0.0) return 1e-3 * pedestal_mv[0];
    if (position >= 8.0) return 1e-3 * pedestal_mv[8];
    index = $rtoi(position);
    return 1e-3 * (pedestal_mv[index] + (position - index) * (pedestal_mv[index + 1] - pedestal_mv[index]));
  endfunction

  // Gaussian draw in volts from the seeded stream
  function automatic real noise_draw();
    if (noise_mv == 0.0) return 0.0;
    return 1e-9 * noise_mv * $dist_normal(seed, 0, 1000000);
  endfunction

  // Z: tracks VIN while sampling, then the held charge moved by DAC2's plates
  always @* begin
    z = sample ? vin : held;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      z = z + lsb * weight_lsb[bit_index]
                  * (real'(ref_on[EXTRA_BITS + bit_index]) - real'(SAMPLING_CODE[bit_index]));
  end

  // Y: grounded by the reset, then DAC1's MSB step, lowered by each Y plate at ground
  always @* begin
    y_drop_lsb = 0.0;
    if (EXTRA_BITS > 0)
      y_drop_lsb = (1.0 - real'(ref_on[1])) * lsb1_weight_lsb + (1.0 - real'(ref_on[0])) * lsb0_weight_lsb;
    y = (reset_ref || sample) ? 0.0 : lsb * (y_lsb - y_drop_lsb);
  end

  // Hold Z at the rising edge that clears F
  always @(negedge sample) held = vin + pedestal(vin);

  // Clock period for the decision time
  initial begin
    last_rise_ns = 0.0;
    period_ns = 0.0;
    metastable_count = 0;
    comp = 1'b1;
  end
  always @(posedge clk) begin
    period_ns = $realtime - last_rise_ns;
    last_rise_ns = $realtime;
  end

  // Decide when the latch fires; a decision not resolved by the next rising edge is a coin toss
  always @(posedge latch) begin
    overdrive = z - y - 1e-3 * offset_mv + noise_draw();
    delay_ns = delay_1mv_ns + tau_ns * $ln(1e-3 / ((overdrive < 0.0 ? -overdrive : overdrive) + 1e-30));
    if (delay_ns < 0.0) delay_ns = 0.0;
    decision = overdrive > 0.0;
    if (period_ns > 0.0 && delay_ns >= last_rise_ns + period_ns - $realtime) begin
      decision = $random(seed) & 1;
      metastable_count = metastable_count + 1;
      delay_ns = 0.5 * (last_rise_ns + period_ns - $realtime);
    end
    comp <= #(delay_ns) decision;
  end

  // Reset comp high after the capturing edge
  always @(negedge latch) comp <= #(COMP_HOLD_NS) 1'b1;

endmodule
