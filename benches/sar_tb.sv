// Self-checking testbench of trim_sar around the readout model in its calibration state.
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real LSB_MV    = 1.0;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        en = 1'b0;
    reg        bias_ok = 1'b0;
    real       offset_mv = 0.0;
    wire       cmp;
    wire [4:0] trim;
    wire       cal, short, strobe, ready;
    real       vout;

    trim_sar dut (
        .clk(clk), .rst_n(rst_n), .en(en), .bias_ok(bias_ok), .cmp(cmp),
        .trim(trim), .cal(cal), .short(short), .strobe(strobe), .ready(ready)
    );

    readout chain (
        .cal(cal), .short(short), .strobe(strobe), .trim(trim), .offset_mv(offset_mv),
        .ph_amp(1'b0), .vin(0.0),
        .cmp(cmp), .vout(vout)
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

    // RESIDUALS
    // A trial sees the offset plus the DAC with the -0.5 LSB calibration shift,
    // and the applied code sees it without the shift.
    function automatic real trial_residual_mv(input real offset, input [4:0] code);
        trial_residual_mv = offset + (code - 15.5) * LSB_MV;
    endfunction

    function automatic real applied_residual_mv(input real offset, input [4:0] code);
        applied_residual_mv = offset + (code - 15.0) * LSB_MV;
    endfunction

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
        chain.power_down(!(trial_residual_mv(offset, 5'b10000) > 0.0));
    endtask

    // A trial code that puts exactly zero on the comparator, so that either
    // neighbouring final code is right. Code 0 is never tried.
    function automatic bit is_tie(input real offset);
        real ideal;
        ideal = 15.5 - offset / LSB_MV;
        is_tie = ideal >= 1.0 && ideal <= 31.0 && ideal == $floor(ideal);
    endfunction

    function automatic bit code_accepted(input real offset, input [4:0] code);
        code_accepted = code == expected_code(offset)
                        || (is_tie(offset) && code == expected_code(offset) - 1);
    endfunction

    function automatic bit inside_range(input real offset);
        real ideal;
        ideal = 15.5 - offset / LSB_MV;
        inside_range = ideal >= 0.0 && ideal < 32.0;
    endfunction

    // EN is raised, BIAS_OK follows 3 us later off the clock grid, and READY must
    // come on the 13th rising edge after BIAS_OK.
    task automatic wake(input real offset, input string name);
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
        check(!outputs_unknown(), {name, ": outputs known with READY"});
    endtask

    task automatic wake_and_check(input real offset, input string name);
        wake(offset, name);
        check(trim == expected_code(offset), {name, ": final code"});
        $display("case %s: code %0d, expected %0d", name, trim, expected_code(offset));
        wait_rises(4);
        check(ready && trim == expected_code(offset) && !cal && !short && !strobe,
              {name, ": code holds after READY"});
    endtask

    task automatic tie_and_check(input real offset, input string name);
        reg [4:0] code;
        check(is_tie(offset), {name, ": the offset gives a tie"});
        wake(offset, name);
        code = trim;
        check(code_accepted(offset, code), {name, ": final code is one of the two neighbours"});
        check($abs(applied_residual_mv(offset, code)) <= 0.5 * LSB_MV, {name, ": residual within 0.5 LSB"});
        $display("tie %s: code %0d, either %0d or %0d", name, code,
                 expected_code(offset) - 1, expected_code(offset));
        wait_rises(4);
        check(ready && trim === code && !cal && !short && !strobe, {name, ": code holds after READY"});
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

        // FINE SWEEP
        // Steps of 0.05 LSB from 1.5 LSB beyond the low end of the trim range to
        // 1.5 LSB beyond its high end. Each offset is a quotient of integers, so
        // every half-integer offset, which ties at one trial, is hit exactly.
        begin : fine_sweep
            real    offset;
            real    residual;
            real    worst;
            integer points;
            integer ties;
            integer wrong;
            worst  = 0.0;
            points = 0;
            ties   = 0;
            wrong  = 0;
            for (int step = -360; step <= 340; step++) begin
                offset = step / 20.0;
                wake(offset, $sformatf("sweep %0.2f mV", offset));
                residual = applied_residual_mv(offset, trim);
                if (!code_accepted(offset, trim)) begin
                    wrong = wrong + 1;
                    $display("sweep %0.2f mV: code %0d, expected %0d", offset, trim, expected_code(offset));
                end
                check(code_accepted(offset, trim), $sformatf("sweep %0.2f mV: final code", offset));
                if (inside_range(offset)) begin
                    check($abs(residual) <= 0.5 * LSB_MV,
                          $sformatf("sweep %0.2f mV: residual within 0.5 LSB", offset));
                    if ($abs(residual) > worst)
                        worst = $abs(residual);
                end
                points = points + 1;
                ties   = ties + is_tie(offset);
                sleep();
            end
            $display("sweep: %0d offsets, %0d ties, %0d wrong codes, worst residual %0.3f LSB inside the range",
                     points, ties, wrong, worst / LSB_MV);
        end

        // TIES AT EXACTLY ZERO INPUT
        tie_and_check(-0.5, "first trial, code 16");
        sleep();
        tie_and_check(0.5, "last trial, code 15");
        sleep();
        tie_and_check(-2.5, "fourth trial, code 18");
        sleep();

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
        #40000000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
