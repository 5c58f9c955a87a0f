// Self-checking testbench of trim_sar around an OTA and comparator model.
`timescale 1ns / 1ps

module trim_sar_tb;

    // MODEL CONSTANTS
    localparam real PERIOD_NS        = 1000.0;
    localparam real STEP_NS          = 10.0;
    localparam real SLEW_V_PER_NS_MV = 0.2e-3;  // 0.2 V/us for each mV of residual
    localparam real LEAK_TAU_NS      = 5000.0;
    localparam real CLIP_V           = 0.8;
    localparam real CMP_OFFSET_V     = 2.0e-3;
    localparam real DECISION_NS      = 200.0;
    localparam real LSB_MV           = 1.0;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        en = 1'b0;
    reg        bias_ok = 1'b0;
    reg        cmp = 1'b0;
    wire [4:0] trim;
    wire       cal, short, strobe, ready;

    trim_sar dut (
        .clk(clk), .rst_n(rst_n), .en(en), .bias_ok(bias_ok), .cmp(cmp),
        .trim(trim), .cal(cal), .short(short), .strobe(strobe), .ready(ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // TALLIES
    integer checks = 0;
    integer failures = 0;
    integer unknown_outputs = 0;

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.0f ns: %s", $realtime, what);
        end
    endtask

    // OTA AND COMPARATOR
    // The OTA runs open loop in calibration. SHORT clears its output, and in
    // between it integrates the residual offset with a leak and clips.
    real offset_mv = 0.0;
    real vout = 0.0;

    function automatic real residual_mv(input [4:0] code);
        residual_mv = offset_mv + (code - 15.5) * LSB_MV;
    endfunction

    always #(STEP_NS) begin
        if (short || !cal)
            vout = 0.0;
        else begin
            vout = vout + STEP_NS * (SLEW_V_PER_NS_MV * residual_mv(trim) - vout / LEAK_TAU_NS);
            if (vout > CLIP_V)
                vout = CLIP_V;
            if (vout < -CLIP_V)
                vout = -CLIP_V;
        end
    end

    // The latch answers DECISION_NS after the strobe and holds until the next one.
    always @(posedge strobe) begin
        #(DECISION_NS);
        cmp = (vout > CMP_OFFSET_V);
    end

    // UNKNOWN OUTPUTS
    bit reset_seen = 1'b0;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    // Icarus gives $isunknown of a concatenation as 1, so reduce with XOR instead.
    function automatic bit outputs_unknown;
        outputs_unknown = (^{trim, cal, short, strobe, ready}) === 1'bx;
    endfunction

    // Sample 1 ps after a change, so that a zero-time step inside a reset is not counted.
    always @(trim or cal or short or strobe or ready or posedge clk or negedge clk) begin
        #0.001;
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN at %0.3f ns: trim %b, cal %b, short %b, strobe %b, ready %b",
                     $realtime, trim, cal, short, strobe, ready);
        end
    end

    // EDGE TIMING
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime short_rise = -1.0;
    realtime strobe_rise = -1.0;
    integer  trial_index = -1;
    integer  strobes = 0;
    bit      decision_due = 1'b0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    function automatic integer lowest_set(input [4:0] code);
        lowest_set = -1;
        for (int i = 4; i >= 0; i--)
            if (code[i])
                lowest_set = i;
    endfunction

    always @(posedge short) begin
        short_rise = $realtime;
        check($realtime == last_rise, "SHORT rises on a rising clock edge");
        if (trial_index >= 0)
            check($realtime - strobe_rise == 500.0, "next bit starts half a cycle after the strobe");
        #1;
        check(cal, "SHORT only while CAL is high");
        if (trial_index >= 0)
            check(lowest_set(trim) == trial_index - 1, "trial bits are tried from MSB down, one at a time");
        else
            check(trim == 5'b10000, "first trial code is 10000");
        trial_index = lowest_set(trim);
    end

    always @(negedge short)
        if (rst_n)
            check($realtime == last_fall && $realtime - short_rise == 500.0,
                  "SHORT falls on the falling edge of the first cycle");

    always @(posedge strobe) begin
        check($realtime == last_fall, "STROBE rises on a falling clock edge");
        check($realtime - short_rise == 1500.0, "STROBE on the falling edge of the second cycle");
        strobe_rise  = $realtime;
        strobes      = strobes + 1;
        decision_due = 1'b1;
    end

    // The decision is taken on the rising edge that ends the strobe, from the
    // comparator level just before that edge.
    always @(posedge clk) begin : decision_check
        bit     sampled;
        integer bit_index;
        if (decision_due && rst_n) begin
            sampled   = cmp;
            bit_index = trial_index;
            decision_due = 1'b0;
            check($realtime - strobe_rise == 500.0, "decision half a cycle after the strobe");
            #1;
            if (cal || ready) begin
                check(!strobe, "STROBE falls on the decision edge");
                if (bit_index >= 0)
                    check(trim[bit_index] == !sampled, "CMP high clears the trial bit, low keeps it");
            end
        end
    end

    always @(trim)
        if (rst_n && reset_seen && cal)
            check($realtime == last_rise, "TRIM moves only on rising clock edges");

    // SEQUENCES
    function automatic [4:0] expected_code(input real offset);
        real ideal;
        ideal = 15.5 - offset / LSB_MV;
        if (ideal < 0.0)
            expected_code = 5'd0;
        else if (ideal >= 31.0)
            expected_code = 5'd31;
        else
            expected_code = $rtoi(ideal);
    endfunction

    task automatic wait_rises(input integer count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic begin_wake(input real offset);
        offset_mv   = offset;
        trial_index = -1;
        strobes     = 0;
        // stale latch state, opposite to the first correct decision
        cmp = !(residual_mv(5'b10000) > 0.0);
    endtask

    // EN is raised, BIAS_OK follows 3 us later off the clock grid, and READY must
    // come on the 13th rising edge after BIAS_OK.
    task automatic wake_and_check(input real offset, input string name);
        integer edges;
        begin_wake(offset);
        #137 en = 1'b1;
        #3000 bias_ok = 1'b1;
        edges = 0;
        while (!ready && edges < 20) begin
            @(posedge clk);
            edges = edges + 1;
            #1;
            if (edges == 3)
                check(cal, {name, ": CAL rises on the third edge after BIAS_OK"});
        end
        check(edges == 13, {name, ": READY on the 13th rising edge after BIAS_OK"});
        check(strobes == 5, {name, ": five strobes"});
        check(!cal, {name, ": CAL low with READY"});
        check(trim == expected_code(offset), {name, ": final code"});
        $display("case %s: code %0d, expected %0d", name, trim, expected_code(offset));
        wait_rises(4);
        check(ready && trim == expected_code(offset) && !cal && !short && !strobe,
              {name, ": code holds after READY"});
    endtask

    task automatic sleep;
        #211 en = 1'b0;
        bias_ok = 1'b0;
        wait_rises(3);
        check(!cal && !ready && trim == 5'b10000, "back to reset state after EN and BIAS_OK fall");
        wait_rises(2);
    endtask

    task automatic check_restart(input string name);
        wait_rises(3);
        check(!cal && !ready && !short && !strobe && trim == 5'b10000,
              {name, ": restart clears CAL, READY and TRIM within three edges"});
    endtask

    real offsets [0:15] = '{3.2, -3.3, 0.2, -0.7, 0.0, 0.45, -0.45, 7.55, -8.4, 10.3,
                            15.4, 15.6, -15.4, -15.6, 20.0, -20.0};

    initial begin

        // RESET
        #20 rst_n = 1'b0;
        #1 check(!outputs_unknown(), "outputs known during reset");
        check(trim == 5'b10000 && !cal && !short && !strobe && !ready, "reset values");
        #300 rst_n = 1'b1;
        wait_rises(2);

        // OFFSETS
        foreach (offsets[i]) begin
            wake_and_check(offsets[i], $sformatf("offset %0.2f mV", offsets[i]));
            sleep();
        end

        // LATE BIAS_OK
        begin_wake(-5.3);
        #137 en = 1'b1;
        wait_rises(10);
        check(!cal && !ready, "late BIAS_OK: no search before BIAS_OK");
        #300 bias_ok = 1'b1;
        wait(ready);
        #1 check(trim == expected_code(-5.3), "late BIAS_OK: final code");
        sleep();

        // BIAS_OK FALLS MID-SEARCH
        begin_wake(4.6);
        #137 en = 1'b1;
        #3000 bias_ok = 1'b1;
        wait_rises(9);
        check(cal && !ready, "search under way before BIAS_OK falls");
        #250 bias_ok = 1'b0;
        check_restart("BIAS_OK falls mid-search");
        #2000;
        begin_wake(4.6);
        bias_ok = 1'b1;
        wait(ready);
        #1 check(trim == expected_code(4.6), "BIAS_OK falls mid-search: final code after restart");
        check(strobes == 5, "BIAS_OK falls mid-search: five strobes after restart");
        sleep();

        // EN FALLS MID-SEARCH
        begin_wake(-11.2);
        #137 en = 1'b1;
        #3000 bias_ok = 1'b1;
        wait_rises(7);
        #250 en = 1'b0;
        check_restart("EN falls mid-search");
        #1500;
        begin_wake(-11.2);
        en = 1'b1;
        wait(ready);
        #1 check(trim == expected_code(-11.2), "EN falls mid-search: final code after restart");
        sleep();

        // BIAS_OK FALLS AFTER READY
        wake_and_check(1.7, "before BIAS_OK drop");
        #250 bias_ok = 1'b0;
        check_restart("BIAS_OK falls after READY");
        begin_wake(-2.7);
        #700 bias_ok = 1'b1;
        wait(ready);
        #1 check(trim == expected_code(-2.7), "BIAS_OK falls after READY: final code of the new search");
        sleep();

        // RESET MID-SEARCH
        begin_wake(6.1);
        #137 en = 1'b1;
        #3000 bias_ok = 1'b1;
        wait_rises(8);
        #300 rst_n = 1'b0;
        #1 check(!cal && !ready && !short && !strobe && trim == 5'b10000,
                 "asynchronous reset mid-search");
        #500 rst_n = 1'b1;
        begin_wake(6.1);
        wait(ready);
        #1 check(trim == expected_code(6.1), "final code after reset mid-search");
        sleep();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A hung sequence must not pass.
    initial begin
        #2000000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
