// hatsense decimation and range logic

module hs_decim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        conv,
    input  logic        range,
    input  logic        bs,
    output logic        rst_int,
    output logic        chop,
    output logic [12:0] code,
    output logic        done
);

    localparam int WAIT_CYCLES = 64;

    logic [6:0]  wait_count;
    logic        ready;
    logic        active;
    logic        fine;
    logic [11:0] cycle;
    logic [12:0] ones;
    logic        bit_sample;

    logic [11:0] last_cycle;
    logic [11:0] half_cycle;
    logic [12:0] total;
    logic        start;

    // Sample the bitstream in ph2, when hs_ctrl holds it
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            bit_sample <= 1'b0;
        else
            bit_sample <= bs;

    // Let the bias and front end settle after reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wait_count <= '0;
            ready      <= 1'b0;
        end else if (!ready) begin
            wait_count <= wait_count + 7'd1;
            ready      <= (wait_count == WAIT_CYCLES - 1);
        end

    assign last_cycle = fine ? 12'd4095 : 12'd511;
    assign half_cycle = fine ? 12'd2048 : 12'd256;
    assign total      = ones + {12'd0, bit_sample};
    assign start      = ready && conv && (!active || cycle == last_cycle);

    // Sequence a conversion, count its ones
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active  <= 1'b0;
            fine    <= 1'b0;
            cycle   <= '0;
            ones    <= '0;
            rst_int <= 1'b0;
            chop    <= 1'b0;
            code    <= '0;
            done    <= 1'b0;
        end else begin
            done <= active && cycle == last_cycle;
            if (active && cycle == last_cycle)
                code <= fine ? total : {total[9:0], 3'b000};

            if (start) begin
                // Range holds from cycle 0 until done
                active  <= 1'b1;
                fine    <= range;
                cycle   <= '0;
                ones    <= '0;
                rst_int <= 1'b1;
                chop    <= 1'b0;
            end else if (active && cycle == last_cycle) begin
                active  <= 1'b0;
                rst_int <= 1'b0;
                chop    <= 1'b0;
            end else if (active) begin
                cycle   <= cycle + 12'd1;
                ones    <= total;
                rst_int <= 1'b0;
                if (cycle + 12'd1 == half_cycle)
                    chop <= 1'b1;
            end
        end

endmodule
