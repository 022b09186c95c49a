// asar8 and asar10 control logic testbench

`timescale 1ns / 1ps

module logic_tb #(
    parameter int WIDTH = 8
);

  // Beyond 8 bits the bench also sweeps 8-bit mode, mixes the modes and wakes five times
  localparam int Y_BITS = WIDTH - 8;
  localparam real PERIOD_NS = 500.0;
  localparam real SETTLE_NS = 20.0;
  localparam int FIRST_CODE_EDGES = 15;
  localparam int CONVERSION_CYCLES = WIDTH + 2;
  localparam int CODES = 1 << WIDTH;
  localparam int SWEEP = CODES;
  localparam int SHORT_SWEEP = Y_BITS > 0 ? 256 : 0;
  localparam int MIXED = Y_BITS > 0 ? 48 : 0;
  localparam int AFTER_WAKE = 12;
  localparam int WAKES = Y_BITS > 0 ? 5 : 3;
  localparam int INPUTS = SWEEP + SHORT_SWEEP + MIXED + WAKES * AFTER_WAKE;
  localparam int REPORT_LIMIT = 20;
  localparam logic [WIDTH-1:0] SAMPLING_PLATES = (8'h80 << Y_BITS) | ((1 << Y_BITS) - 1);

  logic clk = 1'b0;
  logic pd;
  logic res = 1'b1;
  real vin = 0.0;
  logic [WIDTH-1:0] data;
  logic eoc;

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

  // Clock at 2 MHz, first rising edge at a quarter period, power-down asserted from the start
  initial #(PERIOD_NS / 2) forever #(PERIOD_NS / 2) clk = ~clk;
  initial #5 pd = 1'b1;

  // Results
  integer failures = 0;
  integer checks = 0;
  integer conversions = 0;
  integer wakes = 0;
  integer short_conversions = 0;
  integer codes_missing;
  integer short_codes_missing = 0;
  bit code_seen[0:CODES-1];
  bit short_code_seen[0:255];

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= REPORT_LIMIT) $display("logic: FAIL at %0.1f ns: %0s", $realtime, message);
    if (failures == REPORT_LIMIT) $display("logic: further failures are counted, not shown");
  endtask

  task automatic expect_bits(input string name, input logic [WIDTH-1:0] seen, input logic [WIDTH-1:0] wanted);
    checks = checks + 1;
    if (seen !== wanted) fail($sformatf("%0s is %b, expected %b", name, seen, wanted));
  endtask

  // Inputs: every code once in a scrambled order, then codes after each wake,
  // each placed a fifth, half or four fifths of an LSB above its threshold.
  // Beyond 8 bits every 8-bit code follows in 8-bit mode, then the two modes mix.
  // An 8-bit input sits 0.4 rather than half an LSB up, because half an 8-bit LSB
  // is a threshold of the full-width code.
  real lsb;
  real short_lsb;
  real inputs[0:INPUTS-1];
  bit planned_full[0:INPUTS-1];
  integer next_input = 0;

  function automatic real placed(input integer code, input integer index, input bit full);
    real fraction;
    case (index % 3)
      0: fraction = full || Y_BITS == 0 ? 0.5 : 0.4;
      1: fraction = 0.2;
      default: fraction = 0.8;
    endcase
    return (code + fraction) * (full ? lsb : short_lsb);
  endfunction

  initial begin
    integer mode_start;
    #1;
    short_lsb = adc.lsb;
    lsb = short_lsb / (1 << Y_BITS);
    if (!(lsb > 0.0)) $fatal(1, "logic: the model holds no LSB");
    for (int index = 0; index < SWEEP; index++) begin
      planned_full[index] = 1'b1;
      inputs[index] = placed((index * 167 + 89) % CODES, index, 1'b1);
    end
    for (int index = SWEEP; index < SWEEP + SHORT_SWEEP; index++) begin
      planned_full[index] = 1'b0;
      inputs[index] = placed((index * 97 + 31) % 256, index, 1'b0);
    end
    mode_start = SWEEP + SHORT_SWEEP;
    for (int index = mode_start; index < INPUTS; index++) begin
      planned_full[index] = Y_BITS == 0 || index % 3 != 1;
      inputs[index] = placed((index * 53 + 11) % (planned_full[index] ? CODES : 256), index, planned_full[index]);
    end
    vin = inputs[0];
    next_input = 1;
  end

  // Move to the next input once the present one is held
  always @(negedge adc.sample) begin
    if (!pd) begin
      #(SETTLE_NS);
      if (next_input < INPUTS) vin = inputs[next_input];
      next_input = next_input + 1;
    end
  end

  // Held inputs waiting for their code, with the mode M they are converted in
  logic full = 1'b1;
  real held[0:INPUTS-1];
  bit held_full[0:INPUTS-1];
  integer held_first = 0;
  integer held_last = 0;
  integer started = 0;

  always @(negedge adc.sample) begin
    if (!pd) begin
      held[held_last % INPUTS] = vin;
      held_full[held_last % INPUTS] = full;
      held_last = held_last + 1;
      started = started + 1;
    end
  end

  // Reference sequence of the flag F, the counter K and the mode M, with the decisions taken
  logic flag;
  logic [$clog2(WIDTH)-1:0] layer;
  logic [WIDTH-1:0] decided;
  logic loaded;
  logic [WIDTH-1:0] code_loaded;
  realtime edge_time;
  integer edges_since_release = 0;
  logic first_code_due = 1'b0;

  always @(posedge clk or posedge pd) begin
    loaded = 1'b0;
    if (pd) begin
      flag = 1'b1;
      layer = 0;
    end else begin
      edge_time = $realtime;
      edges_since_release = edges_since_release + 1;
      if (flag) begin
        if (layer == 7) begin
          flag = 1'b0;
          layer = 0;
          decided = '0;
          full = Y_BITS == 0 || res === 1'b1;
        end else if (layer == 5) begin
          layer = 7;
        end else begin
          layer = layer + 1;
        end
      end else begin
        decided[WIDTH - 1 - layer] = adc.comp;
        if (layer == (full ? WIDTH - 1 : 7)) begin
          loaded = 1'b1;
          code_loaded = decided;
          flag = 1'b1;
          layer = 6;
        end else begin
          layer = layer + 1;
        end
      end
    end
  end

  // Drop the conversion in flight at power-down
  realtime pd_time = 0.0;
  always @(posedge pd) begin
    pd_time = $realtime;
    held_first = held_last;
  end
  always @(negedge pd) begin
    edges_since_release = 0;
    first_code_due = 1'b1;
    wakes = wakes + 1;
  end

  // Plate code the architecture asks for in the present state
  // DAC2's plates rest at ground, go to VREF for their trial and end inverted;
  // the Y plates below them rest at VREF, go to ground for their trial and end
  // as the decision.
  function automatic logic [WIDTH-1:0] expected_plates();
    logic [WIDTH-1:0] plates;
    integer trial;
    if (pd || flag) return SAMPLING_PLATES;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      trial = WIDTH - 1 - bit_index;
      if (bit_index >= Y_BITS) plates[bit_index] = layer == trial ? 1'b1 : layer > trial ? ~decided[bit_index] : 1'b0;
      else plates[bit_index] = layer == trial ? 1'b0 : layer > trial ? decided[bit_index] : 1'b1;
    end
    return plates;
  endfunction

  // Record when data and the plate drives move
  realtime data_moved = 0.0;
  realtime plates_moved = 0.0;
  realtime last_check = 0.0;
  always @(data) data_moved = $realtime;
  always @(adc.ref_on or adc.gnd) plates_moved = $realtime;

  // Count latch evaluations; it must never fire while sampling or powered down
  integer evaluations = 0;
  always @(posedge adc.latch) begin
    evaluations = evaluations + 1;
    checks = checks + 1;
    if (pd || adc.sample) fail("latch fired while sampling or powered down");
  end

  // Check every output a settling time after each clock edge
  logic previous_eoc = 1'b0;
  always @(clk) begin
    #(SETTLE_NS);
    check_outputs(clk);
  end

  task automatic check_outputs(input logic high_phase);
    logic [WIDTH-1:0] plates;
    logic eoc_rose;
    plates = expected_plates();

    // Sequence outputs
    checks = checks + 4;
    if (adc.sample !== (pd || flag)) fail($sformatf("sample is %b", adc.sample));
    if (adc.reset_ref !== (pd || (flag && layer != 7))) fail($sformatf("reset_ref is %b", adc.reset_ref));
    if (eoc !== (!pd && flag && layer == 6)) fail($sformatf("eoc is %b", eoc));
    if (adc.latch !== (!high_phase && !pd && !flag)) fail($sformatf("latch is %b in the %0s phase",
                                                                 adc.latch, high_phase ? "high" : "low"));

    // Plate drives, the sampling code whenever F = 1
    expect_bits("ref", adc.ref_on, plates);
    expect_bits("gnd", adc.gnd, ~plates);
    expect_bits("gnd against ref", adc.gnd, ~adc.ref_on);

    // Outputs move only at a rising edge, data only at the one that raises eoc
    checks = checks + 2;
    if (plates_moved > last_check && plates_moved != edge_time && plates_moved != pd_time)
      fail("the plate drives moved between clock edges");
    if (data_moved > last_check && !(data_moved == pd_time || (data_moved == edge_time && loaded)))
      fail("data moved away from the edge that raises eoc");
    if (pd) expect_bits("data in power-down", data, '0);

    // First code after a wake, and every code
    eoc_rose = eoc === 1'b1 && previous_eoc !== 1'b1;
    if (high_phase && eoc_rose) begin
      if (first_code_due) begin
        checks = checks + 1;
        if (edges_since_release != FIRST_CODE_EDGES + (full ? Y_BITS : 0))
          fail($sformatf("first eoc %0d edges after power-down was released", edges_since_release));
        first_code_due = 1'b0;
      end else begin
        checks = checks + 1;
        if (evaluations != (full ? WIDTH : 8)) fail($sformatf("%0d latch evaluations in a conversion", evaluations));
      end
      check_code();
      evaluations = 0;
    end
    previous_eoc = eoc;
    last_check = $realtime;
    if (Y_BITS > 0 && high_phase && !pd) drive_res();
  endtask

  // Set RES for the next conversion, either in trial 5 or in the cycle before it
  // is read. Every fourth conversion first sees RES flip in trial 2, which the
  // search in progress must ignore.
  task automatic drive_res();
    if (flag && first_code_due) return;
    if (!flag && layer == 2 && started % 4 == 1) res = ~full;
    if ((!flag && layer == 5 && started % 3 != 0) || (flag && layer == 7 && started % 3 == 0))
      res = planned_full[(next_input - 1) % INPUTS];
  endtask

  task automatic check_code();
    integer wanted;
    bit held_at_full;
    if (held_first == held_last) begin
      fail("eoc rose with no input held");
      return;
    end
    held_at_full = held_full[held_first % INPUTS];
    if (held_at_full) wanted = $floor(held[held_first % INPUTS] / lsb);
    else wanted = $rtoi($floor(held[held_first % INPUTS] / short_lsb)) << Y_BITS;
    held_first = held_first + 1;
    conversions = conversions + 1;
    if (!held_at_full) short_conversions = short_conversions + 1;
    expect_bits("data", data, wanted[WIDTH-1:0]);
    expect_bits("data against the decisions", data, code_loaded);
    if (data === wanted[WIDTH-1:0]) begin
      if (held_at_full) code_seen[wanted] = 1'b1;
      else short_code_seen[wanted >> Y_BITS] = 1'b1;
    end
  endtask

  // Wait for a number of codes, bounded in clock cycles
  task automatic wait_codes(input integer count);
    integer target;
    integer cycles;
    target = conversions + count;
    cycles = 0;
    while (conversions < target && cycles < (count + 3) * CONVERSION_CYCLES) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    #(PERIOD_NS / 4);
    if (conversions < target) fail($sformatf("%0d of %0d codes arrived", count - target + conversions, count));
  endtask

  // Hold power-down for some cycles and release it ahead of a rising edge, in a given mode
  task automatic power_down(input integer cycles, input logic wake_full);
    pd = 1'b1;
    repeat (cycles) @(negedge clk);
    #(PERIOD_NS / 8);
    if (Y_BITS > 0) res = wake_full;
    pd = 1'b0;
  endtask

`ifdef GATES
  // Routed netlist beside the RTL, on the same clock, power-down and comparator
  logic gate_sample;
  logic gate_reset_ref;
  logic [WIDTH-1:0] gate_ref_on;
  logic [WIDTH-1:0] gate_gnd;
  logic gate_latch;
  logic [WIDTH-1:0] gate_data;
  logic gate_eoc;

  // asar8's routed logic has no res port
  if (Y_BITS == 0) begin : single_width_gates
    sar_logic_gates gates (
        .clk(clk),
        .pd(pd),
        .comp(adc.comp),
        .sample(gate_sample),
        .reset_ref(gate_reset_ref),
        .ref_on(gate_ref_on),
        .gnd(gate_gnd),
        .latch(gate_latch),
        .data(gate_data),
        .eoc(gate_eoc)
    );
  end else begin : dual_width_gates
    sar_logic_gates gates (
        .clk(clk),
        .pd(pd),
        .comp(adc.comp),
        .res(res),
        .sample(gate_sample),
        .reset_ref(gate_reset_ref),
        .ref_on(gate_ref_on),
        .gnd(gate_gnd),
        .latch(gate_latch),
        .data(gate_data),
        .eoc(gate_eoc)
    );
  end

  // Compare every output in each clock phase
  integer compared = 0;
  integer compared_low = 0;
  integer mismatches = 0;
  always @(clk) begin
    logic [3*WIDTH+3:0] rtl_outputs;
    logic [3*WIDTH+3:0] gate_outputs;
    #(SETTLE_NS);
    rtl_outputs = {adc.sample, adc.reset_ref, adc.ref_on, adc.gnd, adc.latch, data, eoc};
    gate_outputs = {gate_sample, gate_reset_ref, gate_ref_on, gate_gnd, gate_latch, gate_data, gate_eoc};
    compared = compared + 1;
    if (!clk) compared_low = compared_low + 1;
    if (gate_outputs !== rtl_outputs) begin
      mismatches = mismatches + 1;
      if (mismatches <= REPORT_LIMIT)
        $display("gates: MISMATCH at %0.1f ns, clock %b: RTL %b, routed %b", $realtime, clk, rtl_outputs, gate_outputs);
    end
  end
