// Two NFET cells sharing a gate net: the block LVS path (Verilog over cell CDL). Written as source.
module PAIR (GG);
  input GG;
  wire s0, d0, s1, d1, vnb;
  NFET N0 (.S(s0), .D(d0), .G(GG), .VNB(vnb));
  NFET N1 (.S(s1), .D(d1), .G(GG), .VNB(vnb));
endmodule
