// kisym cell models, written by kisym.verilog from the Liberty files.
// Specify delays: Liberty cell_rise/cell_fall at input transition 0.1 ns and
// output load 0.01 pF. Default corner tt_025C_3v30; `define KISYM_SS_100C_3V00 for ss_100C_3v00, `define KISYM_FF_N40C_3V60 for ff_n40C_3v60.
// Flops: timing-check limits are the Liberty's constraints at data and clock transition 0.1 ns
// and its min_pulse_width; a violation makes the stored bit X (Icarus: the checks as procedural code, `__ICARUS__).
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
    specparam setup_D_rise = 0.156828;
    specparam hold_D_rise = 0.0361641;
    specparam setup_D_fall = 0.19222;
    specparam hold_D_fall = -0.0786503;
    specparam setup_E_rise = 0.264818;
    specparam hold_E_rise = -0.174219;
    specparam setup_E_fall = 0.377934;
    specparam hold_E_fall = -0.186129;
    specparam width_CK_high = 0.533749;
    specparam width_CK_low = 0.548057;
`elsif KISYM_FF_N40C_3V60
    specparam setup_D_rise = 0.0471444;
    specparam hold_D_rise = 0.0400532;
    specparam setup_D_fall = 0.0765374;
    specparam hold_D_fall = -0.0339706;
    specparam setup_E_rise = 0.109216;
    specparam hold_E_rise = -0.081951;
    specparam setup_E_fall = 0.181111;
    specparam hold_E_fall = -0.0824261;
    specparam width_CK_high = 0.26494;
    specparam width_CK_low = 0.282095;
`else
    specparam setup_D_rise = 0.0856662;
    specparam hold_D_rise = 0.0374349;
    specparam setup_D_fall = 0.117848;
    specparam hold_D_fall = -0.0550121;
    specparam setup_E_rise = 0.164381;
    specparam hold_E_rise = -0.116202;
    specparam setup_E_fall = 0.258709;
    specparam hold_E_fall = -0.126043;
    specparam width_CK_high = 0.369145;
    specparam width_CK_low = 0.383803;
`endif
    specify
`ifdef KISYM_SS_100C_3V00
        (CK => Q) = (0.853857, 0.861691);  // rising_edge non_unate
`elsif KISYM_FF_N40C_3V60
        (CK => Q) = (0.450621, 0.445766);  // rising_edge non_unate
`else
        (CK => Q) = (0.608223, 0.607629);  // rising_edge non_unate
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
    // the same specparams, as procedural code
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

`celldefine
module SDFFR010 (Q, D, SI, SE, RN, CK
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output wire Q;
    input wire D;
    input wire SI;
    input wire SE;
    input wire RN;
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
    always @(posedge CK or negedge RN)
        if (~RN) IQ <= 1'b0;
        else IQ <= ((D & ~SE) | (SI & SE));
    always @(notifier) IQ <= 1'bx;
    assign Q = IQ;
    // each check armed only where its pin decides the stored bit
    wire arm_D = (RN & ~SE);
    wire arm_SI = (RN & SE);
    wire arm_SE = ((RN & D) ^ (RN & SI));
    wire arm_RN = ((D & ~SE) | (SI & SE));
`ifdef KISYM_SS_100C_3V00
    specparam setup_D_rise = 0.179602;
    specparam hold_D_rise = 0.0460133;
    specparam setup_D_fall = 0.253161;
    specparam hold_D_fall = -0.127767;
    specparam setup_SI_rise = 0.191584;
    specparam hold_SI_rise = 0.0365689;
    specparam setup_SI_fall = 0.24135;
    specparam hold_SI_fall = -0.117046;
    specparam setup_SE_rise = 0.298183;
    specparam hold_SE_rise = -0.0673812;
    specparam setup_SE_fall = 0.401116;
    specparam hold_SE_fall = -0.036689;
    specparam recovery_RN_rise = -0.174649;
    specparam removal_RN_rise = 0.32246;
    specparam width_CK_high = 0.549568;
    specparam width_CK_low = 0.604222;
    specparam width_RN_low = 0.721251;
`elsif KISYM_FF_N40C_3V60
    specparam setup_D_rise = 0.0564179;
    specparam hold_D_rise = 0.0433364;
    specparam setup_D_fall = 0.103378;
    specparam hold_D_fall = -0.0583472;
    specparam setup_SI_rise = 0.062039;
    specparam hold_SI_rise = 0.0388212;
    specparam setup_SI_fall = 0.0985115;
    specparam hold_SI_fall = -0.0534586;
    specparam setup_SE_rise = 0.12434;
    specparam hold_SE_rise = -0.02597;
    specparam setup_SE_fall = 0.184329;
    specparam hold_SE_fall = -0.0177925;
    specparam recovery_RN_rise = -0.114341;
    specparam removal_RN_rise = 0.171221;
    specparam width_CK_high = 0.272477;
    specparam width_CK_low = 0.307447;
    specparam width_RN_low = 0.380234;
`else
    specparam setup_D_rise = 0.101257;
    specparam hold_D_rise = 0.0427983;
    specparam setup_D_fall = 0.156786;
    specparam hold_D_fall = -0.0881166;
    specparam setup_SI_rise = 0.10888;
    specparam hold_SI_rise = 0.0366634;
    specparam setup_SI_fall = 0.149436;
    specparam hold_SI_fall = -0.0807003;
    specparam setup_SE_rise = 0.187591;
    specparam hold_SE_rise = -0.0425944;
    specparam setup_SE_fall = 0.264352;
    specparam hold_SE_fall = -0.0282214;
    specparam recovery_RN_rise = -0.141806;
    specparam removal_RN_rise = 0.230055;
    specparam width_CK_high = 0.380613;
    specparam width_CK_low = 0.422637;
    specparam width_RN_low = 0.520348;
