`timescale 1ns/1ps

module ikatrimadc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_mode,
    input  logic       mode_b,
    input  logic       lfsr_bit,
    input  logic       cmph,
    input  logic       cmpl,
    input  logic       cmpo,
    output logic       phi1,
    output logic       phi1e,
    output logic       phi2,
    output logic       trk,
    output logic       trke,
    output logic       subclk,
    output logic       sarclk,
    output logic       dp,
    output logic       dn,
    output logic       modeb,
    output logic [8:0] dac,
    output logic       lfsr_step,
    output logic       result_load,
    output logic       result_dp,
    output logic       result_dn,
    output logic       result_modeb
);

    // bit order of a phase vector
    localparam int PHI1   = 6;
    localparam int PHI1E  = 5;
    localparam int PHI2   = 4;
    localparam int TRK    = 3;
    localparam int TRKE   = 2;
    localparam int SUBCLK = 1;
    localparam int SARCLK = 0;

    // phases over the half period that starts at half-period index 0..31 of the frame
    function automatic logic [6:0] phases_at(input logic [4:0] half);
        phases_at[PHI1]   = half >= 5'd15;
        phases_at[PHI1E]  = half >= 5'd15 && half < 5'd31;
        phases_at[PHI2]   = half >= 5'd1 && half < 5'd14;
        phases_at[TRK]    = half >= 5'd1 && half < 5'd14;
        phases_at[TRKE]   = half >= 5'd1 && half < 5'd13;
        phases_at[SUBCLK] = half >= 5'd30;
        phases_at[SARCLK] = half >= 5'd15 && half[0];
    endfunction

    logic       sync_first;
    logic       running;
    logic       precharge;
    logic       toggle;
    logic [3:0] count;
    logic [3:0] count_next;
    logic [6:0] rise_part;
    logic [6:0] fall_part;
    logic [6:0] frame_phases;
    logic       precharge_phi1;
    logic       precharge_phi2;
    logic [8:0] trial;
    logic       primed;
    logic       result_valid;

    // reset release, synchronised to the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            running    <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            running    <= sync_first;
        end
    end

    // precharge ends on a falling edge, while its phases are low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            precharge <= 1'b1;
        else
            precharge <= !running;
    end

    // The toggle starts in either state and alternates the same way, so it is held only while
    // the frames run. The if form lets an unknown start settle in simulation.
    always_ff @(negedge clk or negedge precharge) begin
        if (!precharge)
            toggle <= 1'b0;
        else if (toggle)
            toggle <= 1'b0;
        else
            toggle <= 1'b1;
    end

    // precharge phases: phi1 and phi2 in the high halves of alternate periods
    always_comb begin
        precharge_phi1 = 1'b0;
        precharge_phi2 = 1'b0;
        if (precharge) begin
            if (toggle)
                precharge_phi1 = clk;
            else
                precharge_phi2 = clk;
        end
    end

    // frame counter, which starts at 7.0 after reset so that the first sampling phase is whole
    assign count_next = count + 4'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 4'd6;
        else if (!precharge)
            count <= count_next;
    end

    // Each phase is the exclusive or of a rising-edge and a falling-edge register, and only one
    // of them changes at each edge, so the outputs are free of glitches.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rise_part <= '0;
        else if (!precharge)
            rise_part <= phases_at({count_next, 1'b0}) ^ fall_part;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_part <= '0;
        else if (!precharge)
            fall_part <= phases_at({count, 1'b1}) ^ rise_part;
    end

    assign frame_phases = rise_part ^ fall_part;

    assign phi1   = frame_phases[PHI1] | precharge_phi1;
    assign phi1e  = frame_phases[PHI1E] | precharge_phi1;
    assign phi2   = frame_phases[PHI2] | precharge_phi2;
    assign trk    = frame_phases[TRK];
    assign trke   = frame_phases[TRKE];
    assign subclk = frame_phases[SUBCLK];
    assign sarclk = frame_phases[SARCLK];

    // sar register: load at 7.0, decide one bit at each rising edge from 8.0 to 16.0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac   <= '0;
            trial <= '0;
        end else if (!precharge) begin
            if (count_next == 4'd7) begin
                dac   <= 9'b1_0000_0000;
                trial <= 9'b1_0000_0000;
            end else if (trial != '0) begin
                dac   <= (dac & ~trial) | (cmpo ? trial : '0) | (trial >> 1);
                trial <= trial >> 1;
            end
        end
    end

    // frame boundary: sub-adc decision, cfcs mode, and the finished conversion's context
    assign lfsr_step = !precharge && count_next == 4'd0 && trim_mode;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dp           <= 1'b0;
            dn           <= 1'b0;
            modeb        <= 1'b0;
            result_dp    <= 1'b0;
            result_dn    <= 1'b0;
            result_modeb <= 1'b0;
            result_valid <= 1'b0;
            primed       <= 1'b0;
        end else if (!precharge && count_next == 4'd0) begin
            dp           <= cmph && cmpl;
            dn           <= !cmph && !cmpl;
            modeb        <= trim_mode ? lfsr_bit : mode_b;
            result_dp    <= dp;
            result_dn    <= dn;
            result_modeb <= modeb;
            result_valid <= primed;
            primed       <= 1'b1;
        end
    end

    // the sar word stays in dac until 7.0, so the result is taken at 1.0
    assign result_load = !precharge && count_next == 4'd1 && result_valid;

endmodule