`endif

  // Power down in a given trial, or with eoc high for a negative trial
  task automatic power_down_in(input integer trial, input logic in_full, input integer cycles, input logic wake_full);
    if (trial < 0) begin
      wait (flag && layer == 6);
      #(PERIOD_NS / 5);
      $display("logic: power-down asserted at %0.1f ns, with eoc high", $realtime);
    end else begin
      wait (!flag && layer == trial && full == in_full);
      @(negedge clk);
      #(PERIOD_NS / 5);
      $display("logic: power-down asserted at %0.1f ns, in trial %0d%0s", $realtime, trial,
               Y_BITS == 0 ? "" : in_full ? " at full width" : " in 8-bit mode");
    end
    power_down(cycles, wake_full);
    wait_codes(AFTER_WAKE);
  endtask

  // Sequence
  initial begin
    $display("logic: %0d inputs, power-down released %0s times", INPUTS, WAKES == 3 ? "three" : "five");

    // Wake, then every code
    repeat (2) @(negedge clk);
    #(PERIOD_NS / 8);
    pd = 1'b0;
    wait_codes(SWEEP + SHORT_SWEEP + MIXED / 2 + AFTER_WAKE / 2);

    // Power down in the middle of a search and while eoc is high, waking in each mode
    if (Y_BITS == 0) begin
      power_down_in(3, 1'b1, 3, 1'b1);
      power_down_in(-1, 1'b1, 4, 1'b1);
    end else begin
      power_down_in(3, 1'b1, 3, 1'b1);
      power_down_in(8, 1'b1, 3, 1'b0);
      power_down_in(5, 1'b0, 2, 1'b1);
      power_down_in(-1, 1'b1, 4, 1'b0);
    end

    // Every code must have been converted
    codes_missing = 0;
    for (int code = 0; code < CODES; code++) if (!code_seen[code]) codes_missing = codes_missing + 1;
    checks = checks + 1;
    if (codes_missing) fail($sformatf("%0d codes never converted correctly", codes_missing));
    if (Y_BITS > 0) begin
      for (int code = 0; code < 256; code++) if (!short_code_seen[code]) short_codes_missing++;
      checks = checks + 1;
      if (short_codes_missing) fail($sformatf("%0d codes never converted correctly in 8-bit mode", short_codes_missing));
    end
    if (wakes != WAKES) fail($sformatf("%0d wakes", wakes));

    if (Y_BITS == 0)
      $display("logic: %0d conversions, %0d checks, %0d codes seen, %0d decisions in the metastable window",
               conversions, checks, CODES - codes_missing, adc.metastable_count);
    else
      $display("logic: %0d conversions, %0d of them in 8-bit mode, %0d checks, %0d of %0d codes seen, %0d of 256 in 8-bit mode, %0d decisions in the metastable window",
               conversions, short_conversions, checks, CODES - codes_missing, CODES, 256 - short_codes_missing,
               adc.metastable_count);
    if (failures == 0 && (checks < 10 * conversions || conversions < SWEEP)) $fatal(1, "logic: the checks did not run");
`ifdef GATES
    $display("gates: %0d half cycles compared, %0d of them with the clock low; the RTL checks counted %0d failures",
             compared, compared_low, failures);
    if (compared < 2 * (10 * conversions + Y_BITS * (conversions - short_conversions)))
      $fatal(1, "gates: too few cycles were compared");
    $display("mismatches = %0d", mismatches);
