`timescale 1ns/1fs

// Smoke test of vco_cal against a behavioural VCO and divide-by-8

module tb_vco_cal;

    localparam real StepGhz = 0.026;
    // Two synchroniser flops and the start edge come ahead of the 84 cycles
    localparam int  ExpectedCycles = 3 + 84;
    localparam int  MaxCycles = ExpectedCycles + 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       div = 1'b0;
    logic       manual = 1'b0;
    logic [3:0] band_in = 4'd0;
    logic [3:0] band;
    logic       done;
    logic       busy;
    logic [7:0] count;

    real f0_ghz = 2.64;
    int  errors = 0;
    bit  reset_done = 1'b0;

    vco_cal dut (.*);

    always #12.5 clk = ~clk;

    // Behavioural VCO and divider
    function automatic real vco_ghz(input int code);
        return f0_ghz - StepGhz * code;
    endfunction

    // A count is 20 MHz of VCO frequency (f / 8 over 400 ns)
    function automatic real ideal_count(input int code);
        return vco_ghz(code) * 50.0;
    endfunction

    always begin
        #(4.0 / vco_ghz(band));
        div = ~div;
    end

    // Checks
    task automatic fail(input string message);
        $display("FAIL at %0t: %s", $realtime, message);
        errors++;
    endtask

    // Icarus 13 takes $isunknown() as true inside an if, so we test the
    // reduction XOR for x instead.
    always @(posedge clk)
        if (reset_done && (^{band, done, busy, count}) === 1'bx)
            fail($sformatf("unknown output band=%b done=%b busy=%b count=%b",
                           band, done, busy, count));

    // One calibration from a cal_en rising edge, returning clk cycles to done
    task automatic calibrate(output int cycles);
        bit started;

        @(negedge clk) cal_en = 1'b1;
        cycles = 0;
        started = 1'b0;
        do begin
            @(posedge clk);
            #1;
            cycles++;
            if (busy)
                started = 1'b1;
            if (started && !busy && !done)
                fail("busy fell without done");
        end while (!(started && done) && cycles <= MaxCycles);
        @(negedge clk) cal_en = 1'b0;
    endtask

    // The search must land on the last code at or above 2.44 GHz. A code whose
    // ideal count is between 121 and 122 can read either, so it may be chosen.
    function automatic bit acceptable(input int code);
        bit high_enough = (code == 0) || (ideal_count(code) > 121.0);
        bit next_low = (code == 15) || (ideal_count(code + 1) < 122.0);
        return high_enough && next_low;
    endfunction

    task automatic check_search(input real f0);
        int  cycles;
        int  trial;
        real expected_count;

        f0_ghz = f0;
        calibrate(cycles);

        // The last window ran with bit 0 set on top of the final upper bits
        trial = {band[3:1], 1'b1};
        expected_count = ideal_count(trial);
        $display("f0 %.3f GHz: band %0d (%.3f GHz), %0d cycles, last count %0d (ideal %.2f)",
                 f0, band, vco_ghz(band), cycles, count, expected_count);

        if (!done || busy)
            fail($sformatf("no done within %0d cycles", MaxCycles));
        if (cycles != ExpectedCycles)
            fail($sformatf("done after %0d cycles, expected %0d", cycles, ExpectedCycles));
        if (!acceptable(band))
            fail($sformatf("band %0d is wrong for f0 %.3f GHz", band, f0));
        if (count < expected_count - 1.0 || count > expected_count + 1.0)
            fail($sformatf("count %0d is off the ideal %.2f", count, expected_count));
    endtask

    initial begin
        int cycles;

        $timeformat(-9, 1, " ns", 0);

        // Reset
        repeat (2) @(posedge clk);
        #1;
        reset_done = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        if (done || busy || band !== 4'd0)
            fail("outputs not idle after reset");

        // Searches across the code range
        check_search(2.400);
        check_search(2.445);
        check_search(2.575);
        check_search(2.640);
        check_search(2.650);
        check_search(2.755);
        check_search(2.850);

        // A second cal_en edge restarts the search
        f0_ghz = 2.850;
        @(negedge clk) cal_en = 1'b1;
        repeat (30) @(posedge clk);
        @(negedge clk) cal_en = 1'b0;
        repeat (3) @(posedge clk);
        f0_ghz = 2.650;
        calibrate(cycles);
        $display("restart: band %0d after %0d cycles", band, cycles);
        if (!done || band !== 4'd8 || cycles != ExpectedCycles)
            fail($sformatf("restart gave band %0d after %0d cycles", band, cycles));

        // Manual band
        @(negedge clk);
        manual = 1'b1;
        band_in = 4'b1010;
        #1;
        if (band !== 4'b1010)
            fail($sformatf("manual band %b, expected 1010", band));
        band_in = 4'b0101;
        #1;
        if (band !== 4'b0101)
            fail($sformatf("manual band %b, expected 0101", band));
        manual = 1'b0;
        #1;
        if (band !== 4'd8)
            fail($sformatf("band %0d after manual mode, expected 8", band));

        // Reset during a search
        @(negedge clk) cal_en = 1'b1;
        repeat (40) @(posedge clk);
        #1 rst_n = 1'b0;
        #1;
        if (done || busy || band !== 4'd0 || count !== 8'd0)
            fail("reset did not clear the outputs");
        @(negedge clk) rst_n = 1'b1;
        cal_en = 1'b0;
        repeat (4) @(posedge clk);

        if (errors != 0)
            $fatal(1, "tb_vco_cal: %0d check(s) failed", errors);
        $display("PASS tb_vco_cal");
        $finish;
    end

endmodule
