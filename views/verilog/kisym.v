// kisym cell models, written by kisym.verilog from the Liberty files.
// Specify delays: Liberty cell_rise/cell_fall at input transition 0.1 ns and
// output load 0.01 pF. Default corner tt_025C_3v30; `define KISYM_SS_100C_3V00 for ss_100C_3v00, `define KISYM_FF_N40C_3V60 for ff_n40C_3v60.
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module INV010 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output wire Y;
    input wire A;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
    specify
`ifdef KISYM_SS_100C_3V00
        (A => Y) = (0.17972, 0.159832);  // negative_unate
`elsif KISYM_FF_N40C_3V60
        (A => Y) = (0.111492, 0.096746);  // negative_unate
`else
        (A => Y) = (0.140295, 0.12071);  // negative_unate
`endif
    endspecify
endmodule
`endcelldefine

`celldefine
module TAP (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine

`celldefine
module FILL (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
endmodule
`endcelldefine

`celldefine
module CLKBUF010 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output wire Y;
    input wire A;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = A;
    specify
`ifdef KISYM_SS_100C_3V00
        (A => Y) = (0.30011, 0.302901);  // positive_unate
`elsif KISYM_FF_N40C_3V60
        (A => Y) = (0.169111, 0.175719);  // positive_unate
`else
        (A => Y) = (0.220618, 0.224941);  // positive_unate
`endif
    endspecify
endmodule
`endcelldefine

`celldefine
module CLKBUF020 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output wire Y;
    input wire A;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = A;
    specify
`ifdef KISYM_SS_100C_3V00
        (A => Y) = (0.297201, 0.288018);  // positive_unate
`elsif KISYM_FF_N40C_3V60
        (A => Y) = (0.167673, 0.167496);  // positive_unate
`else
        (A => Y) = (0.217513, 0.214876);  // positive_unate
`endif
    endspecify
endmodule
`endcelldefine

`celldefine
module CLKBUF040 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output wire Y;
    input wire A;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = A;
    specify
`ifdef KISYM_SS_100C_3V00
        (A => Y) = (0.378311, 0.378236);  // positive_unate
`elsif KISYM_FF_N40C_3V60
        (A => Y) = (0.2146, 0.217133);  // positive_unate
`else
        (A => Y) = (0.27635, 0.281216);  // positive_unate
`endif
    endspecify
endmodule
`endcelldefine

`default_nettype wire
