// Successive-approximation controller that trims the readout offset at wake.
`timescale 1ns / 1ps

module trim_sar (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       bias_ok,
    input  wire       cmp,
    output reg  [4:0] trim,
    output reg        cal,
    output wire       short,
    output wire       strobe,
    output reg        ready
);

    localparam logic [4:0] TRIM_RESET = 5'b10000;  // mid scale

    // SYNCHRONISERS
    reg [1:0] en_sync;
    reg [1:0] bias_ok_sync;
    wire      go = en_sync[1] & bias_ok_sync[1];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync      <= 2'b00;
            bias_ok_sync <= 2'b00;
        end else begin
            en_sync      <= {en_sync[0], en};
            bias_ok_sync <= {bias_ok_sync[0], bias_ok};
        end
    end

    // SEARCH
    reg [4:0] trial_bit;  // one-hot, bit under trial
    reg       apply;      // first cycle of a bit
    reg       evaluate;   // second cycle of a bit
    reg       done;

    wire [4:0] decided = cmp ? (trim & ~trial_bit) : trim;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= TRIM_RESET;
            trial_bit <= 5'b00000;
            apply     <= 1'b0;
            evaluate  <= 1'b0;
            done      <= 1'b0;
            cal       <= 1'b0;
            ready     <= 1'b0;
        end else if (!go) begin
            trim      <= TRIM_RESET;
            trial_bit <= 5'b00000;
            apply     <= 1'b0;
            evaluate  <= 1'b0;
            done      <= 1'b0;
            cal       <= 1'b0;
            ready     <= 1'b0;
        end else if (!cal && !done) begin
            trim      <= 5'b10000;
            trial_bit <= 5'b10000;
            apply     <= 1'b1;
            cal       <= 1'b1;
        end else if (apply) begin
            apply    <= 1'b0;
            evaluate <= 1'b1;
        end else if (evaluate) begin
            evaluate <= 1'b0;
            if (trial_bit[0]) begin
                trim      <= decided;
                trial_bit <= 5'b00000;
                done      <= 1'b1;
                cal       <= 1'b0;
                ready     <= 1'b1;
            end else begin
                trim      <= decided | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                apply     <= 1'b1;
            end
        end
    end

    // HALF-CYCLE PULSES
    // SHORT spans the first half of the apply cycle and STROBE the second half of
    // the evaluate cycle. Each is the AND of a rising-edge flag and its copy taken
    // on the falling edge, so the two inputs never change together.
    reg apply_late;
    reg evaluate_late;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            apply_late    <= 1'b0;
            evaluate_late <= 1'b0;
        end else begin
            apply_late    <= apply;
            evaluate_late <= evaluate;
        end
    end

    assign short  = apply & ~apply_late;
    assign strobe = evaluate & evaluate_late;

endmodule
