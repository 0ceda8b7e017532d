// The design of the Liberty checks on a library with no flip-flop (utflip.liberty.designs): a half
// adder, the spine's (liberty_spine.v) lowest sum bit without its registers. Its carry a & b needs a
// NAND and an inverter; mapped onto a library of inv_1, buf_1 and nand2_1 (the plain netlist's three
// gates) it takes 4 inv_1 and 3 nand2_1. No register and no constant, so Yosys maps it onto the
// gates alone (ABC refuses a library of fewer than three gate types).
module liberty_comb (
    input a,
    input b,
    output s,
    output c
);
  assign s = a ^ b;
  assign c = a & b;
endmodule
