// Reset test of the calibration engine: no output bit may be X or Z once reset is applied.

`timescale 1ns / 1ps

module reset_tb;

    logic clk;
    logic rst_n, dh, dl, fh, fl;
    logic signed [3:0] trim_high, trim_low;

    int samples = 0;
    int unknown_bits = 0;
    int seed = 11;

    calibration_engine dut (
        .clk(clk),
        .rst_n(rst_n),
        .dh(dh),
        .dl(dl),
        .fh(fh),
        .fl(fl),
        .trim_high(trim_high),
        .trim_low(trim_low)
    );

    task automatic inspect(input string moment);
        logic [7:0] outputs;
        int found;
        outputs = {trim_high, trim_low};
        found = 0;
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
        if (found != 0)
            $display("unknown output bits at %0t (%s): trim_high %b, trim_low %b",
                     $time, moment, trim_high, trim_low);
        samples += 1;
        unknown_bits += found;
    endtask

    task automatic randomize_inputs;
        dh = $random(seed);
        dl = $random(seed);
        fh = $random(seed);
        fl = $random(seed);
    endtask

    task automatic unknown_inputs;
        dh = 1'bx;
        dl = 1'bz;
        fh = 1'bx;
        fl = 1'bx;
    endtask

    initial begin
        clk = 1'b0;
        unknown_inputs();

        // power-up with reset and every input unknown, before any clock edge
        #3 rst_n = 1'b0;
        #1 inspect("reset, no clock yet");

        repeat (3) begin
            #5 clk = 1'b1;
            #1 inspect("reset, clock rising");
            #4 clk = 1'b0;
        end

        // release, then two windows and a few clocks of random conversions
        #2 rst_n = 1'b1;
        randomize_inputs();
        #1 inspect("released");
        repeat (520) begin
            #2 clk = 1'b1;
            #1 inspect("running");
            randomize_inputs();
            #2 clk = 1'b0;
        end

        // reset again between clock edges, the inputs alternating between unknown and random
        #2 rst_n = 1'b0;
        #1 inspect("reset while running");
        repeat (4) begin
            unknown_inputs();
            #2 clk = 1'b1;
            #1 inspect("held in reset");
            randomize_inputs();
            #2 clk = 1'b0;
        end
        #2 rst_n = 1'b1;
        repeat (8) begin
            #2 clk = 1'b1;
            #1 inspect("running after the second reset");
            randomize_inputs();
            #2 clk = 1'b0;
        end

        $display("reset test result: samples=%0d unknown_bits=%0d", samples, unknown_bits);
        $finish;
    end

endmodule
