// hatsense model testbench
`timescale 1ns/1ps

module model_tb;

    localparam real HALF_PERIOD = 500.0;
    localparam int  MAX_TEMPERATURES = 1024;
    localparam int  RECORD_SETTLE = 4;
    localparam int  RECORD_CYCLES = 200;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        conv = 1'b1;
    logic        range_select = 1'b1;
    logic [5:0]  trim = 6'd32;
    real         temperature = 27.0;
    logic        bs;
    logic        rst_int, chop;
    logic        decim_rst_int, decim_chop;
    logic [12:0] code;
    logic        done;

    // Record stimulus, driven here instead of by hs_decim
    bit          record_mode = 0;
    logic        record_rst_int = 1'b0;
    logic        record_chop = 1'b0;

    real         temperatures [0:MAX_TEMPERATURES-1];
    int          temperature_count = 0;
    int          conversions_each = 1;
    int          trim_code = 32;
    int          range_code = 1;
    int          chop_cycle = RECORD_CYCLES / 2;

    assign rst_int = record_mode ? record_rst_int : decim_rst_int;
    assign chop    = record_mode ? record_chop    : decim_chop;

    hs_decim decim (
        .clk(clk), .rst_n(rst_n), .conv(conv), .range(range_select), .bs(bs),
        .rst_int(decim_rst_int), .chop(decim_chop), .code(code), .done(done)
    );

    hatsense_model dut (
        .clk(clk), .rst_int(rst_int), .chop(chop), .trim(trim),
        .temperature(temperature), .bs(bs)
    );

    always #(HALF_PERIOD) clk = ~clk;

    function automatic bit is_digit(byte ch);
        return ch >= "0" && ch <= "9";
    endfunction

    // Parse a comma-separated list of temperatures
    task automatic parse_temperatures(string text);
        int first = 0;
        string item;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text[i] == ",") begin
                item = text.substr(first, i - 1);
                if (item.len() == 0) $fatal(1, "model_tb: empty item in +temps=%s", text);
                for (int k = 0; k < item.len(); k++)
                    if (!(is_digit(item[k]) || item[k] == "." || item[k] == "-" || item[k] == "+"
                          || item[k] == "e" || item[k] == "E"))
                        $fatal(1, "model_tb: temperature '%s' is not a number", item);
                if (temperature_count == MAX_TEMPERATURES)
                    $fatal(1, "model_tb: more than %0d temperatures", MAX_TEMPERATURES);
                temperatures[temperature_count] = item.atoreal();
                temperature_count++;
                first = i + 1;
            end
        end
    endtask

    // Read the plusargs
    initial begin
        string list;
        real   single;
        if ($test$plusargs("record")) record_mode = 1;
        if ($value$plusargs("temps=%s", list))
            parse_temperatures(list);
        else if ($value$plusargs("temperature=%f", single)) begin
            temperatures[0] = single;
            temperature_count = 1;
        end else begin
            temperatures[0] = 27.0;
            temperature_count = 1;
        end
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("range=%d", range_code));
        void'($value$plusargs("count=%d", conversions_each));
        void'($value$plusargs("chop_cycle=%d", chop_cycle));
        if (trim_code < 0 || trim_code > 63) $fatal(1, "model_tb: trim %0d outside 0..63", trim_code);
        if (range_code != 0 && range_code != 1) $fatal(1, "model_tb: range must be 0 or 1");
        if (conversions_each < 1) $fatal(1, "model_tb: count must be at least 1");
        trim = trim_code[5:0];
        range_select = range_code[0];
        temperature = temperatures[0];
    end

    // Record: 4 settling cycles in reset, then 200 counted cycles. A
    // chop_cycle of 200 or more keeps chop low, to check the residue sign.
    initial begin
        string bits;
        int    ones;
        real   corrected;
        #1;
        if (record_mode) begin
            conv = 1'b0;
            record_rst_int = 1'b1;
            ones = 0;
            bits = "";
            for (int cycle = 0; cycle < RECORD_SETTLE + RECORD_CYCLES; cycle++) begin
                @(posedge clk);
                record_rst_int <= (cycle <= RECORD_SETTLE);
                if (cycle == RECORD_SETTLE + chop_cycle) record_chop <= 1'b1;
                @(negedge clk);
                if (cycle >= RECORD_SETTLE) begin
                    ones += bs;
                    bits = {bits, bs ? "1" : "0"};
                end
            end

            // Take the residue after the last transfer
            @(posedge clk);
            #1;
            corrected = ones + (record_chop ? -1.0 : 1.0) * dut.v / dut.residue_step;
            $display("record temperature=%.6f trim=%0d count=%0d chop=%0d v=%.9e residue_step=%.9e corrected=%.9f bits=%s",
                     temperature, trim_code, ones, record_chop, dut.v, dut.residue_step, corrected, bits);
            $display("end records=1");
            $finish;
        end
    end

    // Trace the held state of every record cycle, after the transfer before it
    bit trace_mode = 0;
    int trace_cycle = 0;
    initial if ($test$plusargs("trace")) trace_mode = 1;
    always @(posedge clk) begin
        #1;
        if (record_mode && trace_mode) begin
            $display("trace cycle=%0d v=%.9e bs=%0d chop=%0d", trace_cycle, dut.v, bs, record_chop);
            trace_cycle++;
        end
    end

    // Release reset between clock edges
    initial begin
        #1;
        if (!record_mode) begin
            #(3 * HALF_PERIOD);
            rst_n = 1'b1;
        end
    end

    // Count the bits and cycles of each conversion as hs_decim sees them
    int  bit_count = 0;
    int  cycle_count = 0;
    bit  counting = 0;
    logic chop_last = 1'b0;
    logic rst_int_last = 1'b0;

    always @(negedge clk) begin
        chop_last <= chop;
        if (counting && !record_mode) bit_count += bs;
    end

    int  conversion = 0;
    int  temperature_index = 0;
    int  in_temperature = 0;
    longint watchdog = 0;
    longint watchdog_limit;

    initial begin
        #2;
        watchdog_limit = 200 + longint'(temperature_count) * conversions_each * 4100 + 8192;
    end

    always @(posedge clk) begin
        int  ones, length;
        real sign, corrected;
        #1;
        watchdog++;
        if (!record_mode && watchdog > watchdog_limit)
            $fatal(1, "model_tb: no end after %0d cycles", watchdog);
        if (counting) cycle_count++;

        if (!record_mode && done) begin
            length = range_select ? 4096 : 512;
            ones = range_select ? code : code >> 3;
            if (!counting) $fatal(1, "model_tb: done without a conversion start");
            if (ones != bit_count)
                $fatal(1, "model_tb: hs_decim counted %0d ones, the bitstream held %0d", ones, bit_count);

            // Residue with the chop sign of the last cycle
            sign = chop_last ? -1.0 : 1.0;
            corrected = (ones + sign * dut.v / dut.residue_step) * 4096.0 / length;
            $display("conv index=%0d temperature=%.6f trim=%0d range=%0d code=%0d ones=%0d chop=%0d v=%.9e residue_step=%.9e corrected=%.9f cycles=%0d",
                     conversion, temperature, trim_code, range_code, code, ones, chop_last,
                     dut.v, dut.residue_step, corrected, cycle_count);
            conversion++;
            in_temperature++;
            if (in_temperature == conversions_each) begin
                in_temperature = 0;
                temperature_index++;
                if (temperature_index == temperature_count) begin
                    $display("end conversions=%0d", conversion);
                    $finish;
                end
                temperature = temperatures[temperature_index];
            end
            counting = 0;
        end

        // A conversion starts with rst_int rising
        if (!record_mode && rst_int && !rst_int_last) begin
            counting = 1;
            cycle_count = 0;
            bit_count = 0;
        end
        rst_int_last = rst_int;
    end

endmodule
