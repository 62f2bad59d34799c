// d_cosim wrapper: vlnggen reorders ports, so the logic is seen through one vector each way.
// The ngspice shim shifts a 32-bit int, so each vector stays under 32 bits.
module sar_logic_cosim (
    input  logic [2:0]  din,
    output logic [26:0] dout_vec
);
    logic        track, tie, cmp_en, dvalid;
    logic [4:1]  halve;
    logic [10:2] share;
    logic [9:0]  dout;

    sar_logic u_logic (
        .clk(din[0]), .rst_n(din[1]), .dec(din[2]),
        .track, .tie, .halve, .share, .cmp_en, .dout, .dvalid
    );

    assign dout_vec = {dvalid, dout, cmp_en, share, halve, tie, track};
endmodule
