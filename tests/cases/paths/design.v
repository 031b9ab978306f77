// tampad: the whole timed paths of issue 38, each a kit flop -> the
// pad's c2p -> pad -> a top-level port (tampad.verify.path_design)
module tampad_paths (
  clk,
  d,
  rst_n,
  pad_Out4mA,
  pad_Out16mA,
  pad_Out30mA,
  pad_InOut30mA
);
  input clk;
  input d;
  input rst_n;
  output pad_Out4mA;
  output pad_Out16mA;
  output pad_Out30mA;
  inout pad_InOut30mA;
  wire q_Out4mA;
  wire q_Out16mA;
  wire q_Out30mA;
  wire q_InOut30mA;
  wire en_high;
  sg13g2_tiehi u_tie_high (.L_HI(en_high));
  sg13g2_dfrbpq_1 u_ff_Out4mA (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_Out4mA));
  sg13g2_IOPadOut4mA u_pad_Out4mA (.c2p(q_Out4mA), .pad(pad_Out4mA));
  sg13g2_dfrbpq_1 u_ff_Out16mA (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_Out16mA));
  sg13g2_IOPadOut16mA u_pad_Out16mA (.c2p(q_Out16mA), .pad(pad_Out16mA));
  sg13g2_dfrbpq_1 u_ff_Out30mA (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_Out30mA));
  sg13g2_IOPadOut30mA u_pad_Out30mA (.c2p(q_Out30mA), .pad(pad_Out30mA));
  sg13g2_dfrbpq_1 u_ff_InOut30mA (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_InOut30mA));
  sg13g2_IOPadInOut30mA u_pad_InOut30mA (.c2p(q_InOut30mA), .c2p_en(en_high), .pad(pad_InOut30mA));
endmodule
