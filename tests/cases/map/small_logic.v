// Small combinational block for the mapping check of every written library.
module small_logic (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire d,
  output wire y,
  output wire z
);
  assign y = ~((a & b) | (c & ~d));
  assign z = a ^ d;
endmodule
