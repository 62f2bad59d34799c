// SAR control of the charge-sharing converter.
// A 4-bit counter steps through the 16 clock cycles of a conversion, and reset enters cycle 14.
// The track window (sampling switch, every precharge and clear) and the halvings change on the
// rising edge; the tie, comparator enable and shares change on the falling edge, so the drivers can
// gate each with one clock phase without glitches. The shares form a thermometer code whose edge is
// the arm pointer: the first unit not yet shared is the one the comparator dumps on a 1. Each
// decision is taken from the comparator's latch at the end of its high phase.
module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic        track,
    output logic        tie,
    output logic [4:1]  halve,
    output logic [10:2] share,
    output logic        cmp_en,
    output logic [9:0]  dout,
    output logic        dvalid
);

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [9:0] bits;
    logic       primed;

    assign next_cycle = cycle + 4'd1;

    // rising-edge state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= 4'd14;
            track  <= 1'b0;
            halve  <= '0;
            dout   <= '0;
            dvalid <= 1'b0;
            primed <= 1'b0;
        end else begin
            cycle <= next_cycle;
            track <= (next_cycle == 4'd15) || (next_cycle <= 4'd2);
            for (int k = 1; k <= 4; k++)
                halve[k] <= (next_cycle == 4'(3 + k));

            // the first conversion after reset is output with DVALID low
            if (next_cycle == 4'd14) begin
                dout   <= bits;
                dvalid <= primed;
                primed <= 1'b1;
            end
        end
    end

    // falling-edge state
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tie    <= 1'b0;
            cmp_en <= 1'b0;
            share  <= '0;
            bits   <= '0;
        end else begin
            tie    <= (cycle == 4'd2);
            cmp_en <= (cycle >= 4'd3) && (cycle <= 4'd12);
            for (int m = 2; m <= 10; m++)
                share[m] <= (cycle >= 4'(2 + m)) && (cycle <= 4'd13);

            // decision n is bit 10 - n of the code, MSB first
            for (int n = 1; n <= 10; n++)
                if (cycle == 4'(3 + n))
                    bits[10 - n] <= dec;
            if (cycle == 4'd14)
                bits <= '0;
        end
    end

endmodule
