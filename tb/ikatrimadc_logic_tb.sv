`timescale 1ns/1ps

module ikatrimadc_logic_tb;

    localparam real PERIOD = 250.0;
    localparam real VREF = 0.5;
    localparam real LSB = VREF / 480.0;
    localparam int LFSR_PERIOD = 16383;
    localparam int MAX_CONVERSIONS = 34000;
    localparam int MAX_MESSAGES = 40;

    // plan, in conversions
    localparam int FIRST_RUN = 300;
    localparam int RESET_PERIODS = 12;
    localparam int SECOND_RUN = 30;
    localparam int TRIM_RUN = 2 * LFSR_PERIOD + 8;
    localparam int LAST_RUN = 30;
    localparam int CORRECTION_FIRST = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        trim_mode = 1'b0;
    logic        mode_b = 1'b0;
    logic [9:0]  delta_trim = 10'd0;

    real vinp = 0.6;
    real vinn = 0.6;
    real vrefp = 0.85;
    real vrefn = 0.35;
    real vcm = 0.6;
    real vdda = 1.2;
    real vssa = 0.0;

    logic        cmph, cmpl, cmpo;
    logic        phi1, phi1e, phi2, dp, dn, modeb, trk, trke, subclk, sarclk;
    logic [8:0]  dac;
    logic [11:0] dout;
    logic        dvalid;
    logic        test_out;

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

    ikatrimadc_model model (
        .vinp   (vinp),
        .vinn   (vinn),
        .vrefp  (vrefp),
        .vrefn  (vrefn),
        .vcm    (vcm),
        .vdda   (vdda),
        .vssa   (vssa),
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
        .cmpo   (cmpo)
    );

    always #(PERIOD / 2) clk = !clk;

    // bookkeeping
    int failures = 0;
    int messages = 0;
    int seed = 7919;

    // a conversion is numbered by the frame in which its input is sampled
    int  d_of [0:MAX_CONVERSIONS-1];
    int  s_of [0:MAX_CONVERSIONS-1];
    int  s_bits_of [0:MAX_CONVERSIONS-1];
    int  mode_of [0:MAX_CONVERSIONS-1];
    int  pin_mode_of [0:MAX_CONVERSIONS-1];
    int  trim_of [0:MAX_CONVERSIONS-1];
    int  delta_of [0:MAX_CONVERSIONS-1];
    real vin_of [0:MAX_CONVERSIONS-1];
    bit  checked_of [0:MAX_CONVERSIONS-1];

    int base = 0;
    int frame = -1;
    int half = -1;
    int periods_since_release = 0;
    int precharge_last = -1;
    bit reset_done = 1'b0;
    int reset_periods_left = 0;
    int second_base = -1;
    int trim_first = -1;
    int trim_last = -1;
    int last_conversion = -1;
    int douts_checked = 0;
    int correction_checked = 0;
    int clock_periods = 0;
    bit finished = 1'b0;

    task automatic fail(input string text);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL at %0t ns (frame %0d, half %0d): %s", $time, frame, half, text);
        else if (messages == MAX_MESSAGES)
            $display("further failures are counted, not printed");
        messages++;
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic logic [9:0] random_trim();
        return $random(seed);
    endfunction

    task automatic set_input(input real value);
        vinp = vcm + 0.5 * value;
        vinn = vcm - 0.5 * value;
    endtask

    // expected dout from the arithmetic of the transfer, in reals
    function automatic int expected_dout(input int d, input int s, input int mode_bit,
                                         input int trim);
        real x, delta, m, corrected;
        x = 240.0 * d + s - 255.5;
        delta = trim / 32768.0;
        m = mode_bit ? -1.0 : 1.0;
        corrected = x - m * (delta / 2.0) * (s - 255.5 - 240.0 * d);
        return $rtoi($floor(4.0 * corrected + 2048.0 + 0.5));
    endfunction

    // Correction case at VIN = 288.5 LSB' = 0.3005208 V, inside the D = +1 segment. The ideal
    // residue is 2 VIN - VREF = 0.1010417 V = 48.5 SAR codes above mid-scale, so S = 304 and
    // X = 240 + 304 - 255.5 = 288.5, which is 4 X + 2048 = 3202 (800.5 in 10-bit codes) before
    // correction. With DELTA_TRIM = +100 (Delta = 0.30518 %) and S - 255.5 - 240 D = -191.5:
    //   mode A  4 X + 2048 + 2 Delta 191.5 = 3202 + 1.1688 = 3203.17, DOUT = 3203 (800.75)
    //   mode B  3202 - 1.1688 = 3200.83, DOUT = 3201 (800.25)
    // and with DELTA_TRIM = -100 the two swap (A 3201, B 3203). In mode A a 10-bit output
    // would round 800.79 to 801, the code that the uncorrected 800.5 gives too.
    localparam real CORRECTION_VIN = 288.5 * LSB;
    localparam int  CORRECTION_S = 304;

    function automatic bit is_correction(input int c);
        return c >= CORRECTION_FIRST && c < CORRECTION_FIRST + 4;
    endfunction

    function automatic int correction_trim(input int c);
        return c - CORRECTION_FIRST < 2 ? 100 : -100;
    endfunction

    function automatic int correction_mode(input int c);
        return (c - CORRECTION_FIRST) % 2;
    endfunction

    function automatic int correction_dout(input int c);
        case (c - CORRECTION_FIRST)
            0: return 3203;
            1: return 3201;
            2: return 3201;
            default: return 3203;
        endcase
    endfunction

    // inputs near both thresholds, at zero, at full scale and past it
    localparam int EDGE_INPUTS = 14;

    function automatic real edge_input(input int c);
        case (c)
            0: return 0.0;
            1: return 1.0e-4;
            2: return -1.0e-4;
            3: return 0.1245;
            4: return 0.1255;
            5: return -0.1245;
            6: return -0.1255;
            7: return 0.25;
            8: return -0.25;
            9: return 0.4995;
            10: return -0.4995;
            11: return 0.5;
            12: return -0.5;
            default: return 0.51;
        endcase
    endfunction

    // stimulus of conversion c, set at 1.25 T of its sampling frame; DELTA_TRIM applies to
    // the result of conversion c - 1, which loads at 1.0 T of the next frame
    task automatic apply_stimulus(input int c);
        int previous;
        bit in_trim;
        real value;

        in_trim = trim_first >= 0 && c >= trim_first && c <= trim_last;
        if (c < EDGE_INPUTS)
            value = edge_input(c);
        else if (is_correction(c))
            value = CORRECTION_VIN;
        else
            value = uniform(-0.5, 0.5);
        set_input(value);
        vin_of[c] = value;

        if (is_correction(c))
            mode_b = correction_mode(c);
        else
            mode_b = $random(seed);
        trim_mode = in_trim;
        pin_mode_of[c] = mode_b;
        trim_of[c] = in_trim;

        previous = c - 1;
        if (previous >= 0) begin
            if (is_correction(previous))
                delta_trim = correction_trim(previous);
            else if (previous % 5 == 0)
                delta_trim = 10'd0;
            else
                delta_trim = random_trim();
            delta_of[previous] = $signed(delta_trim);
        end
    endtask

    // phases in each half period of the frame
    task automatic check_phases(input int h);
        logic [6:0] expected;
        logic [6:0] actual;
        expected[6] = h >= 15;                  // phi1 7.5 to 16.0
        expected[5] = h >= 15 && h < 31;        // phi1e 7.5 to 15.5
        expected[4] = h >= 1 && h < 14;         // phi2 0.5 to 7.0
        expected[3] = h >= 1 && h < 14;         // trk 0.5 to 7.0
        expected[2] = h >= 1 && h < 13;         // trke 0.5 to 6.5
        expected[1] = h >= 30;                  // subclk 15.0 to 16.0
        expected[0] = h >= 15 && h % 2 == 1;    // sarclk 7.5, 8.5 ... 15.5
        actual = {phi1, phi1e, phi2, trk, trke, subclk, sarclk};
        if (actual !== expected)
            fail($sformatf("phases phi1 phi1e phi2 trk trke subclk sarclk = %b, expected %b",
                           actual, expected));
    endtask

    // phi1 and phi2 in the high halves of alternate periods, nothing else
    task automatic check_precharge();
        if ({trk, trke, subclk, sarclk} !== 4'b0000)
            fail($sformatf("trk trke subclk sarclk = %b while the frames are stopped",
                           {trk, trke, subclk, sarclk}));
        if (dvalid !== 1'b0)
            fail("dvalid while the frames are stopped");
        if (phi1e !== phi1)
            fail("phi1e differs from phi1 while the frames are stopped");
        if (clk) begin
            if ({phi1, phi2} !== 2'b10 && {phi1, phi2} !== 2'b01) begin
                fail($sformatf("phi1 phi2 = %b in a high half of reset", {phi1, phi2}));
            end else begin
                if (precharge_last >= 0 && phi1 == precharge_last)
                    fail("phi1 and phi2 do not alternate in reset");
                precharge_last = phi1;
            end
        end else if ({phi1, phi2} !== 2'b00) begin
            fail($sformatf("phi1 phi2 = %b in a low half of reset", {phi1, phi2}));
        end
    endtask

    task automatic check_result(input int c);
        int expected;
        int ideal_low, ideal_high, uncorrected;

        if (dvalid !== 1'b1) begin
            fail($sformatf("no dvalid for conversion %0d", c));
            return;
        end
        if (test_out !== mode_of[c][0])
            fail($sformatf("test_out = %b for conversion %0d in mode %0d", test_out, c, mode_of[c]));
        if (half != 2)
            return;

        checked_of[c] = 1'b1;
        douts_checked++;
        if (s_bits_of[c] != 9)
            fail($sformatf("conversion %0d: %0d sar decisions", c, s_bits_of[c]));
        expected = expected_dout(d_of[c], s_of[c], mode_of[c], delta_of[c]);
        if (dout !== expected)
            fail($sformatf("conversion %0d: dout = %0d, expected %0d (D = %0d, S = %0d, mode %0d, DELTA_TRIM = %0d)",
                           c, dout, expected, d_of[c], s_of[c], mode_of[c], delta_of[c]));

        // the ideal model holds the uncorrected code within half an LSB' of the input
        uncorrected = 4 * (240 * d_of[c] + s_of[c]) + 1026;
        if (vin_of[c] >= -VREF && vin_of[c] <= VREF) begin
            ideal_low = $rtoi($ceil(4.0 * vin_of[c] / LSB + 2048.0 - 2.01));
            ideal_high = $rtoi($floor(4.0 * vin_of[c] / LSB + 2048.0 + 2.01));
            if (uncorrected < ideal_low || uncorrected > ideal_high)
                fail($sformatf("conversion %0d: D = %0d and S = %0d read at the model give %0d at VIN = %f V",
                               c, d_of[c], s_of[c], uncorrected, vin_of[c]));
        end

        if (is_correction(c)) begin
            correction_checked++;
            $display("correction case: VIN = %.7f V, D = %0d, S = %0d, mode %s, DELTA_TRIM = %0d, DOUT = %0d (%0d.%0d), expected %0d",
                     vin_of[c], d_of[c], s_of[c], mode_of[c] ? "B" : "A", delta_of[c],
                     dout, dout >> 2, 25 * (dout % 4), correction_dout(c));
            if (d_of[c] != 1 || s_of[c] != CORRECTION_S)
                fail("correction case: D and S are not those of the hand calculation");
            if (mode_of[c] != correction_mode(c))
                fail("correction case: wrong mode");
            if (dout !== correction_dout(c))
                fail("correction case: dout differs from the hand calculation");
        end
    endtask

    // one sample a quarter period after every clock edge
    task automatic sample();
        int c;

        // registers start unknown until the first edges of reset
        if (!rst_n) begin
            if (clock_periods >= 2)
                check_precharge();
            return;
        end

        if (half < 0) begin
            if (sarclk !== 1'b1) begin
                if ({trk, trke, subclk} !== 3'b000 || (phi1 && phi2) || dvalid !== 1'b0)
                    fail("phases or dvalid before the first frame");
                if (periods_since_release > 12)
                    fail("no frame starts after reset");
                return;
            end
            half = 15;
            frame = 0;
            apply_stimulus(base);
        end else begin
            half = (half + 1) % 32;
            if (half == 0)
                frame++;
        end
        c = base + frame;

        check_phases(half);

        // dvalid for one period from 1.0 T, and none for the first conversion after reset
        if (half == 2 || half == 3) begin
            if (frame >= 2)
                check_result(c - 2);
            else if (dvalid !== 1'b0)
                fail("dvalid for the first conversion after reset");
        end else if (dvalid !== 1'b0) begin
            fail("dvalid outside 1.0 T to 2.0 T of a frame");
        end

        // the mode that the mdac runs in, and the sar decisions of the previous sample
        if (half == 2 && frame >= 1)
            mode_of[c - 1] = modeb;
        if (half >= 15 && half % 2 == 1 && frame >= 1) begin
            if (cmpo !== 1'b0 && cmpo !== 1'b1)
                fail("cmpo unknown at a sar strobe");
            s_of[c - 1] = 2 * s_of[c - 1] + (cmpo === 1'b1);
            s_bits_of[c - 1]++;
        end
        if (half == 15) begin
            s_of[c] = 0;
            s_bits_of[c] = 0;
        end
        if (half == 30) begin
            if ({cmph, cmpl} !== 2'b00 && {cmph, cmpl} !== 2'b01 && {cmph, cmpl} !== 2'b11)
                fail($sformatf("sub-adc decisions cmph cmpl = %b", {cmph, cmpl}));
            d_of[c] = int'(cmph) + int'(cmpl) - 1;
        end
        if (half == 2 && frame >= 1 && !trim_of[c - 1] && mode_of[c - 1] != pin_mode_of[c - 1])
            fail($sformatf("conversion %0d ran in mode %0d with MODE_B = %0d", c - 1,
                           mode_of[c - 1], pin_mode_of[c - 1]));
        if (half == 2 && frame >= 1 && (modeb !== 1'b0 && modeb !== 1'b1))
            fail("modeb unknown");

        // next stimulus, a reset in the middle of a frame, or the end
        if (half == 2) begin
            if (last_conversion >= 0 && c - 2 >= last_conversion)
                finished = 1'b1;
            else if (last_conversion < 0 || c <= last_conversion + 1)
                apply_stimulus(c);
        end
        if (half == 20 && !reset_done && c == FIRST_RUN) begin
            reset_done = 1'b1;
            rst_n = 1'b0;
            reset_periods_left = RESET_PERIODS;
            base = c + 1;
            second_base = base;
            trim_first = second_base + SECOND_RUN;
            trim_last = trim_first + TRIM_RUN - 1;
            last_conversion = trim_last + LAST_RUN;
            half = -1;
            frame = -1;
            precharge_last = -1;
        end
    endtask

    initial begin
        // power-on reset with the clock running
        repeat (20) @(posedge clk);
        #(0.3 * PERIOD);
        rst_n = 1'b1;
    end

    always @(clk) begin
        #(PERIOD / 4);
        sample();
    end

    always @(posedge clk) begin
        clock_periods++;
        if (rst_n)
            periods_since_release++;
        else
            periods_since_release = 0;
        if (reset_periods_left > 0) begin
            reset_periods_left--;
            if (reset_periods_left == 0)
                #(0.6 * PERIOD) rst_n = 1'b1;
        end
    end

    // the trim-mode sequence repeats after exactly LFSR_PERIOD conversions and after no divisor
    task automatic check_lfsr();
        int divisors [0:6] = '{1, 3, 43, 127, 129, 381, 5461};
        int ones;
        int i;
        int k;
        bit differs;

        for (i = trim_first; i <= trim_last; i++)
            if (!trim_of[i]) begin
                fail("trim run shorter than planned");
                return;
            end
        for (i = 0; i < LFSR_PERIOD; i++)
            if (mode_of[trim_first + i] != mode_of[trim_first + i + LFSR_PERIOD]) begin
                fail($sformatf("trim-mode sequence differs after %0d conversions at %0d", LFSR_PERIOD, i));
                break;
            end
        for (k = 0; k < 7; k++) begin
            differs = 1'b0;
            for (i = 0; i < LFSR_PERIOD && !differs; i++)
                if (mode_of[trim_first + i] != mode_of[trim_first + i + divisors[k]])
                    differs = 1'b1;
            if (!differs)
                fail($sformatf("trim-mode sequence repeats after %0d conversions", divisors[k]));
        end
        ones = 0;
        for (i = 0; i < LFSR_PERIOD; i++)
            ones += mode_of[trim_first + i];
        if (ones != (LFSR_PERIOD + 1) / 2)
            fail($sformatf("%0d conversions of %0d in mode B over one period, expected %0d",
                           ones, LFSR_PERIOD, (LFSR_PERIOD + 1) / 2));
        $display("trim mode: %0d conversions, %0d in mode B over the first %0d", TRIM_RUN, ones, LFSR_PERIOD);
    endtask

    initial begin
        int expected_checked;
        int missing;

        wait (finished || clock_periods > 16 * (FIRST_RUN + SECOND_RUN + TRIM_RUN + LAST_RUN + 40));
        if (!finished)
            fail("the plan did not complete within its clock count");

        if (finished) begin
            missing = 0;
            for (int c = 0; c <= last_conversion; c++)
                if (!checked_of[c] && !(c >= FIRST_RUN - 1 && c < second_base))
                    missing++;
            if (missing != 0)
                fail($sformatf("%0d conversions without a checked result", missing));
            if (correction_checked != 4)
                fail($sformatf("%0d of 4 correction cases checked", correction_checked));
            check_lfsr();
        end
        $display("results checked: %0d", douts_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
