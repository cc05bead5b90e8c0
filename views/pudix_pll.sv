// PUDIX as an SoC instantiates it: the controller and the analog macro's behavioural view

`timescale 1ps/1fs

module pudix_pll (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output wire         out,
  output logic        lock,
  output logic        irq
);

  supply1 vdd;
  supply0 vss;

  logic [3:0] band;
  logic [2:0] trim;
  logic       cp_en;
  logic       force_en;
  logic [1:0] vsel;
  logic       pon;
  wire        fb4;
  wire        div;

  pudix_ctrl ctrl (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .fb4     (fb4),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .band    (band),
    .trim    (trim),
    .cp_en   (cp_en),
    .force_en(force_en),
    .vsel    (vsel),
    .pon     (pon),
    .lock    (lock),
    .irq     (irq)
  );

  pudix_analog analog (
    .\ref  (ref_clk),
    .out   (out),
    .b0    (band[0]),
    .b1    (band[1]),
    .b2    (band[2]),
    .b3    (band[3]),
    .t0    (trim[0]),
    .t1    (trim[1]),
    .t2    (trim[2]),
    .cp_en (cp_en),
    .\force  (force_en),
    .vsel0 (vsel[0]),
    .vsel1 (vsel[1]),
    .pon   (pon),
    .fb4   (fb4),
    .div   (div),
    .vdd   (vdd),
    .vss   (vss)
  );

endmodule
