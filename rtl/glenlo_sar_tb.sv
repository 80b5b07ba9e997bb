`timescale 1ns/1ps

// Self-checking testbench for glenlo_sar around a behavioural gain loop
module glenlo_sar_tb;

    localparam real PERIOD = 5.0;
    localparam real COMPARE_DELAY = 7.5;
    localparam real BIAS_SETTLE = 4 * PERIOD;
    localparam real TARGET_DBM = 1.2;
    localparam real GAIN_CODE0_DB = -3.0;
    localparam real STEP_DB = 1.7;
    localparam int DONE_LIMIT = 40;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sel = 1'b0;
    logic       cal = 1'b0;
    logic       cmp;
    logic [2:0] code_tx, code_rx;
    logic       en_tx, en_rx, busy, done;

    glenlo_sar dut (
        .clk(clk), .rst_n(rst_n), .sel(sel), .cal(cal), .cmp(cmp),
        .code_tx(code_tx), .en_tx(en_tx), .code_rx(code_rx), .en_rx(en_rx),
        .busy(busy), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int seed = 7;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Loop model

    real input_tx_dbm = 0.0;
    real input_rx_dbm = 0.0;
    bit  cmp_unknown = 1'b0;
    real code_time = 0.0;
    real enable_time = 0.0;

    function automatic real pout_dbm(input real input_dbm, input int code);
        return input_dbm + GAIN_CODE0_DB + STEP_DB * code;
    endfunction

    // Input level that puts the target between codes k - 1 and k
    function automatic real input_for(input int k);
        return TARGET_DBM - GAIN_CODE0_DB - STEP_DB * k + STEP_DB / 2;
    endfunction

    function automatic logic [2:0] expected_code(input real input_dbm);
        for (int code = 0; code < 7; code++)
            if (pout_dbm(input_dbm, code) >= TARGET_DBM) return code[2:0];
        return 3'd7;
    endfunction

    wire [2:0] active_code = en_rx ? code_rx : code_tx;
    real       active_input;

    always @(active_code) code_time = $realtime;
    always @(en_tx or en_rx) enable_time = $realtime;

    // The comparator decides at the falling edge. It gives a random answer
    // unless the code has stood for 7.5 ns and the path for four periods.
    always @(negedge clk) begin
        active_input = en_rx ? input_rx_dbm : input_tx_dbm;
        if (cmp_unknown)
            cmp <= 1'bx;
        else if (!rst_n || en_tx == en_rx || $isunknown(active_code)
                 || $realtime - code_time < COMPARE_DELAY
                 || $realtime - enable_time < BIAS_SETTLE)
            cmp <= $random(seed);
        else
            cmp <= pout_dbm(active_input, active_code) >= TARGET_DBM;
    end

    // Cycle monitor, sampled 1 ns after each rising edge

    int       cycle = 0;
    int       enable_cycle = 0;
    int       code_cycle = 0;
    int       busy_cycles = 0;
    int       busy_run = 0;
    bit       monitor_on = 1'b0;
    logic [2:0] last_tx, last_rx;
    logic       last_en_rx, last_busy, last_done;

    always @(posedge clk) begin
        #1;
        cycle++;
        if (monitor_on && rst_n) begin
            check(!$isunknown({code_tx, en_tx, code_rx, en_rx, busy, done}), "unknown output");
            check(en_tx != en_rx, "exactly one path enabled");
            check(!(busy && done), "busy and done together");

            if (en_rx != last_en_rx) begin
                enable_cycle = cycle;
                check(busy && !done, "path change starts a wait");
            end else begin
                // Selected code: only while busy, two periods a step, after the wait
                if ((en_rx ? code_rx : code_tx) != (en_rx ? last_rx : last_tx)) begin
                    check(busy || (done && !last_done), "code change outside a search");
                    check(cycle - enable_cycle >= 4, "code change within four periods of a path change");
                    if (last_busy)
                        check(cycle - code_cycle >= 2, "trial code held under two periods");
                    code_cycle = cycle;
                end
                check((en_rx ? code_tx : code_rx) == (en_rx ? last_tx : last_rx),
                      "code of the path that is off changed");
            end

            if (busy) busy_run++;
            else if (last_busy) begin
                busy_cycles = busy_run;
                busy_run = 0;
            end
        end
        last_tx = code_tx;
        last_rx = code_rx;
        last_en_rx = en_rx;
        last_busy = busy;
        last_done = done;
    end

    // Steps

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Inputs change between edges, as from an outside source
    task automatic pulse_cal(input int periods);
        @(negedge clk);
        #0.7 cal = 1'b1;
        cycles(periods);
        #1.3 cal = 1'b0;
    endtask

    // A done left from the last search is skipped until the new one clears it
    task automatic wait_done(output int taken);
        bit started = 1'b0;
        taken = 0;
        do begin
            @(posedge clk);
            #1.5;
            taken++;
            if (!done) started = 1'b1;
        end while (!(started && done && !busy) && taken < DONE_LIMIT);
        check(taken < DONE_LIMIT, "search did not finish");
    endtask

    task automatic wait_idle();
        int taken = 0;
        do begin
            @(posedge clk);
            #1.5;
            taken++;
        end while (busy && taken < DONE_LIMIT);
        check(!busy, "wait did not end");
    endtask

    task automatic search(input string name, input logic [2:0] expected);
        int taken;
        pulse_cal(2);
        wait_done(taken);
        check(taken <= 10, $sformatf("%s: done %0d periods after cal", name, taken));
        check(busy_cycles == 6, $sformatf("%s: busy for %0d periods, not 6", name, busy_cycles));
        check((en_rx ? code_rx : code_tx) == expected,
              $sformatf("%s: code %0d, expected %0d", name, en_rx ? code_rx : code_tx, expected));
    endtask

    task automatic select(input logic path);
        @(negedge clk);
        #1.1 sel = path;
        cycles(3);
        #1;
        check(en_rx == path && en_tx == !path, "enable follows sel within three periods");
        check(busy && !done, "busy during the wait");
    endtask

    // Reset test

    int unknown_outputs = 0;
    logic [14:0] unknown_bits = '0;

    task automatic sample_unknown();
        logic [14:0] outputs;
        outputs = {code_tx, en_tx, code_rx, en_rx, busy, done};
        for (int i = 0; i < 15; i++)
            if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
    endtask

    task automatic reset_test();
        cmp_unknown = 1'b1;
        rst_n = 1'b0;
        #0.5;
        for (int i = 0; i < 8; i++) begin
            sample_unknown();
            #(PERIOD / 2);
        end
        check(code_tx == 3'b100 && code_rx == 3'b100, "codes reset to 3'b100");
        check(en_tx === 1'b1 && en_rx === 1'b0, "TX enabled in reset");
        check(busy === 1'b1 && done === 1'b0, "busy and not done in reset");

        #1.3 rst_n = 1'b1;
        for (int i = 0; i < 24; i++) begin
            @(posedge clk);
            #1;
            sample_unknown();
        end
        cmp_unknown = 1'b0;

        for (int i = 0; i < 15; i++) unknown_outputs += unknown_bits[i];
        $display("unknown_outputs = %0d", unknown_outputs);
        check(unknown_outputs == 0, "outputs known after reset");
    endtask

    // Main sequence

    initial begin
        int taken;
        logic [2:0] kept;

        reset_test();
        if ($test$plusargs("reset_only")) begin
            if (unknown_outputs != 0) $fatal(1, "outputs unknown after reset");
            $finish;
        end

        // Wait after reset ends with no search while cal is low
        check(!busy && !done, "idle after the reset wait");
        check(code_tx == 3'b100 && code_rx == 3'b100, "codes kept without cal");
        last_tx = code_tx;
        last_rx = code_rx;
        last_en_rx = en_rx;
        last_busy = busy;
        last_done = done;
        monitor_on = 1'b1;

        // TX over every threshold position
        for (int k = 0; k <= 8; k++) begin
            input_tx_dbm = input_for(k);
            input_rx_dbm = input_for(8 - k);
            search($sformatf("TX threshold %0d", k), expected_code(input_tx_dbm));
            check(code_rx == 3'b100, "RX code kept during TX searches");
            check(k == 8 || code_tx == k, "TX code matches the threshold");
        end
        check(code_tx == 3'd7, "none reaching gives 7");
        kept = code_tx;

        // Switch to RX, no search while cal is low
        select(1'b1);
        wait_idle();
        check(!done, "done cleared by the path change");
        check(code_rx == 3'b100 && code_tx == kept, "codes kept across the switch");

        // RX over every threshold position, TX input now differs
        for (int k = 8; k >= 0; k--) begin
            input_rx_dbm = input_for(k);
            input_tx_dbm = input_for(3);
            search($sformatf("RX threshold %0d", k), expected_code(input_rx_dbm));
            check(code_tx == kept, "TX code kept during RX searches");
        end
        check(code_rx == 3'd0, "all reaching gives 0");

        // cal held high: a path change searches after the wait
        input_rx_dbm = input_for(4);
        input_tx_dbm = input_for(5);
        @(negedge clk);
        #1.1 cal = 1'b1;
        wait_done(taken);
        check(code_rx == 3'd4, "search on a cal edge with RX selected");
        kept = code_rx;
        select(1'b0);
        wait_done(taken);
        check(code_tx == 3'd5, "search on a held cal after the switch to TX");
        check(code_rx == kept, "RX code kept after the switch to TX");
        cycles(6);
        check(done && !busy, "no repeat search while cal stays high");
        @(negedge clk) cal = 1'b0;

        // cal pulse during the wait starts a search once it ends
        input_rx_dbm = input_for(2);
        kept = code_tx;
        select(1'b1);
        pulse_cal(1);
        wait_done(taken);
        check(code_rx == 3'd2, "search requested during the wait");
        check(code_tx == kept, "TX code kept");

        // Path change in the middle of a search restores the old code
        input_rx_dbm = input_for(6);
        kept = code_rx;
        pulse_cal(2);
        cycles(1);
        #1;
        check(busy, "search under way before the switch");
        select(1'b0);
        check(code_rx == kept, "abandoned search restores the RX code");
        wait_idle();
        check(!done && code_tx == 3'd5, "TX untouched after an abandoned RX search");

        // A cal edge during a search queues one more search
        input_tx_dbm = input_for(1);
        pulse_cal(2);
        cycles(1);
        pulse_cal(1);
        wait_done(taken);
        check(code_tx == 3'd1, "first of two queued searches");
        cycles(2);
        check(busy, "second search follows");
        wait_done(taken);
        check(code_tx == 3'd1, "second of two queued searches");

        // Reset during a search
        pulse_cal(2);
        cycles(3);
        #1.2 rst_n = 1'b0;
        #1;
        check(code_tx == 3'b100 && code_rx == 3'b100 && en_tx && !en_rx && busy && !done,
              "reset during a search");
        monitor_on = 1'b0;
        #3 rst_n = 1'b1;

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "%0d checks failed", failures);
        $finish;
    end

endmodule
