module mux4_xor (
    input  [3:0] data,
    input  [1:0] select,
    input        flip,
    output       out
);
  assign out = data[select] ^ flip;
endmodule
