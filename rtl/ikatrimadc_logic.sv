`timescale 1ns/1ps

module ikatrimadc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_mode,
    input  logic        mode_b,
    input  logic [9:0]  delta_trim,
    input  logic        cmph,
    input  logic        cmpl,
    input  logic        cmpo,
    output logic        phi1,
    output logic        phi1e,
    output logic        phi2,
    output logic        dp,
    output logic        dn,
    output logic        modeb,
    output logic        trk,
    output logic        trke,
    output logic [8:0]  dac,
    output logic        subclk,
    output logic        sarclk,
    output logic [11:0] dout,
    output logic        dvalid,
    output logic        test_out
);

    logic        lfsr_bit;
    logic        lfsr_step;
    logic        result_load;
    logic        result_dp;
    logic        result_dn;
    logic        result_modeb;
    logic [11:0] corrected;

    ikatrimadc_ctrl ctrl (
        .clk          (clk),
        .rst_n        (rst_n),
        .trim_mode    (trim_mode),
        .mode_b       (mode_b),
        .lfsr_bit     (lfsr_bit),
        .cmph         (cmph),
        .cmpl         (cmpl),
        .cmpo         (cmpo),
        .phi1         (phi1),
        .phi1e        (phi1e),
        .phi2         (phi2),
        .trk          (trk),
        .trke         (trke),
        .subclk       (subclk),
        .sarclk       (sarclk),
        .dp           (dp),
        .dn           (dn),
        .modeb        (modeb),
        .dac          (dac),
        .lfsr_step    (lfsr_step),
        .result_load  (result_load),
        .result_dp    (result_dp),
        .result_dn    (result_dn),
        .result_modeb (result_modeb)
    );

    lfsr14 lfsr (
        .clk     (clk),
        .rst_n   (rst_n),
        .step    (lfsr_step),
        .bit_out (lfsr_bit)
    );

    cfcs_correct correct (
        .word       (dac),
        .dp         (result_dp),
        .dn         (result_dn),
        .modeb      (result_modeb),
        .delta_trim (delta_trim),
        .dout       (corrected)
    );

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout     <= '0;
            dvalid   <= 1'b0;
            test_out <= 1'b0;
        end else begin
            dvalid <= result_load;
            if (result_load) begin
                dout     <= corrected;
                test_out <= result_modeb;
            end
        end
    end

endmodule
