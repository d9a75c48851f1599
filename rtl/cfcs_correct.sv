`timescale 1ns/1ps

module cfcs_correct (
    input  logic        [8:0]  word,
    input  logic               dp,
    input  logic               dn,
    input  logic               modeb,
    input  logic signed [9:0]  delta_trim,
    output logic        [11:0] dout
);

    logic signed [13:0] d;
    logic signed [13:0] s;
    logic signed [13:0] offset;
    logic signed [23:0] product;
    logic signed [23:0] rounded;
    logic signed [13:0] correction;
    logic signed [13:0] raw;

    assign d = (dp && !dn) ? 14'sd1 : (dn && !dp) ? -14'sd1 : 14'sd0;
    assign s = $signed({5'b00000, word});

    // 2 (S - 255.5 - 240 D), exact in integers
    assign offset = 14'sd2 * s - 14'sd511 - 14'sd480 * d;

    // 4 m (Delta / 2) (S - 255.5 - 240 D) = m DELTA_TRIM offset / 2^15
    assign product = modeb ? -(delta_trim * offset) : delta_trim * offset;

    // round half up: floor((2^14 - product) / 2^15)
    assign rounded = (24'sd16384 - product) >>> 15;
    assign correction = rounded[13:0];

    // the result lies within 66 to 4030, so it needs no saturation
    assign raw = 14'sd960 * d + 14'sd4 * s + 14'sd1026 + correction;
    assign dout = raw[11:0];

endmodule
