// Real-number model of the readout: difference amplifier, trim DAC and StrongARM.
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
    input  logic       ph_amp,
    input  real        vin,         // delta-reset differential of the read pixel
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

    // OTA IN CALIBRATION
    // Open loop with its inputs shorted: SHORT clears the output, and in between
    // it integrates the residual offset with a leak and clips.
    real vcal = 0.0;

    always #(STEP_NS) begin
        if (short || !cal)
            vcal = 0.0;
        else begin
            vcal = vcal + STEP_NS * (SLEW_V_PER_NS_MV * residual_mv() - vcal / LEAK_TAU_NS);
            if (vcal > CLIP_V)
                vcal = CLIP_V;
            if (vcal < -CLIP_V)
                vcal = -CLIP_V;
        end
    end

    // STRONGARM
    // The latch answers DECISION_NS after the strobe and holds until the next one.
    initial cmp = 1'b0;

    always @(posedge strobe) begin
        #(DECISION_NS);
        cmp = (vcal > CMP_OFFSET_V);
    end

    // Power-down leaves the latch in whatever state it held before.
    task power_down(input logic level);
        cmp = level;
    endtask

    // READ
    // Parameters from the readout and wake benches at the corner, read only
    // when the model makes reads (+reads).
    real gain;          // output per volt of pixel differential
    real memory;        // share of the last read left in this one
    real out_offset;    // output of a dark read after trim, V
    real swing;         // largest differential output, V
    real noise;         // output noise, V rms, an estimate from .noise
    integer seed;
    bit  reads = 1'b0;

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "readout: no +%s", name);
        return value;
    endfunction

    initial begin
        if ($test$plusargs("reads")) begin
            reads      = 1'b1;
            gain       = need("readout_gain");
            memory     = need("readout_memory");
            out_offset = need("out_offset");
            swing      = need("out_swing");
            noise      = need("out_noise");
            if (!$value$plusargs("seed=%d", seed))
                $fatal(1, "readout: no +seed");
        end
    end

    // A read ends with the amplifying phase. The noise is drawn in microvolts.
    real vread = 0.0;

    always @(negedge ph_amp) if (reads) begin
        vread = gain * vin + out_offset + memory * vread + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (vread > swing)
            vread = swing;
        if (vread < -swing)
            vread = -swing;
    end

    always @* vout = cal ? vcal : vread;

endmodule
