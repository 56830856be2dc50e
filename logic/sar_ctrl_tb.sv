// SAR control testbench

`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real CLOCK_NS = 1000.0 / 12.0;
    localparam real LSB_V = 2.0 / 1024.0;
    localparam real EDGE_LSB = 0.05;
    localparam integer TIMEOUT_CYCLES = 24;
    localparam integer RANDOM_COUNT = 2000;
    localparam integer RANDOM_SEED = 1;
    localparam integer OUTPUT_BITS = 34;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [9:0] code;
    logic       valid;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic       preset;
    logic       track;
    logic       eval;
    real        vin = 0.0;
    real        vdda = 1.2;

    integer checks = 0;
    integer failures = 0;
    integer unknown_outputs = 0;
    logic   monitor_on = 1'b0;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    integer random_state = RANDOM_SEED;

    sar_ctrl control (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .code(code),
        .valid(valid),
        .dac_p(dac_p),
        .dac_n(dac_n),
        .preset(preset),
        .track(track),
        .eval(eval)
    );

    // Ideal converter: binary capacitors, 1.0 V reference, no offset, supply term or noise
    sar10_model #(
        .VREF_V(1.0),
        .VOS_V(0.0),
        .TRIM_W0_V(0.0),
        .TRIM_W1_V(0.0),
        .TRIM_W2_V(0.0),
        .TRIM_W3_V(0.0),
        .TRIM_W4_V(0.0),
        .SUPPLY_SENS(0.0),
        .NOISE_ON(0)
    ) analog (
        .clk(clk),
        .preset(preset),
        .track(track),
        .eval(eval),
        .dac_p(dac_p),
        .dac_n(dac_n),
        .trim(6'd0),
        .vin(vin),
        .vdda(vdda),
        .cmp(cmp)
    );

    // Run the clock at 12 MHz
    always #(CLOCK_NS / 2.0) clk = !clk;

    // Ideal transfer, clipped to the code range
    function automatic logic [9:0] ideal_code(input real volts);
        real steps;
        steps = $floor((volts + 1.0) / LSB_V);
        if (steps < 0.0)
            return 10'd0;
        if (steps > 1023.0)
            return 10'd1023;
        return 10'($rtoi(steps));
    endfunction

    // Input at which code D begins
    function automatic real level(input integer trial);
        return trial * LSB_V - 1.0;
    endfunction

    // Name of each control output bit, in the order that check_known packs them
    function automatic string output_name(input integer index);
        if (index >= 24)
            return $sformatf("code[%0d]", index - 24);
        if (index == 23)
            return "valid";
        if (index >= 13)
            return $sformatf("dac_p[%0d]", index - 13);
        if (index >= 3)
            return $sformatf("dac_n[%0d]", index - 3);
        if (index == 2)
            return "preset";
        if (index == 1)
            return "track";
        return "eval";
    endfunction

    // Record every control output bit that is unknown once reset has been asserted
    task automatic check_known(input string when);
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {code, valid, dac_p, dac_n, preset, track, eval};
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %s is %b %s (%.1f ns)", output_name(i), outputs[i], when, $realtime);
            end
        end
    endtask

    // Check every output 1 ns after each clock edge
    always @(clk) begin
        if (monitor_on) begin
            #1;
            check_known("after a clock edge");
        end
    end

    // Wait for the next code, a bounded number of cycles
    task automatic wait_code(output logic seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < TIMEOUT_CYCLES && !seen; cycle++) begin
            @(posedge clk);
            seen = valid === 1'b1;
        end
    endtask

    // Convert one input and compare its code with the ideal transfer
    task automatic convert(input real volts, input string label);
        logic       seen;
        logic [9:0] expected;
        vin = volts;
        expected = ideal_code(volts);
        wait_code(seen);
        checks++;
        if (!seen) begin
            failures++;
            $display("FAIL %s: vin %.6f V, no valid within %0d cycles", label, volts, TIMEOUT_CYCLES);
        end else if (code !== expected) begin
            failures++;
            $display("FAIL %s: vin %.6f V, code %0d, ideal %0d", label, volts, code, expected);
        end
    endtask

    // Check the state that reset must leave
    task automatic check_reset_state(input string label);
        checks++;
        if (code !== 10'd0 || valid !== 1'b0 || dac_p !== '1 || dac_n !== '1
                || preset !== 1'b1 || track !== 1'b0 || eval !== 1'b0) begin
            failures++;
            $display("FAIL %s: code %b valid %b dac_p %b dac_n %b preset %b track %b eval %b",
                     label, code, valid, dac_p, dac_n, preset, track, eval);
        end
    endtask

    // Draw a seeded input over full scale
    function automatic real random_input();
        return -1.0 + 2.0 * real'($unsigned($random(random_state))) / 4294967296.0;
    endfunction

    integer group_start;
    integer boundary;

    initial begin
        // Assert reset from power-up, away from the clock edges
        $display("logic: reset from power-up");
        #(0.3 * CLOCK_NS);
        rst_n = 1'b0;
        monitor_on = 1'b1;
        #1;
        check_known("1 ns after reset");
        repeat (2) @(posedge clk);
        check_reset_state("power-up reset");
        #(0.25 * CLOCK_NS);
        rst_n = 1'b1;

        // Directed codes at both ends and at mid-scale
        group_start = failures;
        convert(level(100) + 0.5 * LSB_V, "first code");
        convert(-1.05, "below full scale");
        convert(-1.0, "negative full scale");
        convert(level(0) + 0.5 * LSB_V, "code 0");
        convert(level(1) + 0.5 * LSB_V, "code 1");
        convert(level(1022) + 0.5 * LSB_V, "code 1022");
        convert(level(1023) + 0.5 * LSB_V, "code 1023");
        convert(1.0, "positive full scale");
        convert(1.05, "above full scale");
        for (int trial = 510; trial <= 513; trial++)
            convert(level(trial) + 0.5 * LSB_V, $sformatf("code %0d", trial));
        convert(-EDGE_LSB * LSB_V, "just below mid-scale");
        convert(EDGE_LSB * LSB_V, "just above mid-scale");
        $display("logic: directed ends and mid-scale, %0d failures", failures - group_start);

        // Both sides of every bit boundary, from each end and about mid-scale
        group_start = failures;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            for (int side = 0; side < 4; side++) begin
                case (side)
                    0: boundary = 1 << bit_index;
                    1: boundary = 1024 - (1 << bit_index);
                    2: boundary = 512 + (1 << bit_index);
                    default: boundary = 512 - (1 << bit_index);
                endcase
                if (boundary > 0 && boundary < 1024) begin
                    convert(level(boundary) - EDGE_LSB * LSB_V, $sformatf("below boundary %0d", boundary));
                    convert(level(boundary) + EDGE_LSB * LSB_V, $sformatf("above boundary %0d", boundary));
                end
            end
        end
        $display("logic: bit boundaries, %0d failures", failures - group_start);

        // Seeded random inputs over full scale
        group_start = failures;
        for (int count = 0; count < RANDOM_COUNT; count++) begin
            convert(random_input(), $sformatf("random %0d", count));
            if ((count + 1) % 500 == 0)
                $display("logic: random %0d of %0d, %0d failures", count + 1, RANDOM_COUNT,
                         failures - group_start);
        end

        // Assert reset at every half cycle of a conversion, a quarter cycle off the edges
        group_start = failures;
        for (int half = 0; half < 24; half++) begin
            vin = level(300 + 17 * half) + 0.5 * LSB_V;
            #((0.25 + 0.5 * half) * CLOCK_NS);
            rst_n = 1'b0;
            #1;
            check_known($sformatf("1 ns after reset in half cycle %0d", half));
            repeat (2) @(posedge clk);
            check_reset_state($sformatf("reset in half cycle %0d", half));
            #(0.25 * CLOCK_NS);
            rst_n = 1'b1;
            convert(level(700 - 13 * half) + 0.5 * LSB_V, $sformatf("first code after reset %0d", half));
        end
        $display("logic: reset in every half cycle, %0d failures", failures - group_start);

        $display("logic: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
