// Self-checking testbench of trim_sar around a behavioural drift sensor and trim DAC.
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD_NS = 62500.0;
    localparam real HOLD_F    = 2.5e-12;  // CH plus INP parasitics
    localparam int  SAMPLE_PERIODS = 8;
    localparam int  WINDOW_PERIODS = 512;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       decision = 1'b0;
    logic [4:0] code;
    logic       hold, strobe, swap, done;

    int failures = 0;
    int unknown_after_reset = 0;

    // SENSOR AND DAC MODEL
    real step_pa = 0.2;        // current per code, positive: a higher code draws more into IN
    real zero_code = 16.0;     // code of zero current
    real offset_v = 0.0;       // comparator offset, input referred
    real drift_v = 0.0;        // OUT minus IN

    function automatic real current_pa(input logic [4:0] c);
        return step_pa * (real'(c) - zero_code);
    endfunction

    // Positive current into IN discharges CH, so OUT falls below IN.
    always @(posedge clk) begin
        if (hold) drift_v <= drift_v - current_pa(code) * 1e-12 * PERIOD_NS * 1e-9 / HOLD_F;
        else drift_v <= 0.0;
    end

    // The analog top strobes mid ph2, half a period after the logic edge.
    always @(negedge clk) begin
        if (strobe) decision <= ((swap ? -drift_v : drift_v) + offset_v) > 0.0;
    end

    trim_sar #(.SAMPLE_PERIODS(SAMPLE_PERIODS), .WINDOW_PERIODS(WINDOW_PERIODS)) dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // REFERENCE SEARCH
    function automatic logic [4:0] expected_code();
        logic [4:0] trial = 5'd16;
        real drift;
        logic first, second;
        for (int index = 4; index >= 0; index--) begin
            drift = -current_pa(trial) * 1e-12 * PERIOD_NS * 1e-9 / HOLD_F * (WINDOW_PERIODS - SAMPLE_PERIODS - 1);
            first = (drift + offset_v) > 0.0;
            second = (-drift + offset_v) > 0.0;
            if (!first && second) trial[index] = 1'b0;
            if (index > 0) trial[index - 1] = 1'b1;
        end
        return trial;
    endfunction

    task automatic check(input string name, input logic condition);
        if (!condition) begin
            failures++;
            $display("FAIL %s (code %0d, zero %0.2f, offset %0.2e)", name, code, zero_code, offset_v);
        end
    endtask

    task automatic search(input real zero, input real offset, input string name);
        zero_code = zero;
        offset_v = offset;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        check({name, " starts"}, !done && code == 5'd16);
        wait (done);
        @(negedge clk);
        check({name, " matches the reference search"}, code == expected_code());
        check({name, " outputs idle"}, !hold && !strobe && !swap);
        $display("%s: zero %0.2f offset %0.1e -> code %0d", name, zero, offset, code);
    endtask

    task automatic count_unknown(input string when);
        if ($isunknown(code) || $isunknown(hold) || $isunknown(strobe) || $isunknown(swap) || $isunknown(done)) begin
            unknown_after_reset++;
            $display("UNKNOWN after %s: code %b hold %b strobe %b swap %b done %b", when, code, hold, strobe, swap, done);
        end
    endtask

    // CASES
    initial begin
        #1 rst_n = 1'b0;
        #1 count_unknown("reset asserted");
        check("reset code", code == 5'd16);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) count_unknown("reset released");

        // Clear decisions, both signs of the current at the reset code
        search(3.3, 0.0, "positive current");
        check("positive current lands next to the zero", code == 5'd3 || code == 5'd4);
        search(27.8, 0.0, "negative current");
        check("negative current lands next to the zero", code == 5'd27 || code == 5'd28);
        search(10.5, 0.0, "mid low");
        check("mid low lands next to the zero", code == 5'd10 || code == 5'd11);
        search(16.2, 0.0, "near reset code");
        check("near reset code", code == 5'd16 || code == 5'd17);
        search(-2.0, 0.0, "below the span");
        check("below the span ends at 0", code == 5'd0);
        search(40.0, 0.0, "above the span");
        check("above the span ends at 31", code == 5'd31);

        // Offset larger than any drift: every pair agrees and every bit is kept
        search(3.3, 0.1, "inconclusive");
        check("inconclusive keeps every bit", code == 5'd31);
        search(16.3, 5e-3, "offset near the zero");
        search(3.3, -0.3e-3, "small negative offset");

        // Reset in the middle of a search
        zero_code = 8.0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (700) @(negedge clk);
        rst_n = 1'b0;
        #1 count_unknown("reset during search");
        check("reset during search", code == 5'd16 && !hold && !strobe && !swap && !done);
        @(negedge clk) rst_n = 1'b1;

        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

    initial begin
        #(PERIOD_NS * 1024.0 * 5.0 * 12.0);
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
