// Pixel array of the real-number model: the charge on every capacitor pair, slot by slot.
`timescale 1ns / 1ps

module pixel_array #(
    parameter int ROWS = 64,
    parameter int COLS = 64
);

    localparam int PIXELS = ROWS * COLS;
    localparam int DUMP   = -1;             // node D on the dump line
    localparam real I_FULL     = 10e-9;     // photocurrent of full scale
    localparam real FULL_SLOTS = 8.0;
    localparam real HOLD_FULL  = 12.285e-3; // hold of the last of 4096 reads, 3 us apart

    // PARAMETERS FROM THE BLOCK BENCHES
    // index 0 is the positive node, 1 the negative one
    real g1 [0:1];              // follower read per full-scale charge, V
    real g2 [0:1];              // its curvature, V
    real own_rate [0:1];        // dark charge a slot into the node that node D sits on
    real visit [0:1];           // first arrival of node D in a frame, from the dump
    real change [0:1];          // a later change of line onto the node
    real leak;                  // through an off steering switch a slot
    real lag_fall, lag_rise;    // share of the last frame's light step left in a frame
    real drift;                 // share of the held differential lost over HOLD_FULL
    real drift_row;             // and at each read of an earlier pixel of its row

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "pixel_array: no +%s", name);
        return value;
    endfunction

    initial begin
        g1[0] = need("g1_p");                g1[1] = need("g1_n");
        g2[0] = need("g2_p");                g2[1] = need("g2_n");
        own_rate[0] = need("own_rate_p");    own_rate[1] = need("own_rate_n");
        visit[0] = need("visit_p");          visit[1] = need("visit_n");
        change[0] = need("change_p");        change[1] = need("change_n");
        leak     = need("leak");
        lag_fall = need("lag_fall");
        lag_rise = need("lag_rise");
        drift    = need("drift");
        drift_row = need("drift_row");
    end

    // STATE
    real    light [0:PIXELS-1];             // photocurrent of this frame, A
    real    light_before [0:PIXELS-1];      // and of the last one
    real    charge [0:2*PIXELS-1];          // on node 2p (CP) and 2p+1 (CN), in full-scale units
    integer at [0:PIXELS-1];                // where each pixel's node D is steered
    bit     fresh [0:PIXELS-1];             // node D has not left the dump in this frame

    // line k steers towards the neighbour at offset (k / 3 - 1, k % 3 - 1)
    function automatic integer destination(input integer pixel, input integer line, input integer sign);
        integer row, col;
        row = pixel / COLS + line / 3 - 1;
        col = pixel % COLS + line % 3 - 1;
        if (row < 0 || row >= ROWS || col < 0 || col >= COLS)
            return DUMP;
        return 2 * (row * COLS + col) + (sign < 0);
    endfunction

    // the node behind every steering switch of every pixel, by 2 line + (sign < 0)
    integer target [0:18*PIXELS-1];

    initial
        for (int p = 0; p < PIXELS; p++)
            for (int k = 0; k < 9; k++) begin
                target[18 * p + 2 * k]     = destination(p, k, 1);
                target[18 * p + 2 * k + 1] = destination(p, k, -1);
            end

    function automatic real effective_light(input integer pixel);
        real step, share;
        step  = light_before[pixel] - light[pixel];
        share = step > 0.0 ? lag_fall : lag_rise;
        return light[pixel] + share * step;
    endfunction

    // FRAME
    task automatic new_frame;
        for (int p = 0; p < PIXELS; p++)
            light_before[p] = light[p];
    endtask

    task automatic reset_pairs;
        for (int n = 0; n < 2 * PIXELS; n++)
            charge[n] = 0.0;
        for (int p = 0; p < PIXELS; p++) begin
            at[p]    = DUMP;
            fresh[p] = 1'b1;
        end
    endtask

    // One slot: every node D moves to the line's destination together, then
    // its node gains the dark charge and the light, and every node that it
    // reaches through an off switch gains that switch's leakage.
    task automatic slot(input integer line, input integer sign);
        integer node, switch;
        switch = 2 * line + (sign < 0);
        for (int p = 0; p < PIXELS; p++) begin
            node = target[18 * p + switch];
            if (node != DUMP && node != at[p]) begin
                charge[node] += fresh[p] ? visit[node % 2] : change[node % 2];
                fresh[p] = 1'b0;
            end
            at[p] = node;
        end

        for (int p = 0; p < PIXELS; p++)
            if (at[p] != DUMP) begin
                charge[at[p]] += own_rate[at[p] % 2] + effective_light(p) / I_FULL / FULL_SLOTS;
                for (int j = 0; j < 18; j++) begin
                    node = target[18 * p + j];
                    if (node != DUMP && j != switch)
                        charge[node] += leak;
                end
            end
    endtask

    task automatic to_dump;
        for (int p = 0; p < PIXELS; p++)
            at[p] = DUMP;
    endtask

    // READ
    // Delta-reset read of one pixel at its followers, after a hold in seconds
    // and the reads of the pixels before it in its row. The reads before it in
    // its column come with the hold and are part of its drift.
    function automatic real read(input integer pixel, input real hold, input integer row_reads);
        real u, lost, swing [0:1];
        for (int side = 0; side < 2; side++) begin
            u           = charge[2 * pixel + side];
            swing[side] = g1[side] * u + g2[side] * u * u;
        end
        lost = drift * hold / HOLD_FULL + drift_row * row_reads;
        return (swing[0] - swing[1]) * (1.0 - lost);
    endfunction

endmodule
