`timescale 1ns/1ps

module ring_counter_reset_tb;

    logic        ring_clk = 1'b0;
    logic        refclk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [2:0]  periods = 3'd3;
    logic [15:0] count;
    logic        overflow;
    logic        done;

    integer failures = 0;

    ring_counter dut (.*);

    always #5 refclk = ~refclk;
    always #2.3 ring_clk = ~ring_clk;

    task automatic check_known(input string when_seen);
        if ((^{count, overflow, done}) === 1'bx) begin
            $display("unknown output %s: count %b overflow %b done %b", when_seen, count, overflow, done);
            failures = failures + 1;
        end
    endtask

    initial begin
        // reset asserted at power-up with both clocks running, START low and high
        #0.5 rst_n = 1'b0;
        #0.5;
        check_known("during reset at time zero");
        repeat (3) @(posedge refclk);
        check_known("during reset");
        start = 1'b1;
        repeat (3) @(posedge refclk);
        check_known("during reset with START high");
        if (done || overflow || count !== 16'd0) begin
            $display("outputs not cleared in reset");
            failures = failures + 1;
        end

        // release and run one count, then reset in the middle of another
        start = 1'b0;
        rst_n = 1'b1;
        repeat (200) begin
            @(posedge refclk);
            check_known("after reset");
        end
        start = 1'b1;
        repeat (40) begin
            @(posedge refclk);
            check_known("counting");
        end
        rst_n = 1'b0;
        #1;
        check_known("on reset in a count");
        if (done || overflow || count !== 16'd0) begin
            $display("outputs not cleared by reset in a count");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
