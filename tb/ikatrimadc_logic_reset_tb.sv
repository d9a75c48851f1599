`timescale 1ns/1ps

module ikatrimadc_logic_reset_tb;

    localparam real PERIOD = 250.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        trim_mode = 1'b0;
    logic        mode_b = 1'b0;
    logic [9:0]  delta_trim = 10'd0;
    logic        cmph = 1'b0;
    logic        cmpl = 1'b0;
    logic        cmpo = 1'b0;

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

    int unknown_outputs = 0;
    int samples = 0;
    int seed = 20251;

    ikatrimadc_logic dut (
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

    always #(PERIOD / 2) clk = !clk;

    // comparator decisions from a fixed seed, so that the registers load known values
    always @(negedge clk) begin
        cmph <= $random(seed);
        cmpl <= $random(seed);
        cmpo <= $random(seed);
    end

    task automatic sample_outputs(input string label);
        logic [32:0] outputs;
        int count;

        outputs = {phi1, phi1e, phi2, dp, dn, modeb, trk, trke, dac, subclk, sarclk,
                   dout, dvalid, test_out};
        count = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        if (count != 0)
            $display("%s at %0t ns: %0d unknown output bits (%b)", label, $time, count, outputs);
        unknown_outputs += count;
        samples++;
    endtask

    // sampling times in periods after release, in both clock levels and past the first result
    real offsets[10] = '{0.1, 0.6, 2.3, 2.8, 8.2, 15.7, 24.3, 33.8, 40.2, 56.7};

    initial begin
        rst_n = 1'b0;

        // power-on reset, released in the low half of a period
        #(20 * PERIOD + 0.3 * PERIOD);
        rst_n = 1'b1;
        for (int i = 0; i < $size(offsets); i++) begin
            #((i == 0 ? offsets[0] : offsets[i] - offsets[i - 1]) * PERIOD);
            sample_outputs("power-on reset");
        end

        // reset in the middle of a frame, released in the high half of a period
        #(5.37 * PERIOD);
        rst_n = 1'b0;
        #(7 * PERIOD + 0.3 * PERIOD);
        rst_n = 1'b1;
        for (int i = 0; i < $size(offsets); i++) begin
            #((i == 0 ? offsets[0] : offsets[i] - offsets[i - 1]) * PERIOD);
            sample_outputs("second reset");
        end

        $display("sampled %0d times, %0d output bits each", samples, 33);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
