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
    localparam real HOLD_FULL  = 12.3e-3;   // hold of the last read of a 64x64 array

    // PARAMETERS FROM THE BLOCK BENCHES
    // index 0 is the positive node, 1 the negative one
    real g1 [0:1];              // follower read per full-scale charge, V
    real g2 [0:1];              // its curvature, V
    real change [0:1];          // a line pair's charge at a change of line
    real change_cross [0:1];    // the same on the pixel's other node
    real dump_entry [0:1];      // node D's charge from the dump level at zero swing
    real dump_cross [0:1];
    real xi;                    // coupling share between the nodes of a pair
    real kappa;                 // share of a swing difference that node D carries
    real kappa_dump;            // the same from the dump line
    real lag_fall, lag_rise;    // share of the last frame's light step left in a frame
    real drift;                 // loss of the held differential over HOLD_FULL

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "pixel_array: no +%s", name);
        return value;
    endfunction

    initial begin
        g1[0] = need("g1_p");                  g1[1] = need("g1_n");
        g2[0] = need("g2_p");                  g2[1] = need("g2_n");
        change[0] = need("change_p");          change[1] = need("change_n");
        change_cross[0] = need("change_cross_p");
        change_cross[1] = need("change_cross_n");
        dump_entry[0] = need("dump_entry_p");  dump_entry[1] = need("dump_entry_n");
        dump_cross[0] = need("dump_cross_p");  dump_cross[1] = need("dump_cross_n");
        xi       = need("xi");
        kappa    = need("kappa");
        kappa_dump = need("kappa_dump");
        lag_fall = need("lag_fall");
        lag_rise = need("lag_rise");
        drift    = need("drift");
    end

    // STATE
    real    light [0:PIXELS-1];             // photocurrent of this frame, A
    real    light_before [0:PIXELS-1];      // and of the last one
    real    charge [0:2*PIXELS-1];          // on node 2p (CP) and 2p+1 (CN), in full-scale units
    integer at [0:PIXELS-1];                // where each pixel's node D is steered

    // line k steers towards the neighbour at offset (k / 3 - 1, k % 3 - 1)
    function automatic integer destination(input integer pixel, input integer line, input integer sign);
        integer row, col;
        row = pixel / COLS + line / 3 - 1;
        col = pixel % COLS + line % 3 - 1;
        if (row < 0 || row >= ROWS || col < 0 || col >= COLS)
            return DUMP;
        return 2 * (row * COLS + col) + (sign < 0);
    endfunction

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
        for (int p = 0; p < PIXELS; p++)
            at[p] = DUMP;
    endtask

    // One slot: every node D moves to the line's destination together, then
    // integrates its light there. Arrivals see the charges held before the move.
    real held [0:2*PIXELS-1];

    task automatic slot(input integer line, input integer sign);
        integer node, side, partner;
        for (int n = 0; n < 2 * PIXELS; n++)
            held[n] = charge[n];

        for (int p = 0; p < PIXELS; p++) begin
            node = destination(p, line, sign);
            if (node != DUMP && node != at[p]) begin
                side    = node % 2;
                partner = node ^ 1;
                if (at[p] == DUMP) begin
                    charge[node]    += dump_entry[side] - kappa_dump * held[node];
                    charge[partner] += dump_cross[side];
                end else begin
                    charge[node]    += change[side] + kappa * (held[at[p]] - held[node]);
                    charge[partner] += change_cross[side];
                end
            end
            at[p] = node;
        end

        for (int p = 0; p < PIXELS; p++)
            if (at[p] != DUMP)
                charge[at[p]] += effective_light(p) / I_FULL / FULL_SLOTS;
    endtask

    task automatic to_dump;
        for (int p = 0; p < PIXELS; p++)
            at[p] = DUMP;
    endtask

    // READ
    // delta-reset read of one pixel at its followers, after a hold in seconds
    function automatic real read(input integer pixel, input real hold);
        real v [0:1];
        real swing [0:1];
        for (int side = 0; side < 2; side++) begin
            v[side]     = charge[2 * pixel + side] + xi * charge[2 * pixel + 1 - side];
            swing[side] = g1[side] * v[side] + g2[side] * v[side] * v[side];
        end
        return (swing[0] - swing[1]) * (1.0 - drift * hold / HOLD_FULL);
    endfunction

endmodule
