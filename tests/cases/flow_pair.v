// ----------------------------------------------------------------------------
// flow_pair.v : two registers in a row, for the flow measurement tests
// ----------------------------------------------------------------------------
module pair (
  input  clk,
  input  rst_n,
  input  d,
  output q
);

  wire middle;

  sg13g2_dfrbpq_1 first  (.CLK(clk), .D(d),      .RESET_B(rst_n), .Q(middle));
  sg13g2_dfrbpq_1 second (.CLK(clk), .D(middle), .RESET_B(rst_n), .Q(q));

endmodule
