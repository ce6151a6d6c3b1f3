`timescale 1ns/1fs

// Reset test for vco_cal: unknown inputs, then reset with DIV toggling or idle

module vco_cal_reset_tb;

    localparam real ClockNs = 25.0;
    localparam int  Trials = 12;
    localparam int  IdleCycles = 24;
    localparam int  SearchLimit = 100;
    localparam int  ReportLimit = 20;
    localparam int  Threshold = 122;
    localparam int  Reach = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en;
    logic       div;
    logic       manual;
    logic [3:0] band_in;
    logic [3:0] band;
    logic       done;
    logic       busy;
    logic [7:0] count;
    logic       fault;

    vco_cal dut (.*);

    always #(ClockNs / 2.0) clk = ~clk;

    int seed = 20250;
    int unknown = 0;
    int failures = 0;
    bit watching = 1'b0;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 10000) / 10000.0;
    endfunction

    // DIV at a random rate of 250 to 360 MHz
    bit  div_running = 1'b0;
    real div_half_ns = 1.64;

    always begin : divider
        wait (div_running);
        #(div_half_ns) div = ~div;
    end

    task automatic start_div;
        div = $random(seed);
        div_half_ns = uniform(1.4, 2.0);
        div_running = 1'b1;
    endtask

    task automatic stop_div;
        div_running = 1'b0;
        disable divider;
    endtask

    // Each output with an x or z bit counts once at every sample. The
    // reduction XOR stands in for $isunknown(), which Icarus 13 takes as true
    // inside an if.
    task automatic observe(input string name, input logic [7:0] value, input bit unknown_bits);
        if (unknown_bits) begin
            unknown++;
            if (unknown <= ReportLimit)
                $display("X %s = %b at %0t", name, value, $realtime);
        end
    endtask

    always @(clk) begin
        #2;
        if (watching) begin
            observe("band", 8'(band), (^band) === 1'bx);
            observe("done", 8'(done), (^done) === 1'bx);
            observe("busy", 8'(busy), (^busy) === 1'bx);
            observe("count", count, (^count) === 1'bx);
            observe("fault", 8'(fault), (^fault) === 1'bx);
        end
    end

    task automatic check_fault(input int index, input string when, input logic wanted);
        if (fault !== wanted) begin
            $display("FAIL trial %0d: fault %b %s, expected %b", index, fault, when, wanted);
            failures++;
        end
    endtask

    // One trial
    // Every input is unknown before reset, the known values arrive while
    // rst_n is low, and rst_n is released at a random point of the clk and
    // DIV cycles. DIV toggles through the release, or idles and starts later
    // or never.
    task automatic trial(input int index);
        int    mode;
        int    cycles;
        string activity;
        logic  saturated;

        mode = index % 3;
        watching = 1'b0;
        stop_div();
        {rst_n, cal_en, div, manual, band_in} = 'x;
        #(uniform(5.0, 60.0));

        rst_n = 1'b0;
        #(uniform(1.0, 40.0));
        cal_en = 1'b0;
        manual = $random(seed);
        band_in = $random(seed);
        if (mode == 0)
            start_div();
        else
            div = $random(seed);
        #(uniform(1.0, 40.0));
        watching = 1'b1;
        #(uniform(1.0, 60.0));
        check_fault(index, "in reset", 1'b0);

        rst_n = 1'b1;
        repeat (IdleCycles) @(posedge clk);
        check_fault(index, "before the search", 1'b0);
        if (mode == 1)
            start_div();

        // A short search with the calibrated code on band
        @(negedge clk);
        manual = 1'b0;
        cal_en = 1'b1;
        cycles = 0;
        do begin
            @(posedge clk);
            #1;
            cycles++;
        end while (done !== 1'b1 && cycles < SearchLimit);
        if (done !== 1'b1) begin
            $display("FAIL trial %0d: no done %0d cycles after cal_en", index, cycles);
            failures++;
        end
        repeat (4) @(posedge clk);
        cal_en = 1'b0;
        repeat (4) @(posedge clk);

        // DIV runs at one rate through the search, or never, so every window
        // reads the same count within one, and only the end codes can fault
        saturated = (band == 4'd15 && count >= Threshold + Reach)
                    || (band == 4'd0 && count <= Threshold - Reach);
        check_fault(index, "after the search", mode == 2 ? 1'b1 : saturated);

        activity = mode == 0 ? "toggling" : mode == 1 ? "idle, then toggling" : "idle";
        $display("trial %0d: DIV %s, band %0d, count %0d, fault %b, done after %0d cycles",
                 index, activity, band, count, fault, cycles);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        void'($value$plusargs("seed=%d", seed));
        for (int index = 0; index < Trials; index++)
            trial(index);
        $display("vco_cal_reset_tb finished with %0d unknown outputs and %0d failures",
                 unknown, failures);
        $finish;
    end

    // Watchdog
    initial begin
        #1ms;
        $fatal(1, "vco_cal_reset_tb did not finish");
    end

endmodule
