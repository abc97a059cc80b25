// Reset test of the readout: no output may be unknown once reset has been applied.

`timescale 1ns / 1ps

module readout_reset_tb;

    localparam int CYCLES = 40000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        mode = 1'b0;
    logic [3:0]  osr = 4'd0;
    logic [11:0] settle = 12'd4;
    logic        start = 1'b0;
    logic        bs = 1'b0;
    logic        macro_en, macro_mode, sdclk, sdrst;
    logic [1:0]  chop;
    logic [16:0] count;
    logic        done, busy, sample_valid, avg_valid;

    int unknown_outputs = 0;
    int points_checked = 0;
    int conversions = 0;
    int aborts = 0;
    int seed = 7919;
    logic reset_seen = 1'b0;

    readout dut (.*);

    always #500 clk = ~clk;

    // STIMULUS
    // rst_n falls 1 ns after time zero, because Icarus sees no edge in a reset that is low from the start.
    // Inputs then move at random, mostly in the digital mode at the test setting, so that conversions
    // finish and others are cut short by EN, MODE or reset.
    initial begin
        #1 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1300 rst_n = 1'b1;
        repeat (CYCLES) begin
            @(posedge clk);
            #1;
            if ($urandom(seed) % 400 == 0)
                en = ~en;
            if ($urandom(seed) % 300 == 0)
                mode = ~mode;
            if ($urandom(seed) % 40 == 0)
                start = 1'b1;
            else
                start = 1'b0;
            if ($urandom(seed) % 25 == 0)
                osr = $urandom(seed) % 4 == 0 ? 4'($urandom(seed) % 16) : 4'd0;
            if ($urandom(seed) % 90 == 0)
                settle = 12'($urandom(seed) % 8);
            if ($urandom(seed) % 7000 == 0) begin
                #300 rst_n = 1'b0;
                #400 rst_n = 1'b1;
            end
        end
        $display("points_checked = %0d", points_checked);
        $display("conversions = %0d", conversions);
        $display("aborts = %0d", aborts);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // The modulator's BS follows SDCLK by 60 ns and is cleared by SDRST.
    always @(posedge sdclk)
        bs <= #60 $urandom(seed) % 2;

    always @(posedge sdrst)
        bs <= #60 1'b0;

    // CHECK
    // Each output is asked alone, because Icarus 13 reads $isunknown of a concatenation as 1. Both
    // clock phases are checked, since SDCLK is clk gated and reads 0 whenever clk is low.
    task automatic check_outputs;
        points_checked++;
        unknown_outputs += $isunknown(macro_en) + $isunknown(macro_mode) + $isunknown(sdclk) + $isunknown(sdrst)
                           + $isunknown(chop) + $isunknown(count) + $isunknown(done) + $isunknown(busy)
                           + $isunknown(sample_valid) + $isunknown(avg_valid);
    endtask

    always @(clk) begin
        #250;
        if (reset_seen)
            check_outputs();
    end

    always @(posedge clk) begin
        if (done)
            conversions++;
        if (busy && !(en && mode))
            aborts++;
    end

endmodule
