// tampad (tests/test_yosys_map.py): a small padded design.  Its core, a few
// flops, is synthesised onto the kit's standard cells; each port is mapped
// onto a pad cell by iopadmap (tampad.verify.yosys_map): clk, rst_n and d
// through sg13g2_IOPadIn, q4, q16 and q30 through the three Out pads, io
// through the InOut30mA pad both ways (c2p and c2p_en from the core, p2c
// back into it).  The supply pads are placed by hand, as a padframe places
// them: they have no signal pin, so `keep` holds them against opt_clean.
module padded (
  input        clk,
  input        rst_n,
  input  [1:0] d,
  output       q4,
  output       q16,
  output       q30,
  inout        io
);
  reg [3:0] r;
  reg       oe;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      r  <= 4'b0;
      oe <= 1'b0;
    end else begin
      r  <= {r[2:0], d[0] ^ d[1] ^ io};
      oe <= ~oe;
    end

  assign q4  = r[0];
  assign q16 = r[1];
  assign q30 = r[2];
  assign io  = oe ? r[3] : 1'bz;

  (* keep *) sg13g2_IOPadVdd   u_vdd ();
  (* keep *) sg13g2_IOPadVss   u_vss ();
  (* keep *) sg13g2_IOPadIOVdd u_iovdd ();
  (* keep *) sg13g2_IOPadIOVss u_iovss ();
endmodule
