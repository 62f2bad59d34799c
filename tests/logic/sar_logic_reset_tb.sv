// Reset test of the SAR control: unknown outputs after reset
`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam real PERIOD = 62.5;

    logic        clk;
    logic        rst_n;
    logic        dec;
    logic        track;
    logic        tie;
    logic [4:1]  halve;
    logic [10:2] share;
    logic        cmp_en;
    logic [9:0]  dout;
    logic        dvalid;

    int unknown_outputs = 0;

    sar_logic dut (.*);

    function automatic int count_unknown(input logic [26:0] bits);
        int count = 0;
        for (int i = 0; i < 27; i++)
            if ($isunknown(bits[i]))
                count++;
        return count;
    endfunction

    task automatic check(input string label);
        int count;
        count = count_unknown({dvalid, dout, cmp_en, share, halve, tie, track});
        $display("%s: %0d unknown output bits", label, count);
        unknown_outputs += count;
    endtask

    // Every input starts unknown. Reset is asserted before the clock runs, so it must clear the
    // state on its own, and the comparator input stays unknown throughout because its latch has
    // no defined state until the first evaluation.
    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        dec   = 1'bx;

        #10 rst_n = 1'b0;
        #10 check("reset asserted, clock stopped");

        clk = 1'b0;
        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        check("reset asserted, clock running");

        // release in the low phase, then one whole clock
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 4) check("one clock after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