`else
    $display("failures = %0d", failures);
`endif
    $finish;
  end

endmodule

// Reset test: power-down alone must set every output while clock, comparator, RES and state are unknown
module logic_reset_tb #(
    parameter int WIDTH = 8
);

  localparam int OUTPUTS = 3 * WIDTH + 4;

  logic clk = 1'bx;
  logic pd = 1'bx;
  logic comp = 1'bx;
  logic res = 1'bx;
  logic sample;
  logic reset_ref;
  logic [WIDTH-1:0] ref_on;
  logic [WIDTH-1:0] gnd;
  logic latch;
  logic [WIDTH-1:0] data;
  logic eoc;

  sar_logic #(
      .WIDTH(WIDTH)
  ) dut (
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

  integer unknowns = 0;
  integer samples = 0;

  task automatic count_unknowns(input string when);
    logic [OUTPUTS-1:0] outputs;
    integer found;
    outputs = {sample, reset_ref, ref_on, gnd, latch, data, eoc};
    found = 0;
    for (int index = 0; index < OUTPUTS; index++) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
    if (found) $display("reset: %0d outputs unknown %0s: %b", found, when, outputs);
    unknowns = unknowns + found;
    samples = samples + 1;
  endtask

  // Assert power-down, then toggle the clock with the comparator still unknown
  initial begin
    #100 pd = 1'b1;
    #10 count_unknowns("with the clock unknown");
    repeat (4) begin
      #240 clk = 1'b1;
      #10 count_unknowns("after a rising edge");
      #240 clk = 1'b0;
      #10 count_unknowns("after a falling edge");
    end
    $display("reset: %0d output samples of %0d bits", samples, OUTPUTS);
    if (samples != 9) $fatal(1, "reset: the checks did not run");
    $display("reset_unknowns = %0d", unknowns);
  end

endmodule
