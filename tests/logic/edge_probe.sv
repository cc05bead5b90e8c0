// Stand-in controller for the harness test: fixed codes, the loop closed after reset, every REF and FB4
// edge written to edges.txt in picoseconds

module edge_probe (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb4,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [3:0]  band,
  output logic [2:0]  trim,
  output logic        cp_en,
  output logic        force_en,
  output logic [1:0]  vsel,
  output logic        pon,
  output logic        lock
);

  integer edges;

  initial edges = $fopen("edges.txt", "w");

  always @(posedge ref_clk)
    $fdisplay(edges, "ref %.3f", $realtime);

  always @(fb4)
    $fdisplay(edges, "fb4 %.3f %0d", $realtime, fb4);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cp_en    <= 1'b0;
      force_en <= 1'b1;
      pon      <= 1'b0;
    end else begin
      cp_en    <= 1'b1;
      force_en <= 1'b0;
      pon      <= 1'b1;
    end

  assign band    = 4'd2;
  assign trim    = 3'd4;
  assign vsel    = 2'b00;
  assign lock    = 1'b0;
  assign prdata  = 16'd0;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;

endmodule