`endif
    specify
`ifdef KISYM_SS_100C_3V00
        (CK => Q) = (0.916691, 0.922408);  // rising_edge non_unate
        (RN => Q) = (1.00859, 1.00859);  // clear positive_unate
`elsif KISYM_FF_N40C_3V60
        (CK => Q) = (0.4827, 0.47765);  // rising_edge non_unate
        (RN => Q) = (0.511632, 0.511632);  // clear positive_unate
`else
        (CK => Q) = (0.652424, 0.650117);  // rising_edge non_unate
        (RN => Q) = (0.707234, 0.707234);  // clear positive_unate
`endif
        $setuphold(posedge CK &&& arm_D, posedge D, setup_D_rise, hold_D_rise, notifier);
        $setuphold(posedge CK &&& arm_D, negedge D, setup_D_fall, hold_D_fall, notifier);
        $setuphold(posedge CK &&& arm_SI, posedge SI, setup_SI_rise, hold_SI_rise, notifier);
        $setuphold(posedge CK &&& arm_SI, negedge SI, setup_SI_fall, hold_SI_fall, notifier);
        $setuphold(posedge CK &&& arm_SE, posedge SE, setup_SE_rise, hold_SE_rise, notifier);
        $setuphold(posedge CK &&& arm_SE, negedge SE, setup_SE_fall, hold_SE_fall, notifier);
        $recrem(posedge RN, posedge CK &&& arm_RN, recovery_RN_rise, removal_RN_rise, notifier);
        $width(posedge CK, width_CK_high, 0, notifier);
        $width(negedge CK, width_CK_low, 0, notifier);
        $width(negedge RN, width_RN_low, 0, notifier);
    endspecify
`ifdef __ICARUS__
    // Icarus reads the timing checks above but does not run them: the same checks on
    // the same specparams, as procedural code
    real t_CK_fall, t_CK_for_D, t_CK_for_RN, t_CK_for_SE, t_CK_for_SI, t_CK_rise, t_D_fall, t_D_rise, t_RN_fall, t_RN_rise, t_SE_fall, t_SE_rise, t_SI_fall, t_SI_rise;
    initial begin
        t_CK_fall = -1.0e9;
        t_CK_for_D = -1.0e9;
        t_CK_for_RN = -1.0e9;
        t_CK_for_SE = -1.0e9;
        t_CK_for_SI = -1.0e9;
        t_CK_rise = -1.0e9;
        t_D_fall = -1.0e9;
        t_D_rise = -1.0e9;
        t_RN_fall = -1.0e9;
        t_RN_rise = -1.0e9;
        t_SE_fall = -1.0e9;
        t_SE_rise = -1.0e9;
        t_SI_fall = -1.0e9;
        t_SI_rise = -1.0e9;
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
        if (arm_SI && $realtime - t_SI_rise < setup_SI_rise && $realtime - t_SI_rise > -hold_SI_rise) bad = 1'b1;
        if (arm_SI && $realtime - t_SI_fall < setup_SI_fall && $realtime - t_SI_fall > -hold_SI_fall) bad = 1'b1;
        if (arm_SE && $realtime - t_SE_rise < setup_SE_rise && $realtime - t_SE_rise > -hold_SE_rise) bad = 1'b1;
        if (arm_SE && $realtime - t_SE_fall < setup_SE_fall && $realtime - t_SE_fall > -hold_SE_fall) bad = 1'b1;
        if (arm_RN && $realtime - t_RN_rise < recovery_RN_rise && $realtime - t_RN_rise > -removal_RN_rise) bad = 1'b1;
        t_CK_for_D = (arm_D === 1'b1) ? $realtime : -1.0e9;
        t_CK_for_SI = (arm_SI === 1'b1) ? $realtime : -1.0e9;
        t_CK_for_SE = (arm_SE === 1'b1) ? $realtime : -1.0e9;
        t_CK_for_RN = (arm_RN === 1'b1) ? $realtime : -1.0e9;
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
    always @(negedge RN) begin : at_RN_fall
        reg bad;
        bad = 1'b0;
        t_RN_fall = $realtime;
        if (bad) violation;
    end
    always @(posedge RN) begin : at_RN_rise
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_RN < removal_RN_rise && $realtime - t_CK_for_RN > -recovery_RN_rise) bad = 1'b1;
        if ($realtime - t_RN_fall < width_RN_low) bad = 1'b1;
        t_RN_rise = $realtime;
        if (bad) violation;
    end
    always @(negedge SE) begin : at_SE_fall
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_SE < hold_SE_fall && $realtime - t_CK_for_SE > -setup_SE_fall) bad = 1'b1;
        t_SE_fall = $realtime;
        if (bad) violation;
    end
    always @(posedge SE) begin : at_SE_rise
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_SE < hold_SE_rise && $realtime - t_CK_for_SE > -setup_SE_rise) bad = 1'b1;
        t_SE_rise = $realtime;
        if (bad) violation;
    end
    always @(negedge SI) begin : at_SI_fall
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_SI < hold_SI_fall && $realtime - t_CK_for_SI > -setup_SI_fall) bad = 1'b1;
        t_SI_fall = $realtime;
        if (bad) violation;
    end
    always @(posedge SI) begin : at_SI_rise
        reg bad;
        bad = 1'b0;
        if ($realtime - t_CK_for_SI < hold_SI_rise && $realtime - t_CK_for_SI > -setup_SI_rise) bad = 1'b1;
        t_SI_rise = $realtime;
        if (bad) violation;
    end
`endif
endmodule
`endcelldefine

`default_nettype wire
