// Small NAND and inverter logic for mapping onto the toy Liberty library.
module toy_logic (
  input  a,
  input  b,
  input  c,
  input  d,
  output y,
  output z
);
  wire ab_n = ~(a & b);
  wire cd_n = ~(c & d);

  assign y = ~(ab_n & cd_n);
  assign z = ~(~(ab_n & c) & ~d);
endmodule
