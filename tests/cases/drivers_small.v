// A netlist for tests/test_glitch_drivers.py written in the kit's cells (not synthesised): three
// registers of the seven kinds, their non-clock pins driven by a nand2_1, an inv_1, an input port
// and another register's Q.
module drivers_small (clk, a, b, rst_n, q);
  input clk;
  input a;
  input b;
  input rst_n;
  output q;
  wire n1;
  wire n2;
  wire q0;
  wire q1;
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__dfrtp_2 r0 (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q0));
  sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(clk), .D(n2), .Q(q1));
  sky130_fd_sc_hd__dlxbn_1 r2 (.GATE_N(n1), .D(q0), .Q(q), .Q_N());
endmodule
