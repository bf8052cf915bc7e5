// kisym cell models, written by kisym.verilog from the Liberty files.
// Specify delays: Liberty cell_rise/cell_fall at input transition 0.1 ns and
// output load 0.01 pF. Default corner tt_025C_3v30; `define KISYM_SS_100C_3V00 for ss_100C_3v00, `define KISYM_FF_N40C_3V60 for ff_n40C_3v60.
// Flops: timing-check limits are the Liberty's constraints at data and clock transition 0.1 ns
// and its min_pulse_width; a violation makes the stored bit X (Icarus: the checks run by hand, `__ICARUS__).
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

`celldefine
module EDFF010 (Q, D, E, CK
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output wire Q;
    input wire D;
    input wire E;
    input wire CK;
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
    // IQ: the stored bit (Liberty ff IQ); a timing violation toggles notifier,
    // which makes it X
    reg IQ;
    reg notifier;
    always @(posedge CK)
        IQ <= ((D & E) | (IQ & ~E));
    always @(notifier) IQ <= 1'bx;
    assign Q = IQ;
    // each check armed only where its pin decides the stored bit
    wire arm_D = E;
    wire arm_E = (IQ ^ D);
`ifdef KISYM_SS_100C_3V00
    specparam setup_D_rise = 0.156298;
    specparam hold_D_rise = 0.0362136;
    specparam setup_D_fall = 0.192664;
    specparam hold_D_fall = -0.0790424;
    specparam setup_E_rise = 0.264378;
    specparam hold_E_rise = -0.166672;
    specparam setup_E_fall = 0.378405;
    specparam hold_E_fall = -0.186125;
    specparam width_CK_high = 0.532925;
    specparam width_CK_low = 0.547986;
`elsif KISYM_FF_N40C_3V60
    specparam setup_D_rise = 0.0470527;
    specparam hold_D_rise = 0.0400518;
    specparam setup_D_fall = 0.0765114;
    specparam hold_D_fall = -0.0339706;
    specparam setup_E_rise = 0.109125;
    specparam hold_E_rise = -0.081951;
    specparam setup_E_fall = 0.181113;
    specparam hold_E_fall = -0.0824173;
    specparam width_CK_high = 0.26494;
    specparam width_CK_low = 0.282089;
`else
    specparam setup_D_rise = 0.0854625;
    specparam hold_D_rise = 0.037428;
    specparam setup_D_fall = 0.117787;
    specparam hold_D_fall = -0.0550115;
    specparam setup_E_rise = 0.16418;
    specparam hold_E_rise = -0.116548;
    specparam setup_E_fall = 0.258708;
    specparam hold_E_fall = -0.12605;
    specparam width_CK_high = 0.36915;
    specparam width_CK_low = 0.383769;
`endif
    specify
`ifdef KISYM_SS_100C_3V00
        (CK => Q) = (0.853874, 0.861589);  // rising_edge non_unate
`elsif KISYM_FF_N40C_3V60
        (CK => Q) = (0.450621, 0.445766);  // rising_edge non_unate
`else
        (CK => Q) = (0.608224, 0.607629);  // rising_edge non_unate
`endif
        $setuphold(posedge CK &&& arm_D, posedge D, setup_D_rise, hold_D_rise, notifier);
        $setuphold(posedge CK &&& arm_D, negedge D, setup_D_fall, hold_D_fall, notifier);
        $setuphold(posedge CK &&& arm_E, posedge E, setup_E_rise, hold_E_rise, notifier);
        $setuphold(posedge CK &&& arm_E, negedge E, setup_E_fall, hold_E_fall, notifier);
        $width(posedge CK, width_CK_high, 0, notifier);
        $width(negedge CK, width_CK_low, 0, notifier);
    endspecify
`ifdef __ICARUS__
    // Icarus reads the timing checks above but does not run them: the same checks on
    // the same specparams, by hand
    real t_CK_fall, t_CK_for_D, t_CK_for_E, t_CK_rise, t_D_fall, t_D_rise, t_E_fall, t_E_rise;
    initial begin
        t_CK_fall = -1.0e9;
        t_CK_for_D = -1.0e9;
        t_CK_for_E = -1.0e9;
        t_CK_rise = -1.0e9;
        t_D_fall = -1.0e9;
        t_D_rise = -1.0e9;
        t_E_fall = -1.0e9;
        t_E_rise = -1.0e9;
    end
    task violation;
        #0 notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;
    endtask
    always @(posedge CK) begin : at_CK_rise
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_fall < width_CK_low) bad = 1'b1;
        if (arm_D && $realtime - t_D_rise < setup_D_rise && $realtime - t_D_rise > -hold_D_rise) bad = 1'b1;
        if (arm_D && $realtime - t_D_fall < setup_D_fall && $realtime - t_D_fall > -hold_D_fall) bad = 1'b1;
        if (arm_E && $realtime - t_E_rise < setup_E_rise && $realtime - t_E_rise > -hold_E_rise) bad = 1'b1;
        if (arm_E && $realtime - t_E_fall < setup_E_fall && $realtime - t_E_fall > -hold_E_fall) bad = 1'b1;
        t_CK_for_D = (arm_D === 1'b1) ? $realtime : -1.0e9;
        t_CK_for_E = (arm_E === 1'b1) ? $realtime : -1.0e9;
        t_CK_rise = $realtime;
        if (bad) violation;
    end
    always @(negedge CK) begin : at_CK_fall
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_rise < width_CK_high) bad = 1'b1;
        t_CK_fall = $realtime;
        if (bad) violation;
    end
    always @(negedge D) begin : at_D_fall
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_D < hold_D_fall && $realtime - t_CK_for_D > -setup_D_fall) bad = 1'b1;
        t_D_fall = $realtime;
        if (bad) violation;
    end
    always @(posedge D) begin : at_D_rise
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_D < hold_D_rise && $realtime - t_CK_for_D > -setup_D_rise) bad = 1'b1;
        t_D_rise = $realtime;
        if (bad) violation;
    end
    always @(negedge E) begin : at_E_fall
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_E < hold_E_fall && $realtime - t_CK_for_E > -setup_E_fall) bad = 1'b1;
        t_E_fall = $realtime;
        if (bad) violation;
    end
    always @(posedge E) begin : at_E_rise
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_E < hold_E_rise && $realtime - t_CK_for_E > -setup_E_rise) bad = 1'b1;
        t_E_rise = $realtime;
        if (bad) violation;
    end
`endif
endmodule
`endcelldefine

`default_nettype wire
