// tampad: the whole timed paths of issues 38 and 47: the clock through an
// In pad to every flop; each output path a kit flop -> the pad's c2p ->
// pad -> a top-level port; each input path a top-level port -> the pad's
// pad -> p2c -> a kit flop's D (tampad.verify.path_design)
module tampad_paths (
  clk,
  d,
  rst_n,
  pad_Out4mA,
  pad_Out16mA,
  pad_Out30mA,
  pad_InOut30mA,
  p2c_InOut30mA,
  pad_in_InOut30mA,
  q_in_InOut30mA,
  pad_in_In,
  q_in_In
);
  input clk;
  input d;
  input rst_n;
  output pad_Out4mA;
  output pad_Out16mA;
  output pad_Out30mA;
  inout pad_InOut30mA;
  output p2c_InOut30mA;
  input pad_in_InOut30mA;
  output q_in_InOut30mA;
  input pad_in_In;
  output q_in_In;
  wire clk_core;
  wire q_Out4mA;
  wire q_Out16mA;
  wire q_Out30mA;
  wire q_InOut30mA;
  wire p2c_in_InOut30mA;
  wire p2c_in_In;
  wire en_high;
  wire en_low;
  sg13g2_IOPadIn u_pad_clk (.p2c(clk_core), .pad(clk));
  sg13g2_tiehi u_tie_high (.L_HI(en_high));
  sg13g2_tielo u_tie_low (.L_LO(en_low));
  sg13g2_dfrbpq_1 u_ff_Out4mA (.CLK(clk_core), .D(d), .RESET_B(rst_n), .Q(q_Out4mA));
  sg13g2_IOPadOut4mA u_pad_Out4mA (.c2p(q_Out4mA), .pad(pad_Out4mA));
  sg13g2_dfrbpq_1 u_ff_Out16mA (.CLK(clk_core), .D(d), .RESET_B(rst_n), .Q(q_Out16mA));
  sg13g2_IOPadOut16mA u_pad_Out16mA (.c2p(q_Out16mA), .pad(pad_Out16mA));
  sg13g2_dfrbpq_1 u_ff_Out30mA (.CLK(clk_core), .D(d), .RESET_B(rst_n), .Q(q_Out30mA));
  sg13g2_IOPadOut30mA u_pad_Out30mA (.c2p(q_Out30mA), .pad(pad_Out30mA));
  sg13g2_dfrbpq_1 u_ff_InOut30mA (.CLK(clk_core), .D(d), .RESET_B(rst_n), .Q(q_InOut30mA));
  sg13g2_IOPadInOut30mA u_pad_InOut30mA (.c2p(q_InOut30mA), .c2p_en(en_high), .p2c(p2c_InOut30mA), .pad(pad_InOut30mA));
  sg13g2_IOPadInOut30mA u_pad_in_InOut30mA (.c2p(en_low), .c2p_en(en_low), .p2c(p2c_in_InOut30mA), .pad(pad_in_InOut30mA));
  sg13g2_dfrbpq_1 u_ff_in_InOut30mA (.CLK(clk_core), .D(p2c_in_InOut30mA), .RESET_B(rst_n), .Q(q_in_InOut30mA));
  sg13g2_IOPadIn u_pad_in_In (.p2c(p2c_in_In), .pad(pad_in_In));
  sg13g2_dfrbpq_1 u_ff_in_In (.CLK(clk_core), .D(p2c_in_In), .RESET_B(rst_n), .Q(q_in_In));
endmodule
