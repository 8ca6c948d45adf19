// hs_decim testbench around the real-number model

`timescale 1ns/1ps

module hs_decim_tb;

    localparam int PERIOD = 1000;
    localparam int HALF = PERIOD / 2;
    localparam int WAIT_CYCLES = 64;
    localparam int COARSE = 512;
    localparam int FINE = 4096;
    localparam int MAX_CONVERSIONS = 32;
    localparam int MAX_PULSES = 64;
    localparam int TIME_LIMIT_CYCLES = 40000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        conv;
    logic        range;
    logic        rst_int;
    logic        chop;
    logic [12:0] code;
    logic        done;
    logic        model_bs;
    logic        pattern_bs = 1'b0;
    logic        use_pattern = 1'b0;
    logic        bench_bs;
    logic        dut_bs;
    logic        sample_window = 1'b0;
    real         temperature;

    hs_decim dut (
        .clk(clk), .rst_n(rst_n), .conv(conv), .range(range), .bs(dut_bs),
        .rst_int(rst_int), .chop(chop), .code(code), .done(done)
    );

    hatsense_model model (
        .clk(clk), .rst_int(rst_int), .chop(chop), .trim(6'd32),
        .temperature(temperature), .bs(model_bs)
    );

    always #(HALF) clk = ~clk;

    // Present the bit to hs_decim only around the falling edge. Outside that
    // window it is inverted, so a bit taken at the rising edge (or late in
    // ph2) reads wrong and the code check catches it.
    assign bench_bs = use_pattern ? pattern_bs : model_bs;
    assign dut_bs = sample_window ? bench_bs : ~bench_bs;

    always @(posedge clk) begin
        #(HALF / 2) sample_window = 1'b1;
        #(HALF) sample_window = 1'b0;
    end

    // Results
    int failures = 0;
    int unknown_outputs = 0;
    int absolute_cycle = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $time, what);
    endtask

    // Reference sequence, kept apart from hs_decim
    int    edges = 0;
    int    conversions = 0;
    bit    active = 0;
    int    cycle = 0;
    int    length = 0;
    int    ones = 0;
    string note = "";
    string active_note = "";

    // Per conversion
    int    start_cycle [1:MAX_CONVERSIONS];
    int    length_of [1:MAX_CONVERSIONS];
    int    count_of [1:MAX_CONVERSIONS];
    int    code_of [1:MAX_CONVERSIONS];
    int    done_cycle_of [1:MAX_CONVERSIONS];
    bit    back_to_back [1:MAX_CONVERSIONS];
    bit    from_model [1:MAX_CONVERSIONS];
    real   temperature_of [1:MAX_CONVERSIONS];
    string note_of [1:MAX_CONVERSIONS];
    bit    bad_rst_int, bad_chop, bad_done_early;

    // Conversion that ended at the last rising edge, checked in the next cycle
    bit    end_pending = 0;
    int    ended = 0;
    bit    ended_bad_rst_int, ended_bad_chop, ended_bad_done_early;

    // Other observations
    int    done_pulses = 0;
    int    done_pulse_cycle [1:MAX_PULSES];
    int    first_rst_int_edge = -1;
    bit    reset_seen = 0;
    logic  done_before = 1'b0;
    logic [12:0] code_before;
    bit    compare_code = 0;
    bit    code_moved_alone = 0;
    bit    bs_unknown = 0;
    bit    idle_bad = 0;
    bit    edge_bad_rst_int = 0, edge_bad_chop = 0, edge_bad_done = 0, edge_bad_code = 0;

    // Report the flags of one conversion
    task automatic report_conversion(input int index, input bit bad_r, input bit bad_c, input bit bad_d);
        if (bad_r)
            fail($sformatf("conversion %0d (%s): rst_int not high in cycle 0 alone", index, note_of[index]));
        if (bad_c)
            fail($sformatf("conversion %0d (%s): chop not low before cycle %0d and high from it",
                           index, note_of[index], length_of[index] / 2));
        if (bad_d)
            fail($sformatf("conversion %0d (%s): done high inside the conversion", index, note_of[index]));
    endtask

    // Step the reference at each rising edge. Inputs change only in ph2, so
    // their values here are the ones hs_decim sees.
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            if (active) begin
                $display("bench: conversion %0d cut by rst_n at cycle %0d", conversions, cycle);
                report_conversion(conversions, bad_rst_int, bad_chop, bad_done_early);
            end
            edges = 0;
            active = 0;
            end_pending = 0;
            first_rst_int_edge = -1;
            compare_code = 0;
            done_before = 1'b0;
        end else begin
            edges++;
            absolute_cycle++;
            end_pending = 0;
            if (active && cycle == length - 1) begin
                active = 0;
                end_pending = 1;
                ended = conversions;
                count_of[ended] = ones;
                ended_bad_rst_int = bad_rst_int;
                ended_bad_chop = bad_chop;
                ended_bad_done_early = bad_done_early;
            end else if (active) begin
                cycle++;
            end
            if (!active && edges > WAIT_CYCLES && conv === 1'b1 && conversions < MAX_CONVERSIONS) begin
                active = 1;
                conversions++;
                cycle = 0;
                ones = 0;
                length = (range === 1'b1) ? FINE : COARSE;
                bad_rst_int = 0;
                bad_chop = 0;
                bad_done_early = 0;
                start_cycle[conversions] = absolute_cycle;
                length_of[conversions] = length;
                back_to_back[conversions] = end_pending;
                from_model[conversions] = !use_pattern;
                temperature_of[conversions] = temperature;
                note_of[conversions] = note;
                done_cycle_of[conversions] = -1;
            end
        end

    // Drive the repeating pattern just after the rising edge, as hs_ctrl does
    always @(posedge clk) begin
        #50 pattern_bs = active && (cycle % 4 == 1);
    end

    // Check the outputs in the middle of ph2
    always @(negedge clk)
        if (rst_n === 1'b1) begin
            if (active) begin
                if (bench_bs !== 1'b0 && bench_bs !== 1'b1)
                    bs_unknown = 1;
                ones += (bench_bs === 1'b1);
                if (rst_int !== (cycle == 0))
                    bad_rst_int = 1;
                if (chop !== (cycle >= length / 2))
                    bad_chop = 1;
                if (cycle > 0 && done !== 1'b0)
                    bad_done_early = 1;
            end else if (!end_pending && (rst_int !== 1'b0 || chop !== 1'b0 || done !== 1'b0)) begin
                if (!idle_bad)
                    $display("bench: outputs not low while idle at %t", $time);
                idle_bad = 1;
            end

            if (done === 1'b1 && done_before !== 1'b1 && done_pulses < MAX_PULSES) begin
                done_pulses++;
                done_pulse_cycle[done_pulses] = absolute_cycle;
            end
            for (int index = 1; index <= conversions; index++)
                if (done === 1'b1 && done_cycle_of[index] < 0 && absolute_cycle > start_cycle[index])
                    done_cycle_of[index] = absolute_cycle;
            if (compare_code && code !== code_before && done !== 1'b1)
                code_moved_alone = 1;
            compare_code = 1;
            done_before = done;
            code_before = code;

            if (rst_int === 1'b1 && first_rst_int_edge < 0)
                first_rst_int_edge = edges;

            if (end_pending)
                finish_conversion(ended);
        end

    // Check the end of one conversion in the cycle after its last
    task automatic finish_conversion(input int index);
        int expected;
        expected = (length_of[index] == COARSE) ? count_of[index] * 8 : count_of[index];
        code_of[index] = code;
        $display("bench: conversion %0d (%s), %0d cycles, %0d ones, code %0d, expected %0d",
                 index, note_of[index], length_of[index], count_of[index], code, expected);
        report_conversion(index, ended_bad_rst_int, ended_bad_chop, ended_bad_done_early);
        if (done !== 1'b1)
            fail($sformatf("conversion %0d (%s): done not high in the cycle after cycle %0d",
                           index, note_of[index], length_of[index] - 1));
        if (code !== expected)
            fail($sformatf("conversion %0d (%s): code %0d, own count gives %0d",
                           index, note_of[index], code, expected));
        if (from_model[index] && (count_of[index] == 0 || count_of[index] == length_of[index]))
            fail($sformatf("conversion %0d (%s): the model's bitstream is stuck at %0d ones",
                           index, note_of[index], count_of[index]));
        if (index > 1 && back_to_back[index])
            if (done_cycle_of[index] - done_cycle_of[index - 1] != length_of[index])
                fail($sformatf("conversion %0d (%s): done %0d cycles after the one before, expected %0d",
                               index, note_of[index], done_cycle_of[index] - done_cycle_of[index - 1],
                               length_of[index]));
    endtask

    // Edge times of the outputs
    function automatic bit off_rising_edge();
        return rst_n === 1'b1 && ($time % PERIOD) != HALF;
    endfunction

    always @(rst_int) if (off_rising_edge()) begin
        if (!edge_bad_rst_int) $display("bench: rst_int moved off a rising edge at %t", $time);
        edge_bad_rst_int = 1;
    end
    always @(chop) if (off_rising_edge()) begin
        if (!edge_bad_chop) $display("bench: chop moved off a rising edge at %t", $time);
        edge_bad_chop = 1;
    end
    always @(done) if (off_rising_edge()) begin
        if (!edge_bad_done) $display("bench: done moved off a rising edge at %t", $time);
        edge_bad_done = 1;
    end
    always @(code) if (off_rising_edge()) begin
        if (!edge_bad_code) $display("bench: code moved off a rising edge at %t", $time);
        edge_bad_code = 1;
    end

    // Count unknown outputs 1 ns after every edge from the first reset on
    always @(clk) if (reset_seen) begin
        #1;
        if ((^rst_int) === 1'bx) unknown_outputs++;
        if ((^chop) === 1'bx) unknown_outputs++;
        if ((^code) === 1'bx) unknown_outputs++;
        if ((^done) === 1'bx) unknown_outputs++;
    end

    // Wait until cycle `at` of conversion `index`, then into ph2
    task automatic at_cycle(input int index, input int at);
        do @(negedge clk); while (!(conversions == index && active && cycle == at));
        #100;
    endtask

    task automatic idle_cycles(input int count);
        repeat (count) @(negedge clk);
        #100;
    endtask

    // Stimulus
    initial begin
        $timeformat(-6, 1, " us", 0);
        $display("bench: power-up with conv low and range unknown");
        rst_n = 1'b1;
        conv = 1'b0;
        range = 1'bx;
        temperature = -20.0;
        #200;
        rst_n = 1'b0;
        reset_seen = 1;
        idle_cycles(3);
        rst_n = 1'b1;
        idle_cycles(100);

        $display("bench: coarse and fine conversions at -20 C and 100 C");
        note = "coarse at -20 C";
        range = 1'b0;
        conv = 1'b1;
        at_cycle(2, COARSE - 1);
        note = "fine at -20 C";
        range = 1'b1;
        at_cycle(3, FINE - 1);
        note = "fine at 100 C";
        temperature = 100.0;
        at_cycle(4, FINE - 1);
        note = "coarse at 100 C";
        range = 1'b0;

        $display("bench: range changed before and after half a conversion");
        at_cycle(6, 100);
        note_of[conversions] = {note_of[conversions], ", range set to 1 at cycle 100"};
        note = "fine after a range change";
        range = 1'b1;
        at_cycle(7, 3000);
        note_of[conversions] = {note_of[conversions], ", range set to 0 at cycle 3000"};
        note = "coarse after a range change";
        range = 1'b0;
        at_cycle(8, 300);
        note_of[conversions] = {note_of[conversions], ", range set to 1 at cycle 300"};
        note = "fine after a range change";
        range = 1'b1;
        at_cycle(9, 1000);
        note_of[conversions] = {note_of[conversions], ", range set to 0 at cycle 1000"};
        note = "coarse after a range change";
        range = 1'b0;

        $display("bench: repeated code from a fixed bit pattern");
        at_cycle(10, COARSE - 1);
        note = "coarse, fixed pattern";
        use_pattern = 1'b1;
        at_cycle(13, COARSE - 1);
        note = "coarse at 100 C, cut by rst_n";
        use_pattern = 1'b0;

        $display("bench: rst_n during a conversion, conv held high");
        at_cycle(14, 200);
        rst_n = 1'b0;
        idle_cycles(3);
        note = "coarse after rst_n";
        rst_n = 1'b1;
        idle_cycles(WAIT_CYCLES + 2);
        if (first_rst_int_edge != WAIT_CYCLES + 1)
            fail($sformatf("first rst_int at rising edge %0d after rst_n, expected %0d (a wait of %0d cycles)",
                           first_rst_int_edge, WAIT_CYCLES + 1, WAIT_CYCLES));

        $display("bench: conv dropped during a conversion");
        at_cycle(15, 300);
        conv = 1'b0;
        idle_cycles(COARSE + 200);
        if (conversions != 15)
            fail($sformatf("%0d conversions started, expected 15", conversions));

        check_summary();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Checks across conversions
    task automatic check_summary();
        if (code_of[11] != code_of[12] || code_of[12] != code_of[13])
            fail($sformatf("fixed pattern gave codes %0d, %0d and %0d", code_of[11], code_of[12], code_of[13]));
        if (!(code_of[4] > code_of[3]))
            fail($sformatf("fine code %0d at 100 C not above %0d at -20 C", code_of[4], code_of[3]));
        if (code_of[1] - code_of[3] > 32 || code_of[3] - code_of[1] > 32)
            fail($sformatf("coarse code %0d and fine code %0d at -20 C differ by more than 4 coarse counts",
                           code_of[1], code_of[3]));
        if (code_of[5] - code_of[4] > 32 || code_of[4] - code_of[5] > 32)
            fail($sformatf("coarse code %0d and fine code %0d at 100 C differ by more than 4 coarse counts",
                           code_of[5], code_of[4]));
        if (done_pulses != 14)
            fail($sformatf("%0d done pulses, expected 14 (every conversion but the cut one)", done_pulses));
        if (idle_bad)
            fail("rst_int, chop or done not low while idle");
        if (bs_unknown)
            fail("the bit given to hs_decim was unknown during a conversion");
        if (code_moved_alone)
            fail("code changed without done");
        if (edge_bad_rst_int)
            fail("rst_int changed off a rising clk edge");
        if (edge_bad_chop)
            fail("chop changed off a rising clk edge");
        if (edge_bad_done)
            fail("done changed off a rising clk edge");
        if (edge_bad_code)
            fail("code changed off a rising clk edge");
    endtask

    // Time limit
    initial begin
        #(longint'(TIME_LIMIT_CYCLES) * PERIOD);
        $fatal(1, "bench: time limit of %0d cycles reached", TIME_LIMIT_CYCLES);
    end

endmodule
