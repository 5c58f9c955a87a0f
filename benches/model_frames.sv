// Runs frames of light through the model's pixel array and readout, one output per read.
`timescale 1ns / 1ps

module model_frames;

    parameter int ROWS = 64;
    parameter int COLS = 64;

    pixel_array #(.ROWS(ROWS), .COLS(COLS)) array ();

    logic ph_amp = 1'b0;
    real  vin = 0.0;
    real  vout;
    logic cmp;

    readout out (
        .cal(1'b0), .short(1'b0), .strobe(1'b0), .trim(5'd16), .offset_mv(0.0),
        .ph_amp(ph_amp), .vin(vin), .cmp(cmp), .vout(vout)
    );

    string  frames_path, out_path;
    integer frames_file, out_file;
    integer rows, cols, slots, frames, reads, pixel, row_reads;
    integer lines [0:15];
    integer signs [0:15];
    real    hold;

    function automatic integer next_int(input string what);
        integer value;
        if ($fscanf(frames_file, "%d", value) != 1)
            $fatal(1, "model_frames: no %s in %s", what, frames_path);
        return value;
    endfunction

    function automatic real next_real(input string what);
        real value;
        if ($fscanf(frames_file, "%f", value) != 1)
            $fatal(1, "model_frames: no %s in %s", what, frames_path);
        return value;
    endfunction

    initial begin
        if (!$value$plusargs("frames=%s", frames_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "model_frames: give +frames=FILE and +out=FILE");
        frames_file = $fopen(frames_path, "r");
        if (frames_file == 0)
            $fatal(1, "model_frames: cannot read %s", frames_path);
        out_file = $fopen(out_path, "w");

        // HEADER AND SLOT LIST
        rows = next_int("rows");
        cols = next_int("columns");
        if (rows != ROWS || cols != COLS)
            $fatal(1, "model_frames: %0dx%0d frames for a %0dx%0d array", rows, cols, ROWS, COLS);
        slots = next_int("slot count");
        if (slots < 1 || slots > 16)
            $fatal(1, "model_frames: %0d slots", slots);
        for (int s = 0; s < slots; s++) begin
            lines[s] = next_int("line");
            signs[s] = next_int("sign");
        end
        frames = next_int("frame count");

        // FRAMES
        #1;
        for (int f = 0; f < frames; f++) begin
            array.new_frame();
            for (int p = 0; p < ROWS * COLS; p++)
                array.light[p] = next_real("light");

            array.reset_pairs();
            for (int s = 0; s < slots; s++)
                array.slot(lines[s], signs[s]);
            array.to_dump();

            reads = next_int("read count");
            for (int r = 0; r < reads; r++) begin
                pixel = next_int("pixel");
                hold  = next_real("hold");
                row_reads = next_int("reads before it in its row");
                vin   = array.read(pixel, hold, row_reads);
                #1 ph_amp = 1'b1;
                #1 ph_amp = 1'b0;
                #1 $fdisplay(out_file, "%0d %0d %.9e", f, pixel, vout);
            end
        end

        $fclose(out_file);
        $finish;
    end

endmodule
