`timescale 1ns/1ps

module ring_counter_tb;

    logic        ring_clk = 1'b0;
    logic        refclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  periods = 3'd0;
    logic [15:0] count;
    logic        overflow;
    logic        done;

    integer failures = 0;
    integer cases = 0;
    real    ring_half_ns = 2.5;

    ring_counter dut (.*);

    always #5 refclk = ~refclk;
    always #(ring_half_ns) ring_clk = ~ring_clk;

    // reference model: half REFCLK cycles over 2^(periods+3) ring periods, saturated
    function automatic real expected_count(input real ring_period_ns, input integer p);
        real cycles;
        cycles = ring_period_ns * (8 << p) / 5.0;
        return cycles > 65535.0 ? 65535.0 : cycles;
    endfunction

    task automatic measure(input real ring_period_ns, input integer p);
        real want;
        integer waited;
        ring_half_ns = ring_period_ns / 2.0;
        periods = p[2:0];
        @(posedge refclk);
        start = 1'b1;
        waited = 0;
        while (!done && waited < 2000000) begin
            @(posedge refclk);
            waited = waited + 1;
        end
        want = expected_count(ring_period_ns, p);
        cases = cases + 1;
        if (!done) begin
            $display("case %0d: no DONE for period %0.3f ns, periods %0d", cases, ring_period_ns, p);
            failures = failures + 1;
        end else if (want >= 65535.0) begin
            if (!overflow || count !== 16'hffff) begin
                $display("case %0d: count %0d overflow %0b, wanted saturation", cases, count, overflow);
                failures = failures + 1;
            end
        end else if (overflow || $itor(count) <= want - 1.0 || $itor(count) >= want + 1.0) begin
            $display("case %0d: count %0d overflow %0b, wanted %0.1f", cases, count, overflow, want);
            failures = failures + 1;
        end
        // a second read of the held result
        repeat (5) @(posedge refclk);
        if (!done) begin
            $display("case %0d: DONE fell while START was high", cases);
            failures = failures + 1;
        end
        // the ring domain must see START low for three of its periods before the next rise
        start = 1'b0;
        repeat (4) @(posedge refclk);
        #(3.0 * ring_period_ns);
        if (done || overflow || count !== 16'd0) begin
            $display("case %0d: result not cleared by START low", cases);
            failures = failures + 1;
        end
    endtask

    initial begin
        repeat (3) @(posedge refclk);
        rst_n = 1'b1;
        repeat (3) @(posedge refclk);

        // short and long ring periods, several lengths of count
        measure(4.1, 0);
        measure(4.1, 7);
        measure(37.3, 3);
        measure(120.0, 4);
        measure(251.7, 5);
        measure(6000.0, 4);
        measure(13.7, 2);

        // odd counts of half cycles, which a counter of whole cycles cannot give
        measure(13.125, 0);
        measure(62.65625, 2);
        measure(78.359375, 3);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
