// PAIR with the two sources tied together, which the layout does not do (LVS must fail).
module PAIR (GG);
  input GG;
  wire s0, d0, d1, vnb;
  NFET N0 (.S(s0), .D(d0), .G(GG), .VNB(vnb));
  NFET N1 (.S(s0), .D(d1), .G(GG), .VNB(vnb));
endmodule
