// Readout of Betrim: runs the macro's modes, counts the modulator's bitstream and drives the chop sequencer.

`timescale 1ns / 1ps

module readout (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        mode,
    input  logic [3:0]  osr,          // Nc = 64 << osr, refused but for 0 and 4 to 10
    input  logic [11:0] settle,       // analog mode only
    input  logic        start,
    input  logic        bs,
    output logic        macro_en,
    output logic        macro_mode,
    output logic        sdclk,
    output logic        sdrst,
    output logic [1:0]  chop,
    output logic [16:0] count,
    output logic        done,
    output logic        busy,
    output logic        sample_valid,
    output logic        avg_valid
);

    localparam logic [6:0] WAKE_PERIODS = 7'd64;
    localparam logic [1:0] HOLD_LAST = 2'd3;     // SDRST held for four periods before counting

    typedef enum logic [1:0] {IDLE, WAIT, HOLD, COUNT} phase_type;

    phase_type   phase;
    logic [6:0]  wake_count;
    logic [1:0]  hold_count;
    logic [3:0]  osr_held;
    logic [16:0] periods;      // SDCLK edges since SDRST fell
    logic [16:0] ones;
    logic        gate;
    logic        decided;      // the last clock edge was an SDCLK edge, so bs now holds its decision

    logic        digital, awake, accepted, finish;
    logic [16:0] length;
    logic        sequencer_en;
    logic [11:0] sequencer_settle;
    logic [1:0]  sequencer_state;
    logic        sequencer_sample, sequencer_average;

    assign digital = en & mode;
    assign awake = wake_count == WAKE_PERIODS;
    assign accepted = osr == 4'd0 || (osr >= 4'd4 && osr <= 4'd10);
    assign length = 17'd64 << osr_held;
    assign finish = phase == COUNT && decided && periods == length;

    // PINS
    assign macro_en = en;
    assign macro_mode = mode;
    assign sdclk = clk & gate;

    // WAKE
    // The count starts at the first clock edge that sees EN and MODE high. A waiting conversion's hold
    // begins on the edge after it ends, 64 whole periods after EN rose however late in its cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake_count <= '0;
        else if (!digital)
            wake_count <= '0;
        else if (!awake)
            wake_count <= wake_count + 7'd1;
    end

    // CONVERSION
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            hold_count <= '0;
            osr_held <= '0;
            periods <= '0;
            ones <= '0;
            decided <= 1'b0;
            count <= '0;
            done <= 1'b0;
            busy <= 1'b0;
            sdrst <= 1'b1;
        end else begin
            done <= 1'b0;
            decided <= gate;
            if (gate)
                periods <= periods + 17'd1;

            if (!digital) begin
                phase <= IDLE;
                busy <= 1'b0;
                sdrst <= 1'b1;
            end else begin
                case (phase)
                    IDLE:
                        if (start && accepted) begin
                            if (awake)
                                phase <= HOLD;
                            else
                                phase <= WAIT;
                            osr_held <= osr;
                            hold_count <= '0;
                            busy <= 1'b1;
                        end
                    WAIT:
                        if (awake)
                            phase <= HOLD;
                    HOLD:
                        if (hold_count == HOLD_LAST) begin
                            phase <= COUNT;
                            periods <= '0;
                            ones <= '0;
                            sdrst <= 1'b0;
                        end else
                            hold_count <= hold_count + 2'd1;
                    COUNT:
                        if (finish) begin
                            phase <= IDLE;
                            count <= ones + 17'(bs);
                            done <= 1'b1;
                            busy <= 1'b0;
                            sdrst <= 1'b1;
                        end else if (decided)
                            ones <= ones + 17'(bs);
                endcase
            end
        end
    end

    // SDCLK GATE
    // The gate changes on the falling edge, while clk is low, so SDCLK has no runt pulse. It also
    // reads en and mode, so that no SDCLK edge follows EN or MODE falling.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            gate <= 1'b0;
        else
            gate <= digital && phase == COUNT && periods != length;
    end

    // CHOP SEQUENCER
    // In the digital mode the sequencer runs only while counting, at one state every 16 periods at the
    // test setting and every 256 otherwise. A change of mode in mid-conversion drops its en for one
    // cycle, so the analog mode restarts it as EN rising does.
    assign sequencer_en = en & (mode ? phase == COUNT : phase != COUNT);
    assign sequencer_settle = mode ? (osr_held == 4'd0 ? 12'd15 : 12'd255) : settle;

    sequencer chop_sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .en           (sequencer_en),
        .settle       (sequencer_settle),
        .chop         (chop),
        .state        (sequencer_state),
        .sample_valid (sequencer_sample),
        .avg_valid    (sequencer_average)
    );

    assign sample_valid = sequencer_sample & ~mode;
    assign avg_valid = sequencer_average & ~mode;

endmodule
