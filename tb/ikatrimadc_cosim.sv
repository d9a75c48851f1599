`timescale 1ns/1ps

// ngspice's d_cosim lists each port's bits from the most significant down, port after port in
// declaration order. Icarus passes at most 32 bits through a port, so the outputs take two.
module ikatrimadc_cosim (
    input  logic [16:0] inputs,
    output logic [18:0] controls,
    output logic [13:0] results
);

    logic        clk;
    logic        rst_n;
    logic        trim_mode;
    logic        mode_b;
    logic [9:0]  delta_trim;
    logic        cmph;
    logic        cmpl;
    logic        cmpo;
    logic        phi1;
    logic        phi1e;
    logic        phi2;
    logic        dp;
    logic        dn;
    logic        modeb;
    logic        trk;
    logic        trke;
    logic [8:0]  dac;
    logic        subclk;
    logic        sarclk;
    logic [11:0] dout;
    logic        dvalid;
    logic        test_out;

    assign {clk, rst_n, trim_mode, mode_b, delta_trim, cmph, cmpl, cmpo} = inputs;
    assign controls = {phi1, phi1e, phi2, dp, dn, modeb, trk, trke, dac, subclk, sarclk};
    assign results = {dout, dvalid, test_out};

    ikatrimadc_logic logic_top (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_mode  (trim_mode),
        .mode_b     (mode_b),
        .delta_trim (delta_trim),
        .cmph       (cmph),
        .cmpl       (cmpl),
        .cmpo       (cmpo),
        .phi1       (phi1),
        .phi1e      (phi1e),
        .phi2       (phi2),
        .dp         (dp),
        .dn         (dn),
        .modeb      (modeb),
        .trk        (trk),
        .trke       (trke),
        .dac        (dac),
        .subclk     (subclk),
        .sarclk     (sarclk),
        .dout       (dout),
        .dvalid     (dvalid),
        .test_out   (test_out)
    );

endmodule
