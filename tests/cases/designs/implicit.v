module implicit (
    input  a,
    input  b,
    output y
);
  assign t = a ^ b;
  assign y = ~t;
endmodule
