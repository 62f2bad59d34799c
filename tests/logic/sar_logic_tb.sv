// Self-checking testbench of the SAR control around an ideal charge model of the converter
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 62.5;
    localparam real HALF = PERIOD / 2.0;
    localparam real VDD = 1.0;
    localparam int RANDOM_CONVERSIONS = 300;
    localparam int INTERRUPTED = 150;
    localparam int INTERRUPT_CYCLE = 8;
    localparam int REPORT_LIMIT = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        dec = 1'bx;
    logic        track;
    logic        tie;
    logic [4:1]  halve;
    logic [10:2] share;
    logic        cmp_en;
    logic [9:0]  dout;
    logic        dvalid;

    sar_logic dut (.*);

    int failures = 0;
    int cycle = 14;
    bit in_reset = 1'b0;
    bit primed = 1'b0;
    realtime last_rise = 0.0;
    logic [10:2] last_share = '0;
    bit [31:0] random_state = 32'h2545_f491;
    int edge_codes [6] = '{0, 1, 511, 512, 1022, 1023};

    // ideal charge model
    // Index 0 is Cs on S and C_R0 on R, 2 to 6 are u2 to u6, 7 to 11 are c0 to c4. The twin
    // of each signal capacitor sits at the same index plus 12.
    real capacitance [24];
    real voltage [24];
    real vin;

    initial
        for (int side = 0; side < 2; side++) begin
            capacitance[12 * side + 0] = 32.0;
            capacitance[12 * side + 1] = 0.0;
            for (int unit = 2; unit <= 6; unit++)
                capacitance[12 * side + unit] = real'(1 << (6 - unit));
            for (int unit = 7; unit <= 11; unit++)
                capacitance[12 * side + unit] = 1.0;
        end

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL t=%0t cycle %0d: %s", $realtime, cycle, message);
    endtask

    // Joins every group of capacitors that the closed switches connect and shares its charge.
    task automatic settle(input bit tie_on, input bit [4:1] halve_on);
        int group [24];
        int edge_a [32];
        int edge_b [32];
        int edges = 0;
        real charge [24];
        real total [24];
        bit changed;

        for (int m = 2; m <= 10; m++)
            if (share[m] === 1'b1) begin
                edge_a[edges] = 0;  edge_b[edges] = m;       edges++;
                edge_a[edges] = 12; edge_b[edges] = 12 + m;  edges++;
            end
        if (tie_on)
            for (int m = 2; m <= 7; m++) begin
                edge_a[edges] = 12; edge_b[edges] = 12 + m;  edges++;
            end
        for (int k = 1; k <= 4; k++)
            if (halve_on[k]) begin
                edge_a[edges] = 6 + k;  edge_b[edges] = 7 + k;   edges++;
                edge_a[edges] = 18 + k; edge_b[edges] = 19 + k;  edges++;
            end

        for (int i = 0; i < 24; i++)
            group[i] = i;
        do begin
            changed = 1'b0;
            for (int e = 0; e < edges; e++)
                if (group[edge_a[e]] != group[edge_b[e]]) begin
                    if (group[edge_a[e]] < group[edge_b[e]])
                        group[edge_b[e]] = group[edge_a[e]];
                    else
                        group[edge_a[e]] = group[edge_b[e]];
                    changed = 1'b1;
                end
        end while (changed);

        for (int i = 0; i < 24; i++) begin
            charge[i] = 0.0;
            total[i] = 0.0;
        end
        for (int i = 0; i < 24; i++) begin
            charge[group[i]] += capacitance[i] * voltage[i];
            total[group[i]]  += capacitance[i];
        end
        for (int i = 0; i < 24; i++)
            if (total[group[i]] > 0.0)
                voltage[i] = charge[group[i]] / total[group[i]];
    endtask

    // track window: S follows VIN, u2 to u6 and c0 charge to VDD, R charges to VDD, the rest clear
    task automatic precharge();
        for (int i = 0; i < 24; i++)
            voltage[i] = 0.0;
        voltage[0] = vin;
        for (int unit = 2; unit <= 7; unit++)
            voltage[unit] = VDD;
        voltage[12] = VDD;
    endtask

    // The comparator decides S > R and, on a 1, dumps every unit the drivers have armed, that is
    // every unit whose predecessor is shared (u2: comparator enabled) while it is not.
    task automatic decide();
        logic armed;
        dec = voltage[0] > voltage[12];
        for (int m = 2; m <= 10; m++) begin
            armed = (m == 2 ? cmp_en : share[m - 1]) === 1'b1 && share[m] !== 1'b1;
            if (armed && dec)
                voltage[m] = 0.0;
        end
    endtask

    // expected behaviour of the outputs in each phase
    function automatic bit tracking(input int at);
        return at == 15 || at <= 2;
    endfunction

    task automatic check_phase(input bit high);
        if (track !== tracking(cycle))
            fail($sformatf("track = %b", track));

        if (high) begin
            if (tie !== (cycle == 3))
                fail($sformatf("tie = %b in the high phase", tie));
            if (tie === 1'b1 && track !== 1'b0)
                fail("tie together with track");
            if (cmp_en !== (cycle >= 4 && cycle <= 13))
                fail($sformatf("cmp_en = %b in the high phase", cmp_en));
        end

        for (int k = 1; k <= 4; k++)
            if (cycle == 3 + k ? (!high && halve[k] !== 1'b1) : halve[k] !== 1'b0)
                fail($sformatf("halve%0d = %b", k, halve[k]));

        if ($isunknown(share))
            fail($sformatf("share = %b", share));
        else if (cycle != 14 && (last_share & ~share) != '0)
            fail($sformatf("share fell from %b to %b", last_share, share));
        if (tracking(cycle) && share != '0)
            fail($sformatf("share = %b while tracking", share));
        if (cycle == 14 && !high && share != '0)
            fail($sformatf("share = %b after cycle 14", share));
        last_share = share;
    endtask

    // DOUT and DVALID may only move at the rising edge into cycle 14
    always @(dout or dvalid)
        if (!in_reset && !(cycle == 14 && clk === 1'b1 && $realtime - last_rise < 1.0))
            fail($sformatf("DOUT %0d DVALID %b changed outside cycle 14", dout, dvalid));

    // one clock cycle with the model's events in each phase
    task automatic high_phase();
        cycle = (cycle + 1) % 16;
        last_rise = $realtime;
        clk = 1'b1;

        #1;
        if (cmp_en === 1'b1)
            dec = 1'b0;

        #1;
        settle(tie === 1'b1 && track === 1'b0, '0);
        if (track === 1'b1)
            precharge();

        #2;
        if (cmp_en === 1'b1) begin
            decide();
            settle(tie === 1'b1 && track === 1'b0, '0);
        end

        #(HALF / 2 - 4.0);
        check_phase(1'b1);
        #(HALF / 2);
    endtask

    task automatic low_phase();
        clk = 1'b0;

        #2;
        settle(1'b0, halve);
        if (track === 1'b1)
            precharge();

        #(HALF / 2 - 2.0);
        check_phase(1'b0);
        #(HALF / 2);
    endtask

    // Reset is asserted and released in low phases, away from every clock edge.
    task automatic reset_logic();
        in_reset = 1'b1;
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 4);
        repeat (2) begin
            clk = 1'b1;
            #HALF clk = 1'b0;
            #HALF;
        end
        rst_n = 1'b1;
        #(PERIOD / 4);

        cycle = 14;
        primed = 1'b0;
        last_share = share;
        if (dout !== '0 || dvalid !== 1'b0)
            fail($sformatf("DOUT %b DVALID %b after reset", dout, dvalid));
        in_reset = 1'b0;
    endtask

    // one conversion from cycle 15 to cycle 14, optionally cut short by a reset
    task automatic convert(input real level, input int stop_after);
        int expected;
        vin = level;
        expected = int'($floor(level / VDD * 1024.0));
        for (int step = 0; step < 16; step++) begin
            high_phase();
            if (cycle == 14) begin
                if (dout !== 10'(expected))
                    fail($sformatf("VIN %0.6f V: code %0d, expected %0d", level, dout, expected));
                if (dvalid !== primed)
                    fail($sformatf("DVALID %b, expected %b", dvalid, primed));
                primed = 1'b1;
            end
            low_phase();
            if (cycle == stop_after)
                return;
        end
    endtask

    function automatic bit [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // Random levels carry a fraction of an LSB that keeps every comparison away from a tie.
    initial begin
        real levels [$];
        bit [31:0] draw;

        foreach (edge_codes[i])
            levels.push_back((real'(edge_codes[i]) + 0.5) / 1024.0 * VDD);
        repeat (RANDOM_CONVERSIONS) begin
            draw = next_random();
            levels.push_back((real'(draw[9:0]) + (real'(draw[27:16]) + 0.5) / 4096.0) / 1024.0 * VDD);
        end

        #(PERIOD / 4);
        reset_logic();
        foreach (levels[i]) begin
            if (i == INTERRUPTED) begin
                convert(levels[i], INTERRUPT_CYCLE);
                reset_logic();
            end
            convert(levels[i], -1);
        end

        $display("conversions = %0d", levels.size());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
