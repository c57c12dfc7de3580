/* Two flip-flops and a gate in the form of the flow's synth netlist */

(* top =  1  *)
module sar_control(CLK, RST_N, D, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [1:0] D;
  wire [1:0] D;
  output [1:0] Q;
  wire [1:0] Q;
  wire \next[1] ;
  (* src = "rtl/sar_control.sv:1.1-1.2" *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .CLK(CLK),
    .D(D[0]),
    .Q(Q[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(D[1]),
    .B(Q[0]),
    .Y(\next[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFF_PN0_  (
    .CLK(CLK),
    .D(\next[1] ),
    .Q(Q[1]),
    .RESET_B(RST_N)
  );
endmodule
