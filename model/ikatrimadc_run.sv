`timescale 1ns/1ps

module ikatrimadc_run;

    localparam real PERIOD_NS = 250.0;
    localparam real PI = 3.14159265358979;

    logic       clk;
    logic       rst_n;
    logic       trim_mode;
    logic       mode_b;
    logic [9:0] delta_trim;

    logic       cmph, cmpl, cmpo;
    logic       phi1, phi1e, phi2, dp, dn, modeb, trk, trke, subclk, sarclk;
    logic [8:0] dac;
    logic [11:0] dout;
    logic       dvalid;
    logic       test_out;

    real vinp, vinn, vrefp, vrefn, vcm, vdda, vssa;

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

    ikatrimadc_model model (
        .vinp   (vinp),
        .vinn   (vinn),
        .vrefp  (vrefp),
        .vrefn  (vrefn),
        .vcm    (vcm),
        .phi1   (phi1),
        .phi1e  (phi1e),
        .phi2   (phi2),
        .dp     (dp),
        .dn     (dn),
        .modeb  (modeb),
        .trk    (trk),
        .trke   (trke),
        .dac8   (dac[8]),
        .dac7   (dac[7]),
        .dac6   (dac[6]),
        .dac5   (dac[5]),
        .dac4   (dac[4]),
        .dac3   (dac[3]),
        .dac2   (dac[2]),
        .dac1   (dac[1]),
        .dac0   (dac[0]),
        .subclk (subclk),
        .sarclk (sarclk),
        .cmph   (cmph),
        .cmpl   (cmpl),
        .cmpo   (cmpo),
        .vdda   (vdda),
        .vssa   (vssa)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = !clk;

    int  out;
    int  trim_format;
    real amplitude;
    real frequency;
    real step_ns;
    bit  sine_running;

    task automatic apply(input real vin);
        vinp = vcm + 0.5 * vin;
        vinn = vcm - 0.5 * vin;
    endtask

    task automatic next_conversion();
        do @(negedge clk); while (!dvalid);
    endtask

    task automatic record();
        next_conversion();
        if (trim_format != 0)
            $fdisplay(out, "%0d %0d", dout, test_out);
        else
            $fdisplay(out, "%0d %0d %0d %0d %.9e", dout, test_out, model.report_d,
                      model.report_s, model.report_residue);
    endtask

    // sine source
    // The input steps every step_ns at times half a step off the clock grid, so no step falls on
    // a sampling edge.
    initial begin
        wait (sine_running);
        #(step_ns / 2.0);
        forever begin
            apply(amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9));
            #(step_ns);
        end
    end

    initial begin
        string out_path, levels_path, format, line;
        int  hold, skip, conversions, reset_periods, value, fd, count, i, k;
        real level;
        real levels [$];

        sine_running = 1'b0;
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "the runner needs +out=FILE");
        if (!$value$plusargs("format=%s", format)) format = "records";
        if (format == "trim") trim_format = 1;
        else if (format == "records") trim_format = 0;
        else $fatal(1, "unknown +format=%s", format);

        if (!$value$plusargs("vrefp=%f", vrefp)) vrefp = 0.85;
        if (!$value$plusargs("vrefn=%f", vrefn)) vrefn = 0.35;
        if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.6;
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.2;
        vssa = 0.0;
        if (!$value$plusargs("hold=%d", hold)) hold = 16383;
        if (!$value$plusargs("skip=%d", skip)) skip = 2;
        if (!$value$plusargs("reset_periods=%d", reset_periods)) reset_periods = 20;
        if (!$value$plusargs("delta_trim=%d", value)) value = 0;
        if (value < -512 || value > 511) $fatal(1, "+delta_trim=%0d is outside -512..511", value);
        delta_trim = value[9:0];
        if (!$value$plusargs("trim_mode=%d", value)) value = 0;
        trim_mode = value != 0;
        if (!$value$plusargs("mode_b=%d", value)) value = 0;
        mode_b = value != 0;
        if (hold < 1 || skip < 1) $fatal(1, "+hold and +skip must be at least 1");

        if ($value$plusargs("levels=%s", levels_path)) begin
            fd = $fopen(levels_path, "r");
            if (fd == 0) $fatal(1, "cannot open %s", levels_path);
            while (!$feof(fd)) begin
                line = "";
                if ($fgets(line, fd) == 0) break;
                count = $sscanf(line, "%f", level);
                if (count == 1) levels.push_back(level);
                else if (line != "\n" && line != "") $fatal(1, "%s: unreadable level: %s", levels_path, line);
            end
            $fclose(fd);
            if (levels.size() == 0) $fatal(1, "%s holds no level", levels_path);
            apply(levels[0]);
        end else if ($test$plusargs("sine")) begin
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "+sine needs +amplitude=V");
            if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "+sine needs +frequency=HZ");
            if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "+sine needs +conversions=N");
            if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 25.0;
            if (conversions < 1 || !(step_ns > 0.0)) $fatal(1, "bad +conversions or +step_ns");
            apply(0.0);
        end else begin
            $fatal(1, "the runner needs +levels=FILE or +sine");
        end

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_path);
        $fdisplay(out, "# ikatrimadc model, delta_trim %0d, trim_mode %0d, mode_b %0d", $signed(delta_trim),
                  trim_mode, mode_b);
        if (trim_format == 0) $fdisplay(out, "# dout test_out d s residue_v");

        rst_n = 1'b0;
        repeat (reset_periods) @(posedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;

        if (levels.size() > 0) begin
            for (k = 0; k < levels.size(); k++) begin
                @(negedge clk);
                apply(levels[k]);
                for (i = 0; i < skip; i++) next_conversion();
                $fdisplay(out, "level %.9e", levels[k]);
                for (i = 0; i < hold; i++) record();
            end
        end else begin
            sine_running = 1'b1;
            for (i = 0; i < skip; i++) next_conversion();
            for (i = 0; i < conversions; i++) record();
        end

        $fclose(out);
        $finish;
    end

endmodule
