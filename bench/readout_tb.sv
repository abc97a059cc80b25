// Self-checking testbench of the readout around a behavioural first-order modulator.

`timescale 1ns / 1ps

module readout_tb;

    localparam real PERIOD = 1000.0;
    localparam real REFERENCE_UA = 7.5;
    localparam real WAKE_NS = 64000.0;
    localparam int  HOLD_CYCLES = 5;           // from the edge that sees start to the first SDCLK edge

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

    int failures = 0;
    int checks = 0;
    int conversions = 0;
    int cycle = 0;

    readout dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        cycle++;

    task automatic expect_that(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 30)
                $display("FAIL %t, cycle %0d: %s (en %b mode %b busy %b done %b sdrst %b chop %b count %0d)",
                         $time, cycle, what, en, mode, busy, done, sdrst, chop, count);
        end
    endtask

    function automatic logic [1:0] successor(input logic [1:0] code);
        case (code)
            2'b00:   return 2'b01;
            2'b01:   return 2'b11;
            2'b11:   return 2'b10;
            default: return 2'b00;
        endcase
    endfunction

    function automatic int periods_of(input logic [3:0] code);
        return 64 << code;
    endfunction

    // MODULATOR MODEL
    // Each SDCLK edge adds one period of input_ua, less the reference if the last decision was 1, and
    // decides on the sign. The steering follows the decision at once, and the BS pin bs_delay later.
    // SDRST holds the charge at zero and clears the decision and BS.
    real  input_ua = 0.0;
    real  bs_delay = 40.0;
    real  charge = 0.0;                        // fC
    logic decision = 1'b0;
    int   decisions = 0;
    int   decided_ones = 0;

    always @(posedge sdclk)
        if (sdrst === 1'b0) begin
            charge += (input_ua - (decision ? REFERENCE_UA : 0.0)) * PERIOD;
            decision = charge > 0.0;
            decisions++;
            decided_ones += decision;
        end

    always @(sdrst) begin
        charge = 0.0;
        decision = 1'b0;
        if (sdrst === 1'b0) begin
            decisions = 0;
            decided_ones = 0;
        end
    end

    always @(decision, sdrst)
        bs <= #(bs_delay) decision & (sdrst === 1'b0);

    // REFERENCE SEQUENCER
    // In the analog mode the chop pins must follow a sequencer driven straight from EN, as before the readout.
    logic       reference_en = 1'b0;
    logic       compare_analog = 1'b0;
    logic [1:0] reference_chop, reference_state;
    logic       reference_sample, reference_average;

    sequencer reference (.clk, .rst_n, .en(reference_en), .settle, .chop(reference_chop), .state(reference_state),
                         .sample_valid(reference_sample), .avg_valid(reference_average));

    // SDCLK AND CHOP DURING A CONVERSION
    // Every SDCLK period is one clock period, the first counted from SDRST falling. The chop state is 00
    // when SDRST falls and steps in Gray order on every interval-th SDCLK edge.
    realtime released_at = 0.0, last_sdclk = 0.0, digital_since = 0.0;
    int      sdclk_edges = 0, chop_steps = 0, interval = 16, sdclk_total = 0;
    logic    digital_input = 1'b0;

    always @(negedge sdrst) begin
        released_at = $realtime;
        sdclk_edges = 0;
        chop_steps = 0;
        expect_that(chop == 2'b00, "chop at 00 when SDRST falls");
        expect_that($realtime - digital_since >= WAKE_NS, "SDRST held for 64 us after EN and MODE rise");
    end

    always @(posedge sdclk) begin
        sdclk_total++;
        expect_that(sdrst === 1'b0, "SDCLK rises only while SDRST is low");
        if (sdclk_edges == 0)
            expect_that($realtime - released_at == PERIOD, "first SDCLK edge one period after SDRST falls");
        else
            expect_that($realtime - last_sdclk == PERIOD, "SDCLK period of one clock period");
        sdclk_edges++;
        last_sdclk = $realtime;
    end

    // FLAGS
    // Sampled 100 ns after the falling edge. A flag or output that follows a register may lag an input
    // by one edge.
    logic       done_before = 1'b0, busy_before = 1'b0, digital_before = 1'b0, mode_before = 1'b0;
    logic [1:0] chop_before = 2'b00;

    always @(negedge clk) begin
        #100;
        if (rst_n) begin
            if (chop != chop_before && mode && !sdrst) begin
                chop_steps++;
                expect_that(sdclk_edges == chop_steps * interval, "chop steps on every interval-th SDCLK edge");
                expect_that(chop == successor(chop_before), "chop steps in Gray order");
            end
            expect_that(!(done && done_before), "done lasts one cycle");
            if (done)
                expect_that(busy_before && !busy, "busy falls as done rises");
            expect_that(macro_en === en && macro_mode === mode, "EN and MODE follow en and mode");
            expect_that(!sdclk, "SDCLK low while clk is low");
            if (mode)
                expect_that(!sample_valid && !avg_valid, "no ADC flags in the digital mode");
            if (mode && mode_before && sdrst)
                expect_that(chop == 2'b00, "chop at 00 while SDRST is held in the digital mode");
            if (!digital_input && !digital_before)
                expect_that(sdrst && !busy && !done, "SDRST held and busy low outside the digital mode");
            if (compare_analog)
                expect_that(chop === reference_chop && sample_valid === reference_sample
                            && avg_valid === reference_average, "analog mode as the sequencer alone");
        end
        chop_before = chop;
        done_before = done;
        busy_before = busy;
        digital_before = digital_input;
        mode_before = mode;
    end

    // STIMULUS HELPERS
    task automatic cycles(input int number);
        repeat (number) @(posedge clk);
        #1;
    endtask

    task automatic set_inputs(input logic new_en, input logic new_mode);
        if ((new_en && new_mode) && !(en && mode))
            digital_since = $realtime;
        en = new_en;
        mode = new_mode;
        digital_input = new_en && new_mode;
        reference_en = new_en && !new_mode;
    endtask

    // Waits for done after a start seen at edge `from`, checks the count and returns one cycle later.
    task automatic finish_conversion(input int from, input int expected_cycles, input logic [3:0] code, input real ratio);
        int nc, limit;
        real ideal;
        nc = periods_of(code);
        limit = from + expected_cycles + 10;
        while (!done && cycle < limit) begin
            expect_that(busy, "busy from start to done");
            cycles(1);
        end
        ideal = nc * ratio;
        conversions++;
        expect_that(done, "done comes");
        expect_that(cycle - from == expected_cycles, "conversion length");
        expect_that(decisions == nc, "exactly Nc SDCLK edges with SDRST low");
        expect_that(count == decided_ones, "count is the number of ones among the Nc decisions");
        expect_that(count >= ideal - 1.0 && count <= ideal + 1.0, "count within one of Nc x Iin / Iref");
        $display("count %0d at Nc %0d, Iin / Iref %.4f, BS delay %.0f ns, against Nc x Iin / Iref of %.2f",
                 count, nc, ratio, bs_delay, ideal);
        cycles(1);
    endtask

    // Starts a conversion on an awake readout at the next edge and waits for it.
    task automatic convert(input logic [3:0] code, input real ratio);
        int from;
        osr = code;
        interval = code == 4'd0 ? 16 : 256;
        input_ua = ratio * REFERENCE_UA;
        start = 1'b1;
        from = cycle + 1;
        cycles(1);
        start = 1'b0;
        expect_that(busy, "busy the cycle after start");
        finish_conversion(from, HOLD_CYCLES + periods_of(code), code, ratio);
    endtask

    task automatic expect_quiet(input int number, input string what);
        int edges_before;
        edges_before = sdclk_total;
        repeat (number) begin
            expect_that(!busy && !done && sdrst, what);
            cycles(1);
        end
        expect_that(sdclk_total == edges_before, what);
    endtask

    // STIMULUS
    int from, kept, samples_seen;
    real ratios_short[6] = '{0.02, 0.27, 0.32, 0.55, 0.77, 0.98};
    real ratios_long[3] = '{0.32, 0.55, 0.83};

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #1 rst_n = 1'b0;
        #1800 rst_n = 1'b1;
        cycles(3);
        expect_that(sdrst && !busy && !done && count == 0 && chop == 2'b00, "idle after reset");

        // Analog mode from EN rising: no wake, and start ignored
        compare_analog = 1'b1;
        set_inputs(1'b1, 1'b0);
        from = cycle;
        cycles(4);
        expect_that(chop == 2'b00, "state 00 in the first five cycles after EN");
        cycles(1);
        expect_that(chop == 2'b01, "first chop step five cycles after EN");
        start = 1'b1;
        expect_quiet(30, "start ignored in the analog mode");
        start = 1'b0;
        cycles(40);
        set_inputs(1'b0, 1'b0);
        cycles(3);
        set_inputs(1'b1, 1'b0);
        cycles(40);
        compare_analog = 1'b0;

        // Digital mode from EN rising with start at once: wake, hold, then one conversion at the test setting
        set_inputs(1'b0, 1'b1);
        cycles(5);
        osr = 4'd0;
        input_ua = 0.41 * REFERENCE_UA;
        interval = 16;
        set_inputs(1'b1, 1'b1);
        start = 1'b1;
        from = cycle + 1;
        cycles(1);
        start = 1'b0;
        expect_that(busy && sdrst, "busy through the wake");
        cycles(62);
        expect_that(busy && sdrst && chop == 2'b00, "SDRST held and chop at 00 through the wake");
        finish_conversion(from, 64 + HOLD_CYCLES + 64, 4'd0, 0.41);
        expect_that(released_at - digital_since == 68 * PERIOD + PERIOD - 1.0, "SDRST falls 68 cycles after the first edge");
        expect_quiet(5, "one conversion for one start");

        // Known inputs at the test setting and at 2^10
        foreach (ratios_short[index])
            convert(4'd0, ratios_short[index]);
        foreach (ratios_long[index])
            convert(4'd4, ratios_long[index]);

        // BS late by most of a period
        bs_delay = 700.0;
        foreach (ratios_short[index])
            convert(4'd0, ratios_short[index]);
        convert(4'd4, 0.32);
        bs_delay = 40.0;

        // Every other length up to 2^16
        for (int code = 5; code <= 10; code++)
            convert(code[3:0], 0.61);

        // Start held high gives conversions back to back
        osr = 4'd0;
        input_ua = 0.5 * REFERENCE_UA;
        interval = 16;
        start = 1'b1;
        from = cycle + 1;
        cycles(1);
        finish_conversion(from, HOLD_CYCLES + 64, 4'd0, 0.5);
        from = cycle;
        finish_conversion(from, HOLD_CYCLES + 64, 4'd0, 0.5);
        from = cycle;
        start = 1'b0;
        finish_conversion(from, HOLD_CYCLES + 64, 4'd0, 0.5);
        expect_quiet(3, "no conversion after start falls");

        // Start during a conversion, and osr moved during it, are ignored
        input_ua = 0.3 * REFERENCE_UA;
        start = 1'b1;
        from = cycle + 1;
        cycles(1);
        start = 1'b0;
        osr = 4'd4;
        cycles(20);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        finish_conversion(from, HOLD_CYCLES + 64, 4'd0, 0.3);
        expect_quiet(5, "no conversion from a start while busy");

        // An osr code outside the test setting and 2^10 to 2^16 is refused
        for (int code = 1; code <= 15; code++)
            if (code <= 3 || code >= 11) begin
                osr = code[3:0];
                start = 1'b1;
                cycles(1);
                start = 1'b0;
                expect_quiet(4, "start refused for an osr code out of range");
            end
        convert(4'd0, 0.66);

        // EN falling mid-conversion aborts: no done, count kept, then a new wake
        kept = count;
        osr = 4'd4;
        interval = 256;
        input_ua = 0.5 * REFERENCE_UA;
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(300);
        set_inputs(1'b0, 1'b1);
        cycles(1);
        expect_quiet(10, "EN falling aborts the conversion");
        expect_that(count == kept && chop == 2'b00, "count kept and chop at 00 after the abort");
        set_inputs(1'b1, 1'b1);
        start = 1'b1;
        from = cycle + 1;
        cycles(1);
        start = 1'b0;
        finish_conversion(from, 64 + HOLD_CYCLES + 1024, 4'd4, 0.5);

        // A change to the analog mode mid-conversion aborts, and the sequencer starts afresh
        kept = count;
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(600);
        set_inputs(1'b1, 1'b0);
        cycles(1);
        expect_that(!busy && !done && sdrst && count == kept, "a change of mode aborts the conversion");
        samples_seen = 0;
        for (int age = 1; age < 25; age++) begin
            if (sample_valid) begin
                samples_seen++;
                expect_that(age == 5 * samples_seen, "a sample every five cycles, one cycle after EN would give it");
                expect_that(avg_valid == (samples_seen == 4), "avg_valid with the fourth new sample");
            end
            cycles(1);
        end
        expect_that(samples_seen == 4, "four samples in the 24 cycles after the change");

        // A change into the digital mode runs the wake again
        osr = 4'd0;
        interval = 16;
        input_ua = 0.72 * REFERENCE_UA;
        set_inputs(1'b1, 1'b1);
        start = 1'b1;
        from = cycle + 1;
        cycles(1);
        start = 1'b0;
        finish_conversion(from, 64 + HOLD_CYCLES + 64, 4'd0, 0.72);

        // Reset mid-conversion
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(30);
        #200 rst_n = 1'b0;
        #300 rst_n = 1'b1;
        cycles(1);
        expect_that(!busy && !done && sdrst && count == 0 && chop == 2'b00, "reset clears the conversion");

        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #400_000_000;
        failures++;
        $display("FAIL the testbench ran out of time");
        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
