`timescale 1ns/1ps

module ikatrimadc_model (
    input  real  vinp,
    input  real  vinn,
    input  real  vrefp,
    input  real  vrefn,
    input  real  vcm,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic dp,
    input  logic dn,
    input  logic modeb,
    input  logic trk,
    input  logic trke,
    input  logic dac8,
    input  logic dac7,
    input  logic dac6,
    input  logic dac5,
    input  logic dac4,
    input  logic dac3,
    input  logic dac2,
    input  logic dac1,
    input  logic dac0,
    input  logic subclk,
    input  logic sarclk,
    output logic cmph,
    output logic cmpl,
    output logic cmpo,
    input  real  vdda,
    input  real  vssa
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int MAX_POINTS = 64;
    localparam int SAR_BITS = 9;
    localparam int HOLD_BIT = 5;

    // parameters, read from the file named by +model_params
    real temp_k;
    real c1p, c2p, c1n, c2n;
    real cpp, cpn;
    real ota_vod [0:MAX_POINTS-1];
    real ota_vid [0:MAX_POINTS-1];
    int  ota_points;
    real settle_fraction;
    real sampling_slope;
    real mdac_offset_a, mdac_offset_b;
    real sar_offset;
    real subadc_high, subadc_low;
    real sar_cp [0:SAR_BITS-1];
    real sar_cn [0:SAR_BITS-1];
    real sar_chold_p, sar_chold_n;
    real sar_ctop_p, sar_ctop_n;
    real sar_dummy_n;
    real ota_noise, comp_noise;
    real track_tau;

    int  noise_on;

    // The seed is public because version 5.046 of Verilator otherwise takes a variable that only
    // $dist_normal writes as local to each process and restarts it at every draw.
    int  seed /* verilator public_flat_rw */;

    // state that a bench may read
    real track_p, track_n;
    real sampled_p, sampled_n;
    real residue_final;
    real residue;
    real sar_residue;
    real charge_p, charge_n;
    real top_p, top_n;
    int  d_amplify;
    int  report_d;
    int  report_s;
    real report_residue;

    // reader
    // Icarus has no associative arrays and no string getc, so names are looked up in a table
    // and each line is walked byte by byte.
    localparam int SCALARS = 22;
    int seen_scalar [0:SCALARS-1];
    int seen_vod [0:MAX_POINTS-1];
    int seen_vid [0:MAX_POINTS-1];
    int seen_cp [0:SAR_BITS-1];
    int seen_cn [0:SAR_BITS-1];

    function automatic bit is_space(input byte c);
        return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // a plain decimal number with an optional exponent
    function automatic bit is_number(input string text);
        int i;
        int digits;
        i = 0;
        digits = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    // index after a prefix, or -1 unless the rest is a plain decimal
    function automatic int suffix_index(input string name, input string prefix);
        int i;
        int value;
        if (name.len() <= prefix.len()) return -1;
        if (name.substr(0, prefix.len() - 1) != prefix) return -1;
        if (name[prefix.len()] == "0" && name.len() > prefix.len() + 1) return -1;
        value = 0;
        for (i = prefix.len(); i < name.len(); i++) begin
            if (!is_digit(name[i])) return -1;
            if (i - prefix.len() > 6) return -1;
            value = value * 10 + int'(name[i]) - 48;
        end
        return value;
    endfunction

    task automatic split_line(input string line, output int count, output string name,
                              output string value);
        string word;
        byte c;
        int i;
        bit stop;
        count = 0;
        name = "";
        value = "";
        word = "";
        stop = 0;
        for (i = 0; i <= line.len() && !stop; i++) begin
            if (i == line.len() || line[i] == "#") begin
                c = " ";
                stop = 1;
            end else begin
                c = line[i];
            end
            if (!is_space(c)) begin
                word = {word, string'(c)};
            end else if (word.len() > 0) begin
                if (count == 0) name = word;
                else if (count == 1) value = word;
                count++;
                word = "";
            end
        end
    endtask

    function automatic string scalar_name(input int slot);
        case (slot)
            0: return "temp_k";
            1: return "c1p";
            2: return "c2p";
            3: return "c1n";
            4: return "c2n";
            5: return "cpp";
            6: return "cpn";
            7: return "settle_fraction";
            8: return "mdac_offset_a";
            9: return "mdac_offset_b";
            10: return "sar_offset";
            11: return "subadc_high";
            12: return "subadc_low";
            13: return "sar_chold_p";
            14: return "sar_chold_n";
            15: return "sar_ctop_p";
            16: return "sar_ctop_n";
            17: return "ota_noise";
            18: return "comp_noise";
            19: return "sar_dummy_n";
            20: return "track_tau";
            default: return "sampling_slope";
        endcase
    endfunction

    task automatic store_scalar(input int slot, input real value);
        case (slot)
            0: temp_k = value;
            1: c1p = value;
            2: c2p = value;
            3: c1n = value;
            4: c2n = value;
            5: cpp = value;
            6: cpn = value;
            7: settle_fraction = value;
            8: mdac_offset_a = value;
            9: mdac_offset_b = value;
            10: sar_offset = value;
            11: subadc_high = value;
            12: subadc_low = value;
            13: sar_chold_p = value;
            14: sar_chold_n = value;
            15: sar_ctop_p = value;
            16: sar_ctop_n = value;
            17: ota_noise = value;
            18: comp_noise = value;
            19: sar_dummy_n = value;
            20: track_tau = value;
            default: sampling_slope = value;
        endcase
    endtask

    // Icarus compares strings in a case statement by width, so names are matched with ==
    task automatic store(input string path, input int line_number, input string name,
                         input real value);
        int k;
        for (k = 0; k < SCALARS; k++) begin
            if (name == scalar_name(k)) begin
                if (seen_scalar[k] != 0) $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
                seen_scalar[k] = line_number;
                store_scalar(k, value);
                return;
            end
        end
        k = suffix_index(name, "ota_vod_");
        if (k >= 0) begin
            if (k >= MAX_POINTS) $fatal(1, "%s:%0d: %s: too many transfer points", path, line_number, name);
            if (seen_vod[k] != 0) $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
            seen_vod[k] = line_number;
            ota_vod[k] = value;
            return;
        end
        k = suffix_index(name, "ota_vid_");
        if (k >= 0) begin
            if (k >= MAX_POINTS) $fatal(1, "%s:%0d: %s: too many transfer points", path, line_number, name);
            if (seen_vid[k] != 0) $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
            seen_vid[k] = line_number;
            ota_vid[k] = value;
            return;
        end
        k = suffix_index(name, "sar_cp_");
        if (k >= 0 && k < SAR_BITS) begin
            if (seen_cp[k] != 0) $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
            seen_cp[k] = line_number;
            sar_cp[k] = value;
            return;
        end
        k = suffix_index(name, "sar_cn_");
        if (k >= 0 && k < SAR_BITS) begin
            if (seen_cn[k] != 0) $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
            seen_cn[k] = line_number;
            sar_cn[k] = value;
            return;
        end
        $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
    endtask

    task automatic check_complete(input string path);
        int k;
        for (k = 0; k < SCALARS; k++)
            if (seen_scalar[k] == 0) $fatal(1, "%s: %s is missing", path, scalar_name(k));
        for (k = 0; k < SAR_BITS; k++) begin
            if (seen_cp[k] == 0) $fatal(1, "%s: sar_cp_%0d is missing", path, k);
            if (seen_cn[k] == 0) $fatal(1, "%s: sar_cn_%0d is missing", path, k);
        end

        ota_points = 0;
        while (ota_points < MAX_POINTS && seen_vod[ota_points] != 0) ota_points++;
        for (k = 0; k < MAX_POINTS; k++) begin
            if (k >= ota_points && seen_vod[k] != 0)
                $fatal(1, "%s: ota_vod_%0d is given but ota_vod_%0d is missing", path, k, ota_points);
            if ((seen_vid[k] != 0) != (seen_vod[k] != 0))
                $fatal(1, "%s: ota_vod_%0d and ota_vid_%0d must come together", path, k, k);
        end
        if (ota_points < 5)
            $fatal(1, "%s: the ota transfer needs at least 5 points, found %0d", path, ota_points);
        for (k = 1; k < ota_points; k++)
            if (!(ota_vod[k] > ota_vod[k-1]))
                $fatal(1, "%s: ota_vod_%0d is not above ota_vod_%0d", path, k, k - 1);

        if (!(temp_k > 0.0)) $fatal(1, "%s: temp_k must be positive", path);
        if (!(c1p > 0.0 && c2p > 0.0 && c1n > 0.0 && c2n > 0.0))
            $fatal(1, "%s: c1p, c2p, c1n and c2n must be positive", path);
        if (cpp < 0.0 || cpn < 0.0 || sar_chold_p < 0.0 || sar_chold_n < 0.0
            || sar_ctop_p < 0.0 || sar_ctop_n < 0.0 || sar_dummy_n < 0.0)
            $fatal(1, "%s: a parasitic, hold or dummy capacitance is negative", path);
        for (k = 0; k < SAR_BITS; k++)
            if (sar_cp[k] < 0.0 || sar_cn[k] < 0.0) $fatal(1, "%s: sar capacitance of bit %0d is negative", path, k);
        if (ota_noise < 0.0 || comp_noise < 0.0 || track_tau < 0.0)
            $fatal(1, "%s: ota_noise, comp_noise and track_tau must not be negative", path);
    endtask

    task automatic read_parameters(input string path);
        int fd;
        int line_number;
        int count;
        int k;
        string line;
        string name;
        string value;

        for (k = 0; k < SCALARS; k++) seen_scalar[k] = 0;
        for (k = 0; k < MAX_POINTS; k++) begin
            seen_vod[k] = 0;
            seen_vid[k] = 0;
        end
        for (k = 0; k < SAR_BITS; k++) begin
            seen_cp[k] = 0;
            seen_cn[k] = 0;
        end

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open the model parameter file %s", path);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_number++;
            split_line(line, count, name, value);
            if (count == 0) continue;
            if (count != 2)
                $fatal(1, "%s:%0d: expected a name and one value", path, line_number);
            if (!is_number(value))
                $fatal(1, "%s:%0d: %s has no number: %s", path, line_number, name, value);
            store(path, line_number, name, value.atoreal());
        end
        $fclose(fd);
        check_complete(path);
    endtask

    // noise
    function automatic real gaussian(input real sigma);
        if (noise_on == 0 || sigma == 0.0) return 0.0;
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real ktc(input real capacitance);
        return $sqrt(BOLTZMANN * temp_k / capacitance);
    endfunction

    initial begin
        string path;
        int given_seed;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "the model needs +model_params=FILE");
        read_parameters(path);
        noise_on = $test$plusargs("model_nonoise") ? 0 : 1;
        if ($value$plusargs("model_seed=%d", given_seed)) seed = given_seed;
        else if (noise_on != 0) $fatal(1, "the model needs +model_seed=N, or +model_nonoise");
        else seed = 1;
        track_p = 0.0;
        track_n = 0.0;
        sampled_p = 0.0;
        sampled_n = 0.0;
        residue_final = 0.0;
        residue = 0.0;
        sar_residue = 0.0;
        charge_p = 0.0;
        charge_n = 0.0;
        top_p = 0.0;
        top_n = 0.0;
        d_amplify = 0;
        report_d = 0;
        report_s = 0;
        report_residue = 0.0;
        cmph = 1'b0;
        cmpl = 1'b0;
        cmpo = 1'b0;
    end

    // input network
    // The tracked plates follow the inputs through a first-order network. The inputs are held
    // between changes, so the update is exact for a stepped input.
    real track_time;
    real held_p, held_n;

    task automatic advance_tracking(input real now);
        real decay;
        if (track_tau > 0.0) decay = $exp(-(now - track_time) * 1.0e-9 / track_tau);
        else decay = 0.0;
        track_p = held_p + (track_p - held_p) * decay;
        track_n = held_n + (track_n - held_n) * decay;
        track_time = now;
    endtask

    initial begin
        track_time = 0.0;
        held_p = 0.0;
        held_n = 0.0;
    end

    always @(vinp or vinn) begin
        advance_tracking($realtime);
        held_p = vinp;
        held_n = vinn;
    end

    // mdac sampling
    always @(negedge phi1e) begin
        advance_tracking($realtime);
        sampled_p = track_p + gaussian(ktc(c1p + c2p));
        sampled_n = track_n + gaussian(ktc(c1n + c2n));
    end

    // ota input that holds an output, offset removed
    function automatic real ota_input(input real vod);
        int k;
        real slope;
        k = 0;
        while (k < ota_points - 2 && vod > ota_vod[k+1]) k++;
        slope = (ota_vid[k+1] - ota_vid[k]) / (ota_vod[k+1] - ota_vod[k]);
        return ota_vid[k] + slope * (vod - ota_vod[k]);
    endfunction

    // mdac amplify
    // Each summing node's charge gives its output as k + g e, with e the node's excursion from
    // vcmi and g = (cf + cr + cp) / cf. The reset switches leave a charge that grows with the
    // sampled input, which moves e at the sampling instant by sampling_slope times the input
    // difference, split between the sides. The output common mode sits at vcm and the ota's
    // static transfer closes the loop on the differential input.
    always @(posedge phi2) begin
        real feedback_p, feedback_n, reference_cap_p, reference_cap_n;
        real reference_p, reference_n;
        real k_p, k_n, g_p, g_n;
        real vod, vid, common, next, zero_input, left;
        int i;

        // record of the conversion that has just ended: its word is final and its D and
        // residue are still held
        report_s = {23'd0, dac8, dac7, dac6, dac5, dac4, dac3, dac2, dac1, dac0};
        report_d = d_amplify;
        report_residue = sar_residue;

        d_amplify = (dp && !dn) ? 1 : (dn && !dp) ? -1 : 0;
        if (modeb) begin
            feedback_p = c1p;
            feedback_n = c1n;
            reference_cap_p = c2p;
            reference_cap_n = c2n;
        end else begin
            feedback_p = c2p;
            feedback_n = c2n;
            reference_cap_p = c1p;
            reference_cap_n = c1n;
        end
        reference_p = d_amplify > 0 ? vrefp : d_amplify < 0 ? vrefn : vcm;
        reference_n = d_amplify > 0 ? vrefn : d_amplify < 0 ? vrefp : vcm;

        k_p = ((feedback_p + reference_cap_p) * sampled_p - reference_cap_p * reference_p) / feedback_p;
        k_n = ((feedback_n + reference_cap_n) * sampled_n - reference_cap_n * reference_n) / feedback_n;
        g_p = (feedback_p + reference_cap_p + cpp) / feedback_p;
        g_n = (feedback_n + reference_cap_n + cpn) / feedback_n;
        left = 0.5 * sampling_slope * (sampled_p - sampled_n);
        k_p -= g_p * left;
        k_n += g_n * left;

        // closed loop by fixed-point steps, which contract by about g / gain
        zero_input = ota_input(0.0);
        vod = k_p - k_n;
        for (i = 0; i < 50; i++) begin
            vid = ota_input(vod) - zero_input;
            common = (2.0 * vcm - k_p - k_n - 0.5 * vid * (g_n - g_p)) / (g_p + g_n);
            next = k_p - k_n + common * (g_p - g_n) - 0.5 * vid * (g_p + g_n);
            if (next - vod < 1.0e-12 && vod - next < 1.0e-12) begin
                vod = next;
                break;
            end
            vod = next;
        end

        residue_final = vod + (modeb ? mdac_offset_b : mdac_offset_a);
        residue = residue_final * (1.0 - settle_fraction);
    end

    // sar sampling
    // Top plates open at vcm with the tracked banks on the residue and the hold bank on vcm.
    // Charges are kept relative to that instant, so the hold bank adds nothing but its kT/C.
    // The negative side's dummy unit (sar_dummy_n) tracks like the others and then stays on vrefp.
    always @(negedge trke) begin
        real tracked_p, tracked_n, total_p, total_n;
        real res_p, res_n;
        int b;

        sar_residue = residue + gaussian(ota_noise);
        res_p = vcm + 0.5 * sar_residue;
        res_n = vcm - 0.5 * sar_residue;

        tracked_p = 0.0;
        tracked_n = sar_dummy_n;
        for (b = 0; b < SAR_BITS; b++) begin
            if (b != HOLD_BIT) begin
                tracked_p += sar_cp[b];
                tracked_n += sar_cn[b];
            end
        end

        total_p = tracked_p + sar_chold_p + sar_ctop_p;
        total_n = tracked_n + sar_chold_n + sar_ctop_n;
        charge_p = tracked_p * (vcm - res_p) + sar_ctop_p * vcm + gaussian(ktc(total_p)) * total_p;
        charge_n = tracked_n * (vcm - res_n) + sar_ctop_n * vcm + gaussian(ktc(total_n)) * total_n;
    end

    // sar comparator
    // A set bit puts vrefp on its positive bank and vrefn on its negative one.
    function automatic real top_voltage(input bit positive, input logic [8:0] word);
        real charge, total, capacitance, bottom;
        int b;
        charge = positive ? charge_p : charge_n;
        total = positive ? sar_ctop_p : sar_ctop_n;
        for (b = 0; b < SAR_BITS; b++) begin
            capacitance = positive ? sar_cp[b] : sar_cn[b];
            if (positive) bottom = word[b] ? vrefp : vrefn;
            else bottom = word[b] ? vrefn : vrefp;
            charge += capacitance * bottom;
            total += capacitance;
        end
        if (!positive) begin
            charge += sar_dummy_n * vrefp;
            total += sar_dummy_n;
        end
        return charge / total;
    endfunction

    always @(posedge sarclk) begin
        logic [8:0] word;
        word = {dac8, dac7, dac6, dac5, dac4, dac3, dac2, dac1, dac0};
        top_p = top_voltage(1'b1, word);
        top_n = top_voltage(1'b0, word);
        cmpo <= (top_n - top_p + gaussian(comp_noise)) > sar_offset;
    end

    // sub-adc
    always @(posedge subclk) begin
        cmph <= (vinp - vinn) > subadc_high;
        cmpl <= (vinp - vinn) > subadc_low;
    end

endmodule
