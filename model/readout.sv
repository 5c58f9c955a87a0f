// Real-number model of the readout, with the OTA and StrongARM in their calibration state.
`timescale 1ns / 1ps

module readout #(
    parameter real STEP_NS          = 10.0,
    parameter real SLEW_V_PER_NS_MV = 0.2e-3,  // 0.2 V/us for each mV of residual
    parameter real LEAK_TAU_NS      = 5000.0,
    parameter real CLIP_V           = 0.8,
    parameter real CMP_OFFSET_V     = 2.0e-3,
    parameter real DECISION_NS      = 200.0,
    parameter real LSB_MV           = 1.0
) (
    input  logic       cal,
    input  logic       short,
    input  logic       strobe,
    input  logic [4:0] trim,
    input  real        offset_mv,   // OTA input offset before trim
    output logic       cmp,
    output real        vout         // differential output
);

    // TRIM DAC
    // The DAC adds (code - 15) LSB, and CAL shifts every trial by a further -0.5 LSB.
    function automatic real trim_mv(input logic [4:0] code, input logic shifted);
        trim_mv = (code - 15.0 - (shifted ? 0.5 : 0.0)) * LSB_MV;
    endfunction

    function automatic real residual_mv;
        residual_mv = offset_mv + trim_mv(trim, cal);
    endfunction

    // OTA
    // Open loop with its inputs shorted: SHORT clears the output, and in between
    // it integrates the residual offset with a leak and clips.
    initial vout = 0.0;

    always #(STEP_NS) begin
        if (short || !cal)
            vout = 0.0;
        else begin
            vout = vout + STEP_NS * (SLEW_V_PER_NS_MV * residual_mv() - vout / LEAK_TAU_NS);
            if (vout > CLIP_V)
                vout = CLIP_V;
            if (vout < -CLIP_V)
                vout = -CLIP_V;
        end
    end

    // STRONGARM
    // The latch answers DECISION_NS after the strobe and holds until the next one.
    initial cmp = 1'b0;

    always @(posedge strobe) begin
        #(DECISION_NS);
        cmp = (vout > CMP_OFFSET_V);
    end

    // Power-down leaves the latch in whatever state it held before.
    task power_down(input logic level);
        cmp = level;
    endtask

endmodule
