// SAR control logic

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [9:0] code,
    output logic       valid,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic       preset,
    output logic       track,
    output logic       eval
);

    localparam logic [3:0] LastCycle = 4'd11;
    localparam logic [9:0] FirstTrial = 10'b10_0000_0000;

    logic [3:0] cycle;
    logic [9:0] trial;
    logic [9:0] kept;
    logic [9:0] next_trial;
    logic       started;

    // Track from the first rising edge after eval falls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            started <= 1'b0;
        else
            started <= !eval;
    end

    // Decode the sampler phases
    // started switches only on rising edges and eval only on falling edges,
    // so neither gate can glitch on a clock edge. A reset asserted in the half
    // cycle after the sampling instant clears both at once and can leave a
    // short pulse on track.
    assign preset = !(eval || started);
    assign track  = started && !eval;

    // Apply the decision to the bit under trial
    assign kept       = cmp ? dac_p : dac_p & ~trial;
    assign next_trial = trial >> 1;

    // Step the conversion on falling edges
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= LastCycle;
            trial <= '0;
            eval  <= 1'b0;
            valid <= 1'b0;
            code  <= '0;
            dac_p <= '1;
            dac_n <= '1;
        end else if (cycle == LastCycle) begin
            // Hold the preset until a rising edge has started tracking
            if (started) begin
                cycle <= 4'd0;
                valid <= 1'b0;
            end
        end else if (cycle == 4'd0) begin
            cycle <= 4'd1;
            eval  <= 1'b1;
            trial <= FirstTrial;
            dac_p <= FirstTrial;
            dac_n <= ~FirstTrial;
        end else if (cycle == LastCycle - 4'd1) begin
            cycle <= LastCycle;
            eval  <= 1'b0;
            trial <= '0;
            valid <= 1'b1;
            code  <= kept;
            dac_p <= '1;
            dac_n <= '1;
        end else begin
            cycle <= cycle + 4'd1;
            trial <= next_trial;
            dac_p <= kept | next_trial;
            dac_n <= ~(kept | next_trial);
        end
    end

endmodule
