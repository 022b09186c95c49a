// asar10 control logic top for the flow

`timescale 1ns / 1ps

module sar_logic10 (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    input  logic       res,
    output logic       sample,
    output logic       reset_ref,
    output logic [9:0] ref_on,
    output logic [9:0] gnd,
    output logic       latch,
    output logic [9:0] data,
    output logic       eoc
);

  sar_logic #(
      .WIDTH(10)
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

endmodule
