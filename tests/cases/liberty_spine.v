// The design of the Liberty checks (utflip.liberty.flow, utflip.liberty.pathsim): two 4-bit operand
// registers loaded from the inputs every clock, and a 5-bit register of their sum. The longest
// register-to-register path runs from an operand register through the carry chain (a dozen
// inverter and NAND stages once mapped) to a sum register's D. Plain D flip-flops without reset
// or enable, no constant: it maps onto dfxtp_1, inv_1, nand2_1 (and buf_1) only. Every register
// of the sum's fan-in cone is loaded from an input port, so a stimulus of input vectors sets the
// launch state of any path (pathsim).
module liberty_spine (
    input clk,
    input [3:0] a,
    input [3:0] b,
    output reg [4:0] sum
);
  reg [3:0] ra;
  reg [3:0] rb;
  always @(posedge clk) begin
    ra <= a;
    rb <= b;
    sum <= ra + rb;
  end
endmodule
