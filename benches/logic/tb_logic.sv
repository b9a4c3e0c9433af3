`timescale 1ns/1ps

// Self-checking bench of the controller in the loop of the real-number model, and its reset test
module tb_logic;

    localparam real HALF = 25.0;
    localparam real TARGET = 10.0;
    localparam real BAND = 0.02;
    localparam real LOW_LIMIT = 9.7;
    localparam real HIGH_LIMIT = 10.3;

    // timeline in ns
    localparam real ENABLE = 200.0;
    localparam real LOAD_0UA = 8000.0;
    localparam real LOAD_10UA = 11000.0;
    localparam real LOAD_5UA = 14000.0;
    localparam real ELECTRODE = 16000.0;
    localparam real CLOCK_HOLD = 20500.0;
    localparam int  HELD_CYCLES = 4;
    localparam real DISABLE = 22010.0;
    localparam real REENABLE = 23010.0;
    localparam real FINISH = 28000.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] trim;
    logic       electrode = 1'b0;
    real        iload = 5e-6;
    real        vout;
    logic       low, pump, ready;
    logic [2:0] gear;

    cicada_lift_model dut (.*);

    // clock, stopped low while clock_held is set
    bit clock_held = 1'b0;
    always begin
        #(HALF);
        if (!clock_held) clk = ~clk;
    end

    // bookkeeping
    int passed = 0, failed = 0, unknown_outputs = 0;
    int code;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s (at %0.1f ns: vout %.3f V, pump %b, gear %0d, ready %b)", what, $realtime, vout, pump, gear, ready);
        end
    endtask

    // VOUT just before each clock edge, after the phase's charge has moved
    real sample_time [$];
    real sample_vout [$];
    bit  sample_rising [$];
    always @(clk) begin
        #(HALF - 0.1);
        sample_time.push_back($realtime);
        sample_vout.push_back(vout);
        sample_rising.push_back(clk == 1'b0);
    end

    function automatic real average(input real start, input real stop);
        real sum = 0.0;
        int count = 0;
        foreach (sample_time[i])
            if (sample_time[i] >= start && sample_time[i] < stop) begin
                sum += sample_vout[i];
                count++;
            end
        return count == 0 ? 0.0 : sum / count;
    endfunction

    function automatic real peak_to_peak(input real start, input real stop);
        real lowest = 1e9, highest = -1e9;
        foreach (sample_time[i])
            if (sample_time[i] >= start && sample_time[i] < stop) begin
                if (sample_vout[i] < lowest) lowest = sample_vout[i];
                if (sample_vout[i] > highest) highest = sample_vout[i];
            end
        return highest - lowest;
    endfunction

    // End of the last cycle in [start, stop) whose average lies outside the 2% band, or start if
    // none does. Cycles are pairs of samples ending at a rising edge.
    function automatic real last_outside(input real start, input real stop);
        real last = start;
        for (int i = 1; i < sample_time.size(); i++)
            if (sample_time[i] >= start && sample_time[i] < stop && sample_rising[i]) begin
                if ((sample_vout[i] + sample_vout[i - 1]) / 2.0 < TARGET * (1.0 - BAND)
                    || (sample_vout[i] + sample_vout[i - 1]) / 2.0 > TARGET * (1.0 + BAND))
                    last = sample_time[i];
            end
        return last;
    endfunction

    function automatic real highest_cycle(input real start, input real stop);
        real highest = 0.0;
        for (int i = 1; i < sample_time.size(); i++)
            if (sample_time[i] >= start && sample_time[i] < stop && sample_rising[i])
                if ((sample_vout[i] + sample_vout[i - 1]) / 2.0 > highest)
                    highest = (sample_vout[i] + sample_vout[i - 1]) / 2.0;
        return highest;
    endfunction

    function automatic bit unknown();
        return (^{pump, gear, ready}) === 1'bx;
    endfunction

    task automatic wait_until(input real time_ns);
        if ($realtime < time_ns) #(time_ns - $realtime);
    endtask

    // Reset test: from the first rising edge on, no controller output may be X or Z, read after
    // each clock edge and each change of EN.
    bit first_edge_seen = 1'b0;
    always @(posedge clk) first_edge_seen <= 1'b1;
    always @(clk or en) begin
        #1;
        if (first_edge_seen && unknown()) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("FAIL  unknown output at %0.1f ns: pump %b, gear %b, ready %b", $realtime, pump, gear, ready);
        end
    end

    // gear range once READY is up, at every rising edge while EN is high
    bit running = 1'b0;
    int out_of_range = 0;
    always @(posedge clk) begin
        #1;
        if (en && ready === 1'b1) running = 1'b1;
        if (!en) running = 1'b0;
        if (running && en && (gear === 3'd0 || (^gear) === 1'bx)) begin
            out_of_range++;
            if (out_of_range <= 5) $display("FAIL  gear %b out of 1..7 at %0.1f ns", gear, $realtime);
        end
    end

    // outputs parked while EN is low
    int not_parked = 0;
    bit en_low_checked = 1'b0;
    always @(clk or en) begin
        #1;
        if (en_low_checked && !en && !(pump === 1'b0 && gear === 3'd7 && ready === 1'b0)) begin
            not_parked++;
            if (not_parked <= 5) $display("FAIL  not parked with EN low at %0.1f ns: pump %b, gear %b, ready %b", $realtime, pump, gear, ready);
        end
    end

    // moves of PUMP and GEAR while counted
    bit counting = 1'b0;
    int edges, pump_edges;
    int moves = 0;
    always @(pump or gear) if (counting) moves++;

    // clock edges and packets while EN is low
    bit counting_disabled = 1'b0;
    always @(posedge clk) if (counting_disabled) edges++;
    always @(posedge pump) if (counting_disabled) pump_edges++;

    real settle_ns, recover_ns, final_v, before_hold, highest_v;
    real ready_at = -1.0;
    real vout_at_ready;
    logic [2:0] held_gear;
    logic held_pump;

    always @(posedge ready) if (en && ready === 1'b1 && ready_at < 0.0) begin
        ready_at = $realtime;
        vout_at_ready = vout;
    end

    initial begin
        if (!$value$plusargs("trim=%d", code)) begin
            $display("error: give +trim=CODE, the held trim code");
            $finish_and_return(2);
        end
        trim = code[2:0];
        $display("trim code %0d, enable at %0.0f ns", trim, ENABLE);

        // parked before enable
        #(ENABLE - 10.0);
        check(pump === 1'b0 && gear === 3'd7 && ready === 1'b0, "EN low from power-up: pump 0, gear 7, READY 0");
        check(!unknown(), "no unknown output after the first clock edges with EN low");
        en_low_checked = 1'b1;
        #10 en = 1'b1;

        // start-up at 5 uA
        #(6000.0 - ENABLE);
        check(ready_at > 0.0, $sformatf("READY rises after enable (at %0.2f us)", ready_at * 1e-3));
        #2000.0;
        settle_ns = last_outside(ENABLE, LOAD_0UA) - ENABLE;
        check(settle_ns <= 6000.0, $sformatf("VOUT within 2%% of 10 V %0.2f us after enable, at most 6 us", settle_ns * 1e-3));
        check(ready_at > 0.0 && vout_at_ready >= TARGET * (1.0 - BAND),
              $sformatf("VOUT has reached 9.8 V when READY rises (%.3f V)", vout_at_ready));
        final_v = average(6000.0, LOAD_0UA);
        check(final_v >= LOW_LIMIT && final_v <= HIGH_LIMIT, $sformatf("5 uA: VOUT averages %.3f V over 6 to 8 us", final_v));
        $display("      5 uA: ripple %.0f mV", peak_to_peak(6000.0, LOAD_0UA) * 1e3);

        // no load
        iload = 0.0;
        #(LOAD_10UA - LOAD_0UA);
        final_v = average(LOAD_0UA + 1000.0, LOAD_10UA);
        check(final_v >= LOW_LIMIT && final_v <= HIGH_LIMIT, $sformatf("0 uA: VOUT averages %.3f V over 9 to 11 us", final_v));
        $display("      0 uA: ripple %.0f mV", peak_to_peak(LOAD_0UA + 1000.0, LOAD_10UA) * 1e3);

        // 10 uA
        iload = 10e-6;
        #(LOAD_5UA - LOAD_10UA);
        final_v = average(LOAD_10UA + 1000.0, LOAD_5UA);
        check(final_v >= LOW_LIMIT && final_v <= HIGH_LIMIT, $sformatf("10 uA: VOUT averages %.3f V over 12 to 14 us", final_v));
        $display("      10 uA: ripple %.0f mV", peak_to_peak(LOAD_10UA + 1000.0, LOAD_5UA) * 1e3);

        // electrode at 5 uA
        iload = 5e-6;
        #(ELECTRODE - LOAD_5UA);
        electrode = 1'b1;
        #1;
        $display("      electrode: VOUT %.3f V after the charge is shared", vout);
        #(CLOCK_HOLD - ELECTRODE - 1.0);
        recover_ns = last_outside(ELECTRODE, CLOCK_HOLD) - ELECTRODE;
        check(recover_ns <= 2000.0, $sformatf("electrode: back within 2%% of 10 V in %0.2f us, at most 2 us", recover_ns * 1e-3));
        final_v = average(ELECTRODE + 2500.0, CLOCK_HOLD);
        check(final_v >= LOW_LIMIT && final_v <= HIGH_LIMIT, $sformatf("electrode: VOUT averages %.3f V over 18.5 to 20.5 us", final_v));

        // CLK held low for a few cycles while running
        @(negedge clk);
        clock_held = 1'b1;
        #1;
        before_hold = vout;
        held_gear = gear;
        held_pump = pump;
        moves = 0;
        counting = 1'b1;
        #(HELD_CYCLES * 2 * HALF);
        counting = 1'b0;
        check(moves == 0 && pump === held_pump && gear === held_gear,
              $sformatf("CLK held for %0d cycles: PUMP and GEAR do not move", HELD_CYCLES));
        check(vout <= before_hold, $sformatf("CLK held: no packet lands (VOUT %.3f V to %.3f V)", before_hold, vout));
        clock_held = 1'b0;
        wait_until(DISABLE - 10.0);
        final_v = average(CLOCK_HOLD + 500.0, DISABLE);
        check(final_v >= LOW_LIMIT && final_v <= HIGH_LIMIT, $sformatf("after the held clock: VOUT averages %.3f V", final_v));

        // EN dropped between clock edges
        #10 en = 1'b0;
        #1;
        check(pump === 1'b0 && gear === 3'd7 && ready === 1'b0, "EN low parks the outputs at once, without a clock edge");
        edges = 0;
        pump_edges = 0;
        counting_disabled = 1'b1;
        wait_until(REENABLE - 10.0);
        counting_disabled = 1'b0;
        check(pump_edges == 0 && not_parked == 0, $sformatf("EN low for 1 us: no packet and outputs parked (%0d edges)", edges));
        $display("      VOUT %.3f V before EN rises again", vout);

        // restart with the output charged
        wait_until(REENABLE);
        en = 1'b1;
        pump_edges = 0;
        for (int i = 0; i < 6; i++) begin
            @(posedge clk) #1;
            if (pump === 1'b1) pump_edges++;
        end
        check(pump_edges == 0, "restart: no packet in the six edges of synchroniser and park window");
        ready_at = -1.0;
        #(2000.0);
        check(ready_at > 0.0, $sformatf("restart: READY rises again (%0.2f us after EN)", (ready_at - REENABLE) * 1e-3));
        wait_until(FINISH);
        settle_ns = last_outside(REENABLE, FINISH) - REENABLE;
        check(settle_ns <= 2000.0, $sformatf("restart: VOUT within 2%% of 10 V %0.2f us after EN, at most 2 us", settle_ns * 1e-3));
        highest_v = highest_cycle(REENABLE, FINISH);
        check(highest_v <= HIGH_LIMIT, $sformatf("restart: no cycle averages above 10.3 V (highest %.3f V)", highest_v));
        final_v = average(FINISH - 2000.0, FINISH);
        check(final_v >= LOW_LIMIT && final_v <= HIGH_LIMIT, $sformatf("restart: VOUT averages %.3f V over the last 2 us", final_v));

        // whole-run monitors
        check(out_of_range == 0, $sformatf("the gear stays within 1..7 once running (%0d cycles outside)", out_of_range));
        check(not_parked == 0, $sformatf("outputs parked whenever EN is low (%0d reads not parked)", not_parked));
        check(unknown_outputs == 0, "no unknown controller output after reset and through EN dropped and raised");

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
