// sar10 real-number model

`timescale 1ns / 1ps

module sar10_model #(
    // Reference and common modes
    parameter real VREF_V = 1.0,
    parameter real VCM_V = 0.65,
    parameter real VINCM_V = 0.5,

    // Arrays, mismatch included
    parameter real UNIT_F = 3.6e-15,
    parameter real BIT_P0_F = 1.0 * UNIT_F,
    parameter real BIT_P1_F = 2.0 * UNIT_F,
    parameter real BIT_P2_F = 4.0 * UNIT_F,
    parameter real BIT_P3_F = 8.0 * UNIT_F,
    parameter real BIT_P4_F = 16.0 * UNIT_F,
    parameter real BIT_P5_F = 32.0 * UNIT_F,
    parameter real BIT_P6_F = 64.0 * UNIT_F,
    parameter real BIT_P7_F = 128.0 * UNIT_F,
    parameter real BIT_P8_F = 256.0 * UNIT_F,
    parameter real BIT_P9_F = 512.0 * UNIT_F,
    parameter real TERM_P_F = UNIT_F,
    parameter real BIT_N0_F = 1.0 * UNIT_F,
    parameter real BIT_N1_F = 2.0 * UNIT_F,
    parameter real BIT_N2_F = 4.0 * UNIT_F,
    parameter real BIT_N3_F = 8.0 * UNIT_F,
    parameter real BIT_N4_F = 16.0 * UNIT_F,
    parameter real BIT_N5_F = 32.0 * UNIT_F,
    parameter real BIT_N6_F = 64.0 * UNIT_F,
    parameter real BIT_N7_F = 128.0 * UNIT_F,
    parameter real BIT_N8_F = 256.0 * UNIT_F,
    parameter real BIT_N9_F = 512.0 * UNIT_F,
    parameter real TERM_N_F = UNIT_F,
    parameter real ATTEN_F = 0.88e-12,

    // Sampled charge
    parameter real TEMP_C = 27.0,

    // Comparator, referred to the converter input
    parameter real VOS_V = 0.0,
    parameter real TRIM_W0_V = 0.85e-3,
    parameter real TRIM_W1_V = 1.7e-3,
    parameter real TRIM_W2_V = 3.4e-3,
    parameter real TRIM_W3_V = 6.8e-3,
    parameter real TRIM_W4_V = 13.6e-3,
    parameter real NOISE_V = 0.0,
    parameter real SUPPLY_SENS = 0.0,
    parameter real VDDA_V = 1.2,

    // Noise sources
    parameter integer NOISE_ON = 0,
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic       preset,
    input  logic       track,
    input  logic       eval,
    input  logic [9:0] dac_p,
    input  logic [9:0] dac_n,
    input  logic [5:0] trim,
    // The testbench holds vin (vinp - vinn) and vdda, both in volts, on these
    // real ports through each conversion
    input  real        vin,
    input  real        vdda,
    output logic       cmp
);

    localparam real BOLTZMANN = 1.380649e-23;
    // $dist_normal returns integers, so draw in millionths of a sigma
    localparam integer NORMAL_SCALE = 1000000;

    // Array and top-plate totals
    localparam real ARRAY_P_F = BIT_P0_F + BIT_P1_F + BIT_P2_F + BIT_P3_F + BIT_P4_F
                              + BIT_P5_F + BIT_P6_F + BIT_P7_F + BIT_P8_F + BIT_P9_F + TERM_P_F;
    localparam real ARRAY_N_F = BIT_N0_F + BIT_N1_F + BIT_N2_F + BIT_N3_F + BIT_N4_F
                              + BIT_N5_F + BIT_N6_F + BIT_N7_F + BIT_N8_F + BIT_N9_F + TERM_N_F;
    localparam real TOP_P_F = ARRAY_P_F + ATTEN_F;
    localparam real TOP_N_F = ARRAY_N_F + ATTEN_F;

    // Attenuation, the mean of both sides refers the comparator to the input
    localparam real ALPHA = 0.5 * (ARRAY_P_F / TOP_P_F + ARRAY_N_F / TOP_N_F);

    // kT/C charge of each top plate as its switch opens
    localparam real KTC_P_C = $sqrt(BOLTZMANN * (TEMP_C + 273.15) * TOP_P_F);
    localparam real KTC_N_C = $sqrt(BOLTZMANN * (TEMP_C + 273.15) * TOP_N_F);

    real charge_p;
    real charge_n;
    real top_p;
    real top_n;
    real trim_v;
    real threshold;
    real ktc_p;
    real ktc_n;
    real noise_v;

    // Noise streams, one for each block
    // The comparator takes the complement of SEED, so that no other positive seed
    // repeats its stream.
    integer sampler_seed = SEED;
    integer comparator_seed = ~SEED;

    function automatic real bit_p(input integer index);
        case (index)
            0: return BIT_P0_F;
            1: return BIT_P1_F;
            2: return BIT_P2_F;
            3: return BIT_P3_F;
            4: return BIT_P4_F;
            5: return BIT_P5_F;
            6: return BIT_P6_F;
            7: return BIT_P7_F;
            8: return BIT_P8_F;
            default: return BIT_P9_F;
        endcase
    endfunction

    function automatic real bit_n(input integer index);
        case (index)
            0: return BIT_N0_F;
            1: return BIT_N1_F;
            2: return BIT_N2_F;
            3: return BIT_N3_F;
            4: return BIT_N4_F;
            5: return BIT_N5_F;
            6: return BIT_N6_F;
            7: return BIT_N7_F;
            8: return BIT_N8_F;
            default: return BIT_N9_F;
        endcase
    endfunction

    // Charge that the bottom plates on vref put on a top plate
    function automatic real driven_p(input logic [9:0] bits, input logic term);
        real sum;
        sum = term ? TERM_P_F * VREF_V : 0.0;
        for (int i = 0; i < 10; i++)
            if (bits[i]) sum += bit_p(i) * VREF_V;
        return sum;
    endfunction

    function automatic real driven_n(input logic [9:0] bits, input logic term);
        real sum;
        sum = term ? TERM_N_F * VREF_V : 0.0;
        for (int i = 0; i < 10; i++)
            if (bits[i]) sum += bit_n(i) * VREF_V;
        return sum;
    endfunction

    // Sample both inputs on the bottom plates as the top plates open
    always @(negedge track) begin
        ktc_p = 0.0;
        ktc_n = 0.0;
        if (NOISE_ON != 0) begin
            ktc_p = KTC_P_C * real'($dist_normal(sampler_seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
            ktc_n = KTC_N_C * real'($dist_normal(sampler_seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
        end
        charge_p <= TOP_P_F * VCM_V - ARRAY_P_F * (VINCM_V + 0.5 * vin) + ktc_p;
        charge_n <= TOP_N_F * VCM_V - ARRAY_N_F * (VINCM_V - 0.5 * vin) + ktc_n;
    end

    // Redistribute onto the top plates
    // The P terminating unit sits on vref only during the preset, the N one always,
    // so the N array holds 1024 - D units for a trial D.
    assign top_p = (charge_p + driven_p(dac_p, preset)) / TOP_P_F;
    assign top_n = (charge_n + driven_n(dac_n, 1'b1)) / TOP_N_F;

    // Offset, trim and supply terms of the threshold
    assign trim_v = (trim[5] ? 1.0 : -1.0)
                  * (TRIM_W0_V * trim[0] + TRIM_W1_V * trim[1] + TRIM_W2_V * trim[2]
                     + TRIM_W3_V * trim[3] + TRIM_W4_V * trim[4]);
    assign threshold = VOS_V + trim_v + SUPPLY_SENS * (vdda - VDDA_V);

    // Decide on the rising clock edge while the control evaluates
    // The comparator's positive input takes the N top plate, so cmp is high when vin
    // lies above the trial level plus the threshold. Unknown drive gives an unknown
    // decision, so the testbench sees it. Icarus 13 gave a wrong $isunknown of this
    // concatenation, so a reduction XOR tests it.
    always @(posedge clk) begin
        if (eval === 1'b1) begin
            if ((^{preset, dac_p, dac_n, trim}) === 1'bx)
                cmp <= 1'bx;
            else begin
                noise_v = 0.0;
                if (NOISE_ON != 0)
                    noise_v = NOISE_V * real'($dist_normal(comparator_seed, 0, NORMAL_SCALE))
                            / NORMAL_SCALE;
                cmp <= (top_n - top_p) / ALPHA > threshold + noise_v;
            end
        end
    end

endmodule
