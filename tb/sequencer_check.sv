// Short check of the sequencer: ready counts after reset and after wakes.
`timescale 1ns / 1ps
module sequencer_check;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic rst_n = 1'b0;
    logic caldone = 1'b0;
    logic ready;
    int   failures = 0;
    real  release_times[6] = '{0.0, 6.0, 12.4, 12.6, 30.0, 49.9};

    sequencer dut (.clk(clk), .pd(pd), .rst_n(rst_n), .caldone(caldone), .ready(ready));

    // 20 MHz, high for a quarter period, gated by pd as sar_logic does
    logic clk_free = 1'b0;
    always begin
        clk_free = 1'b1; #12.5;
        clk_free = 1'b0; #37.5;
    end
    always_comb clk = clk_free & !pd;

    // caldone rises late in the conversion and falls at the next sampling edge
    task automatic convert(input bit counted);
        @(negedge clk_free);
        caldone = 1'b0;
        #20;
        if (counted && !pd) caldone = 1'b1;
    endtask

    task automatic expect_ready_after(input int cycles, input string what);
        int seen;
        seen = 0;
        while (!ready && seen < 300) begin
            convert(1);
            @(posedge clk_free);
            #1;
            seen++;
        end
        if (seen != cycles) begin
            $display("FAIL %s: ready after %0d cycles, expected %0d", what, seen, cycles);
            failures++;
        end else begin
            $display("ok   %s: ready after %0d cycles", what, seen);
        end
    endtask

    task automatic power_down(input real release_ns);
        @(negedge clk_free);
        caldone = 1'b0;
        #5 pd = 1'b1;
        #1000;
        @(posedge clk_free);
        #(release_ns) pd = 1'b0;
    endtask

    initial begin
        #3;
        if (ready !== 1'b0) begin
            $display("FAIL reset: ready is %b", ready);
            failures++;
        end
        #100 rst_n = 1'b1;
        expect_ready_after(128, "reset");

        // pd released in each phase of the clock
        for (int i = 0; i < 6; i++) begin
            power_down(release_times[i]);
            if (ready !== 1'b0) begin
                $display("FAIL wake at %0.1f ns: ready high before any cycle", release_times[i]);
                failures++;
            end
            expect_ready_after(32, $sformatf("wake, pd released %0.1f ns after the rising edge", release_times[i]));
        end

        // a power-down owes at least 32 and never adds to a longer count
        power_down(20.0);
        repeat (10) begin
            convert(1);
            @(posedge clk_free);
        end
        power_down(20.0);
        expect_ready_after(32, "two wakes with 10 cycles between");

        power_down(20.0);
        repeat (5) begin
            convert(1);
            @(posedge clk_free);
        end
        power_down(30.0);
        repeat (20) begin
            convert(1);
            @(posedge clk_free);
        end
        power_down(6.0);
        expect_ready_after(32, "three short wakes in a row");

        // a power-down during the reset count leaves the rest of it owed
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        repeat (100) begin
            convert(1);
            @(posedge clk_free);
        end
        power_down(20.0);
        expect_ready_after(32, "power-down 100 cycles into the reset count");

        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        repeat (40) begin
            convert(1);
            @(posedge clk_free);
        end
        power_down(12.4);
        expect_ready_after(88, "power-down 40 cycles into the reset count");

        // conversions without caldone repay nothing
        power_down(20.0);
        repeat (5) begin
            convert(0);
            @(posedge clk_free);
        end
        expect_ready_after(32, "wake with five uncounted conversions first");

        $display("sequencer check: %0d failures", failures);
        if (failures != 0) $fatal(1, "sequencer check failed");
        $finish;
    end

endmodule
