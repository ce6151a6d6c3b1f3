`timescale 1ns/1fs

// Self-checking testbench for vco_cal around a behavioural VCO and divide-by-8

module vco_cal_tb;

    localparam real ClockNs = 25.0;
    localparam real WindowNs = 400.0;
    localparam real StepGhz = 0.026;
    localparam real KvcoGhzPerVolt = 0.15;
    localparam int  Threshold = 122;
    localparam int  Floor = 64;
    localparam int  Reach = 3;

    // Search timing in clk cycles. cal_en rises between clk edges, and the
    // synchroniser makes the third edge after it the start edge.
    localparam int StartLatency = 3;
    localparam int SearchCycles = 84;
    localparam int FirstTransfer = 27;
    localparam int TrialCycles = 19;
    localparam int FirstWindow = 9;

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
    logic       fault;

    vco_cal dut (.*);

    always #(ClockNs / 2.0) clk = ~clk;

    // Behavioural VCO
    real f0_ghz = 2.70;
    real vctrl = 0.6;
    real div_phase = 0.317;
    bit  div_running = 1'b1;
    event retune;

    function automatic real vco_ghz(input logic [3:0] code);
        return f0_ghz - StepGhz * code + KvcoGhzPerVolt * (vctrl - 0.6);
    endfunction

    // Place the curve so that code holds the given number of DIV periods
    // in a window at the present control voltage
    task automatic place(input int code, input real periods);
        f0_ghz = periods * 8.0 / WindowNs + StepGhz * code - KvcoGhzPerVolt * (vctrl - 0.6);
        -> retune;
    endtask

    // Divide-by-8
    // Every band change re-phases DIV with a rising edge div_phase DIV periods
    // after the next clk edge. A trial code is set one clk cycle before its
    // window opens, so div_phase is the phase of DIV against the window, and
    // edges are placed from an absolute anchor so that rounding to the time
    // step never accumulates.
    real    half_ns = 0.0;
    real    anchor_ns;
    longint toggle;

    always @(band or retune) begin
        if ((^band) !== 1'bx) begin
            half_ns = 4.0 / vco_ghz(band);
            anchor_ns = $realtime + ClockNs + div_phase * 2.0 * half_ns;
            toggle = longint'($floor(($realtime - anchor_ns) / half_ns)) + 1;
        end
        disable oscillator;
    end

    always begin : oscillator
        real delay_ns;

        wait (div_running && half_ns > 0.0);
        delay_ns = anchor_ns + toggle * half_ns - $realtime;
        #(delay_ns > 0.0 ? delay_ns : 0.0);
        div = (toggle % 2 == 0);
        toggle++;
    end

    task automatic stop_div;
        div_running = 1'b0;
        disable oscillator;
    endtask

    task automatic start_div;
        div_running = 1'b1;
        -> retune;
    endtask

    // Reference model
    function automatic real window_periods(input logic [3:0] code);
        return WindowNs * vco_ghz(code) / 8.0;
    endfunction

    // DIV rises inside the window, the first one div_phase periods after it opens
    function automatic int expected_count(input logic [3:0] code);
        int rises;

        rises = int'($ceil(window_periods(code) - div_phase));
        return rises > 255 ? 255 : rises;
    endfunction

    // The last code whose count reaches the threshold, or code 0
    function automatic int expected_band();
        int result;

        result = 0;
        for (int code = 1; code < 16; code++)
            if (expected_count(code) >= Threshold)
                result = code;
        return result;
    endfunction

    // Whatever the phase, a window of more than 121 periods can read 122 and
    // one of less than 122 can read 121
    function automatic bit acceptable(input int code);
        bit high_enough;
        bit next_low;

        high_enough = (code == 0) || (window_periods(code) > 121.0);
        next_low = (code == 15) || (window_periods(code + 1) < 122.0);
        return high_enough && next_low;
    endfunction

    // Failure reporting
    string test = "reset";
    int    failures = 0;

    task automatic fail(input string message);
        $display("FAIL %s at %0t: %s", test, $realtime, message);
        failures++;
    endtask

    // Icarus 13 takes $isunknown() as true inside an if, so the reduction XOR
    // is tested for x instead
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if ((^{band, done, busy, count, fault}) === 1'bx)
                fail($sformatf("unknown output band=%b done=%b busy=%b count=%b fault=%b",
                               band, done, busy, count, fault));
            if (done && busy)
                fail("done and busy both high");
        end
    end

    // Search driver
    // Raises cal_en and follows the search to done, taking each trial's
    // code and count at the edge where the count is read.
    int trial_code [4];
    int trial_count [4];

    task automatic run_search;
        logic       done_before;
        logic       busy_before;
        logic       fault_before;
        logic [3:0] previous;
        int         cycle;
        int         trial;

        done_before = done;
        busy_before = busy;
        fault_before = fault;
        @(negedge clk) cal_en = 1'b1;

        cycle = 0;
        trial = 0;
        previous = band;
        while (!(cycle > StartLatency && done) && cycle < StartLatency + SearchCycles + 8) begin
            @(posedge clk);
            #1;
            cycle++;

            if (cycle < StartLatency && (done !== done_before || busy !== busy_before
                                         || fault !== fault_before))
                fail($sformatf("done, busy or fault changed %0d cycles after cal_en", cycle));
            if (cycle == StartLatency && !(busy && !done && !fault && band == 4'd0))
                fail($sformatf("start edge gave busy %b done %b fault %b band %0d",
                               busy, done, fault, band));
            if (cycle > StartLatency && !done && !busy)
                fail("busy fell without done");
            if (cycle >= StartLatency && !done && fault)
                fail($sformatf("fault before done %0d cycles after cal_en", cycle));

            // The code may change only at the start edge, when the MSB is
            // set, and where a count is read
            if (trial < 4 && cycle == StartLatency + FirstTransfer + TrialCycles * trial) begin
                trial_code[trial] = previous;
                trial_count[trial] = count;
                trial++;
            end else if (band !== previous && cycle != StartLatency
                         && cycle != StartLatency + FirstWindow - 1) begin
                fail($sformatf("band went from %0d to %0d %0d cycles after cal_en",
                               previous, band, cycle));
            end
            previous = band;
        end

        if (!done || busy)
            fail($sformatf("no done %0d cycles after the start edge", cycle - StartLatency));
        else if (cycle != StartLatency + SearchCycles)
            fail($sformatf("done %0d cycles after the start edge, expected %0d",
                           cycle - StartLatency, SearchCycles));
    endtask

    task automatic lower_cal_en;
        @(negedge clk) cal_en = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    task automatic show;
        $display("%s: phase %.3f, code 0 at %.4f GHz, counts %0d %0d %0d %0d, band %0d, fault %b",
                 test, div_phase, vco_ghz(0), trial_count[0], trial_count[1],
                 trial_count[2], trial_count[3], band, fault);
    endtask

    // fault from the counts read: a window under the floor, or an end code
    // whose last count lies Reach or more beyond the threshold
    function automatic bit expected_fault();
        bit low;

        low = 1'b0;
        for (int trial = 0; trial < 4; trial++)
            if (trial_count[trial] < Floor)
                low = 1'b1;
        return low || (band == 4'd15 && trial_count[3] >= Threshold + Reach)
                   || (band == 4'd0 && trial_count[3] <= Threshold - Reach);
    endfunction

    task automatic check_fault(input bit wanted);
        if (fault !== expected_fault())
            fail($sformatf("fault %b does not follow the counts read", fault));
        if (fault !== wanted)
            fail($sformatf("fault %b, expected %b", fault, wanted));
    endtask

    // Trial order must follow the counts read, each count must match the
    // model, and the band must be the model's answer
    task automatic check_search(input bit faulty);
        logic [3:0] trial_bit;
        logic [3:0] code;
        int         answer;

        run_search();
        lower_cal_en();

        code = 4'b1000;
        for (int trial = 0; trial < 4; trial++) begin
            trial_bit = 4'b1000 >> trial;
            if (trial_code[trial] != code)
                fail($sformatf("trial %0d ran code %0d, expected %0d", trial, trial_code[trial], code));
            if (trial_count[trial] != expected_count(trial_code[trial]))
                fail($sformatf("code %0d read %0d, expected %0d (%.3f periods, phase %.2f)",
                               trial_code[trial], trial_count[trial],
                               expected_count(trial_code[trial]),
                               window_periods(trial_code[trial]), div_phase));
            if (trial_count[trial] < Threshold)
                code &= ~trial_bit;
            code |= trial_bit >> 1;
        end

        answer = expected_band();
        if (band !== code)
            fail($sformatf("band %0d does not follow the counts read, expected %0d", band, code));
        if (band !== answer)
            fail($sformatf("band %0d, expected %0d", band, answer));
        if (!acceptable(band))
            fail($sformatf("band %0d (%.3f periods) is not the last code to reach 122 periods",
                           band, window_periods(band)));
        if (count !== 8'(trial_count[3]))
            fail($sformatf("count %0d after done, last read %0d", count, trial_count[3]));
        check_fault(faulty);

        show();
    endtask

    // An end code with the given number of periods
    task automatic reach(input string name, input int code, input real periods, input bit faulty);
        test = name;
        place(code, periods);
        check_search(faulty);
        if (band !== 4'(code))
            fail($sformatf("band %0d, expected %0d", band, code));
    endtask

    // Tests
    real phases [5] = '{0.023, 0.317, 0.491, 0.773, 0.977};
    real halves [4] = '{0.213, 0.467, 0.707, 0.953};
    real controls [3] = '{0.2, 0.6, 1.0};
    int  exact_codes [7] = '{8, 12, 5, 1, 15, 10, 3};
    int  reset_cycles [5] = '{2, 20, 40, 62, 83};

    initial begin
        logic [3:0] calibrated;
        logic [7:0] count_before;
        real        window_open;
        real        stop_ns;
        int         rises;
        int         code;

        $timeformat(-9, 3, " ns", 0);
        -> retune;

        // Reset
        repeat (3) @(posedge clk);
        #3;
        if (band !== 4'd0 || done !== 1'b0 || busy !== 1'b0 || count !== 8'd0 || fault !== 1'b0)
            fail($sformatf("in reset band %b done %b busy %b count %b fault %b",
                           band, done, busy, count, fault));
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Every band as the answer, 122.15 periods in the answer and 120.85
        // in the next code
        for (int code = 0; code < 16; code++)
            for (int choice = 0; choice < 2; choice++) begin
                test = $sformatf("band_%0d", code);
                div_phase = choice ? 0.713 : 0.263;
                place(code, 122.15);
                check_search(1'b0);
                if (band !== 4'(code))
                    fail($sformatf("band %0d, expected %0d", band, code));
            end

        // Half a period short of 122: the phase decides between two codes
        foreach (halves[index])
            for (int code = 3; code < 16; code += 6) begin
                test = $sformatf("between_%0d_%0d", code - 1, code);
                div_phase = halves[index];
                place(code, 121.5);
                check_search(1'b0);
                if (band !== 4'(div_phase < 0.5 ? code : code - 1))
                    fail($sformatf("band %0d at phase %.2f", band, div_phase));
            end

        // Exactly 122.0 periods in a trial code must read 122 and keep its bit
        foreach (phases[index])
            foreach (exact_codes[entry]) begin
                code = exact_codes[entry];
                test = $sformatf("exact_%0d", code);
                div_phase = phases[index];
                vctrl = controls[(index + entry) % 3];
                place(code, 122.0);
                check_search(1'b0);
                for (int trial = 0; trial < 4; trial++)
                    if (trial_code[trial] == code && trial_count[trial] != Threshold)
                        fail($sformatf("code %0d read %0d over exactly 122 periods", code, trial_count[trial]));
                if (band !== 4'(code))
                    fail($sformatf("band %0d, expected %0d", band, code));
            end
        vctrl = 0.6;

        // Saturation at both ends, and of the count at 255. A part just out of
        // reach reads within two counts of 122 and ends without fault, because
        // a good code 0 or 15 can read the same.
        div_phase = 0.413;
        reach("below_reach", 0, 120.0, 1'b1);
        reach("just_below_reach", 0, 121.5, 1'b0);
        reach("just_above_reach", 15, 123.5, 1'b0);
        reach("above_reach", 15, 125.0, 1'b1);

        test = "count_full";
        place(15, 290.0);
        check_search(1'b1);
        if (band !== 4'd15 || count !== 8'd255)
            fail($sformatf("band %0d count %0d, expected 15 and 255", band, count));

        // Reset in the middle of a search, then a clean search
        foreach (phases[index]) begin
            test = $sformatf("reset_mid_search_%0d", index);
            div_phase = phases[index];
            place(11, 122.6);
            @(negedge clk) cal_en = 1'b1;
            repeat (StartLatency + reset_cycles[index]) @(posedge clk);
            #7.3 rst_n = 1'b0;
            #0.5;
            if (band !== 4'd0 || done !== 1'b0 || busy !== 1'b0 || count !== 8'd0 || fault !== 1'b0)
                fail($sformatf("reset left band %b done %b busy %b count %b fault %b",
                               band, done, busy, count, fault));
            repeat (3) @(posedge clk);
            cal_en = 1'b0;
            #4.1 rst_n = 1'b1;
            repeat (12) @(posedge clk);
            #1;
            if (band !== 4'd0 || done !== 1'b0 || busy !== 1'b0 || count !== 8'd0 || fault !== 1'b0)
                fail($sformatf("idle after reset with band %b done %b busy %b count %b fault %b",
                               band, done, busy, count, fault));
            place(6, 122.4);
            check_search(1'b0);
        end

        // cal_en raised again after done starts a new search
        test = "again";
        div_phase = 0.617;
        place(4, 122.8);
        check_search(1'b0);
        place(13, 122.8);
        check_search(1'b0);

        // cal_en held high after done: no second search
        test = "held";
        place(9, 122.3);
        run_search();
        check_fault(1'b0);
        calibrated = band;
        count_before = count;
        place(2, 122.3);
        repeat (300) begin
            @(posedge clk);
            #1;
            if (busy || !done || fault || band !== calibrated || count !== count_before) begin
                fail($sformatf("cal_en held high gave busy %b done %b fault %b band %0d count %0d",
                               busy, done, fault, band, count));
                break;
            end
        end
        lower_cal_en();

        // cal_en dropped and raised in the middle of a search restarts it
        test = "restart";
        place(7, 122.3);
        @(negedge clk) cal_en = 1'b1;
        repeat (StartLatency + 30) @(posedge clk);
        lower_cal_en();
        check_search(1'b0);

        // Manual band, then back to the calibrated code
        test = "manual";
        calibrated = band;
        count_before = count;
        @(negedge clk) manual = 1'b1;
        for (int code = 0; code < 16; code++) begin
            band_in = 4'(15 - code);
            #2;
            if (band !== band_in)
                fail($sformatf("band %0d with band_in %0d", band, band_in));
        end
        repeat (10) @(posedge clk);
        #1;
        if (!done || busy || fault || count !== count_before)
            fail($sformatf("manual mode changed done %b busy %b fault %b count %0d",
                           done, busy, fault, count));
        @(negedge clk) manual = 1'b0;
        #1;
        if (band !== calibrated)
            fail($sformatf("band %0d after manual mode, expected %0d", band, calibrated));

        // DIV stopped after the first window. The trials after it read zero,
        // as a VCO far below 2.44 GHz would, so their bits are dropped and the
        // search ends at code 8 on the MSB window alone. A stale 124 would
        // keep every bit and end at code 15.
        test = "div_stopped_after_msb";
        div_phase = 0.353;
        place(8, 124.0);
        fork
            run_search();
            begin
                @(posedge cal_en);
                repeat (StartLatency + FirstTransfer) @(posedge clk);
                #10 stop_div();
            end
        join
        lower_cal_en();
        if (trial_count[0] != expected_count(8) || trial_count[1] != 0
                || trial_count[2] != 0 || trial_count[3] != 0)
            fail($sformatf("counts %0d %0d %0d %0d, expected %0d 0 0 0", trial_count[0],
                           trial_count[1], trial_count[2], trial_count[3], expected_count(8)));
        if (band !== 4'd8 || count !== 8'd0)
            fail($sformatf("band %0d count %0d, expected 8 and 0", band, count));
        check_fault(1'b1);
        show();
        start_div();

        // DIV stopped halfway through the second window. That window reads
        // what came before the stop, less up to two rises still in the
        // synchroniser, and the search again ends at code 8.
        test = "div_stopped_in_window";
        div_phase = 0.557;
        place(12, 124.0);
        fork
            run_search();
            begin
                @(posedge cal_en);
                repeat (StartLatency + FirstWindow + TrialCycles) @(posedge clk);
                window_open = $realtime;
                #200.0 stop_div();
                stop_ns = $realtime - window_open;
            end
        join
        lower_cal_en();
        rises = int'($ceil(stop_ns / (8.0 / vco_ghz(12)) - div_phase));
        if (trial_code[1] != 12 || trial_count[1] > rises || trial_count[1] < rises - 2)
            fail($sformatf("code %0d read %0d, expected code 12 and %0d to %0d",
                           trial_code[1], trial_count[1], rises - 2, rises));
        if (trial_count[2] != 0 || trial_count[3] != 0)
            fail($sformatf("stopped windows read %0d and %0d", trial_count[2], trial_count[3]));
        if (band !== 4'd8 || count !== 8'd0)
            fail($sformatf("band %0d count %0d, expected 8 and 0", band, count));
        check_fault(1'b1);
        show();
        start_div();

        // DIV stalled through the second window alone. Only that window reads
        // under the floor, code 12 is dropped on it, and the search ends at
        // code 11 with good counts in the last two windows.
        test = "div_stalled_once";
        div_phase = 0.353;
        place(12, 124.0);
        fork
            run_search();
            begin
                @(posedge cal_en);
                repeat (StartLatency + FirstTransfer) @(posedge clk);
                #10 stop_div();
                repeat (TrialCycles) @(posedge clk);
                start_div();
            end
        join
        lower_cal_en();
        if (trial_count[1] != 0 || trial_count[2] != expected_count(10)
                || trial_count[3] != expected_count(11))
            fail($sformatf("counts %0d %0d %0d, expected 0 %0d %0d", trial_count[1], trial_count[2],
                           trial_count[3], expected_count(10), expected_count(11)));
        if (band !== 4'd11)
            fail($sformatf("band %0d, expected 11", band));
        check_fault(1'b1);
        show();

        // DIV stopped for the whole search ends at code 0
        test = "div_stopped";
        stop_div();
        run_search();
        lower_cal_en();
        if (trial_count[0] != 0 || trial_count[1] != 0 || trial_count[2] != 0 || trial_count[3] != 0)
            fail($sformatf("counts %0d %0d %0d %0d with DIV stopped", trial_count[0],
                           trial_count[1], trial_count[2], trial_count[3]));
        if (band !== 4'd0 || count !== 8'd0)
            fail($sformatf("band %0d count %0d, expected 0 and 0", band, count));
        check_fault(1'b1);
        show();

        // DIV back: a clean search, whose start edge clears fault
        test = "div_restarted";
        start_div();
        place(10, 122.5);
        check_search(1'b0);

        // Reset clears fault
        test = "reset_after_fault";
        stop_div();
        run_search();
        lower_cal_en();
        check_fault(1'b1);
        @(negedge clk) rst_n = 1'b0;
        #3;
        if (fault !== 1'b0 || done !== 1'b0)
            fail($sformatf("reset left fault %b done %b", fault, done));
        @(negedge clk) rst_n = 1'b1;
        start_div();
        repeat (4) @(posedge clk);

        $display("vco_cal_tb finished with %0d failures", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #1ms;
        $fatal(1, "vco_cal_tb did not finish");
    end

endmodule
