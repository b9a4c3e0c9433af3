`timescale 1ns/1ps

// Self-checking testbench of cicada_ctrl
module tb_cicada_ctrl;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       low = 1'b1;
    logic       pump;
    logic [2:0] gear;
    logic       ready;

    cicada_ctrl dut (.clk, .en, .low, .pump, .gear, .ready);

    always #25 clk = ~clk;

    int k_dn, k_dn_next, k_up, k_up_next, k_hold, refresh;
    wire [2:0] held = dut.gear_held;
    int expected;
    int passed = 0, failed = 0, unknown_outputs = 0;
    bit reset_seen = 1'b0;
    string scenario_name;
    int mismatches;
    int seed = 20240611;

    // reference model
    int m_age = 0;
    bit m_pump = 1'b0, m_ready = 1'b0;
    int m_gear = 7, m_held = 7, m_highs = 0, m_lows = 0;
    int m_timer = 0, m_group = 1, m_next, m_timer_was;
    bit m_due = 1'b0, m_pump_was;
    int m_hold = 0, m_boost_from = 7;
    bit m_boosted = 1'b0, m_hold_down = 1'b0;

    always @(negedge en) begin
        m_age = 0;
        m_pump = 1'b0;
        m_gear = 7;
        m_held = 7;
        m_ready = 1'b0;
        m_highs = 0;
        m_lows = 0;
        m_timer = 0;
        m_due = 1'b0;
        m_group = 1;
        m_hold = 0;
        m_boosted = 1'b0;
        m_boost_from = 7;
        m_hold_down = 1'b0;
    end

    // two synchroniser edges and four parked edges come before the first decision
    always @(posedge clk) begin
        if (en) begin
            if (m_age >= 6) begin
                m_pump_was = m_pump;
                m_pump = low;
                if (m_ready) begin
                    m_next = m_held;
                    if (low) begin
                        m_highs = 0;
                        m_lows++;
                        if (m_lows == (m_boosted ? k_up_next : k_up)) begin
                            if (!m_boosted) m_boost_from = m_held;
                            m_boosted = 1'b1;
                            m_next = m_held + 2 > 7 ? 7 : m_held + 2;
                            m_lows = 0;
                        end
                    end else begin
                        if (m_highs == 0) m_hold_down = !m_boosted && m_lows >= k_hold;
                        m_lows = 0;
                        m_highs++;
                        if (m_boosted) begin
                            m_next = m_boost_from == 7 ? 7 : m_boost_from + 1;
                            if (m_highs == k_dn) m_highs = k_dn - k_dn_next;
                        end else if (m_highs == k_dn) begin
                            m_highs = k_dn - k_dn_next;
                            if (m_hold_down) m_hold_down = 1'b0;
                            else if (m_next > 1) m_next--;
                        end
                        m_boosted = 1'b0;
                    end
                    m_held = m_next;
                    m_gear = m_next;
                    m_timer_was = m_timer;
                    m_timer = (m_timer + 1) % refresh;
                    if (m_due && low && !m_pump_was) begin
                        m_due = m_timer_was == refresh - 1;
                        if ((m_group & m_next) == 0) begin
                            m_gear = m_group;
                            m_hold = 2;
                        end
                        m_group = m_group == 4 ? 1 : 2 * m_group;
                    end else if (m_hold > 0) begin
                        m_pump = 1'b0;
                        m_hold--;
                        if (m_timer_was == refresh - 1) m_due = 1'b1;
                    end else if (m_timer_was == refresh - 1) begin
                        m_due = 1'b1;
                    end
                end
                if (!low) m_ready = 1'b1;
            end
            if (m_age < 1000) m_age++;
        end
    end

    // bookkeeping
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s (t = %0t, pump %b gear %0d ready %b)", what, $time, pump, gear, ready);
        end
    endtask

    task automatic begin_scenario(input string name);
        scenario_name = name;
        mismatches = 0;
        $display("----  %s", name);
    endtask

    task automatic end_scenario();
        check(mismatches == 0, $sformatf("%s: outputs follow the reference model every cycle", scenario_name));
    endtask

    task automatic compare();
        if (reset_seen && (^{pump, gear, ready}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL  unknown output at t = %0t: pump %b gear %b ready %b", $time, pump, gear, ready);
        end
        if (pump !== m_pump || gear !== 3'(m_gear) || ready !== m_ready) begin
            mismatches++;
            if (mismatches <= 5)
                $display("      mismatch at t = %0t: dut %b/%0d/%b, model %b/%0d/%b",
                         $time, pump, gear, ready, m_pump, m_gear, m_ready);
        end
    endtask

    // One comparator decision: LOW changes at the falling edge and is taken at the next rising edge.
    task automatic step(input bit decision);
        @(negedge clk) low = decision;
        @(posedge clk) #1;
        compare();
    endtask

    task automatic steps(input bit decision, input int count);
        repeat (count) step(decision);
    endtask

    // EN changes 10 ns after the rising edge, away from any clock edge
    task automatic set_en(input bit value);
        @(posedge clk) #10 en = value;
        #1;
        compare();
    endtask

    task automatic restart(input bit first_decision);
        set_en(1'b0);
        steps(first_decision, 2);
        set_en(1'b1);
    endtask

    // Wait for READY with highs after the window, then the start-up is over.
    task automatic start_and_settle();
        restart(1'b1);
        steps(1'b1, 8);
        step(1'b0);
    endtask

    // Cycle-level plant of the loop: VOUT in mV above the
    // comparator's threshold, a packet of unit mV per unit slice that lands two cycles after its
    // decision is registered, half of it in the first cycle of a burst, and a bonus per unit slice
    // in the cycle in which the slice parks.
    int plant_mv, plant_low_mv, plant_high_mv;
    int ran [3];
    int used [8];

    function automatic int units(input int code);
        return code & 7;
    endfunction

    function automatic int landed(input int previous, input int next, input int earlier, input int unit, input int bonus);
        int size;
        if (previous == 0) return 0;
        size = earlier == 0 ? unit * units(previous) / 2 : unit * units(previous);
        return size + bonus * units(previous & ~next);
    endfunction

    task automatic plant(input int cycles, input int unit, input int bonus, input int droop, input int drop_at, input int drop_mv);
        bit decision;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (cycle == drop_at) plant_mv -= drop_mv;
            decision = plant_mv < 0;
            step(decision);
            plant_mv += landed(ran[1], ran[2], ran[0], unit, bonus) - droop;
            ran[0] = ran[1];
            ran[1] = ran[2];
            ran[2] = pump ? int'(gear) : 0;
            if (pump) used[held]++;
            if (plant_mv < plant_low_mv) plant_low_mv = plant_mv;
            if (plant_mv > plant_high_mv) plant_high_mv = plant_mv;
        end
    endtask

    task automatic plant_clear();
        foreach (used[i]) used[i] = 0;
        plant_low_mv = 1 << 20;
        plant_high_mv = -(1 << 20);
    endtask

    function automatic int gears_in_use();
        int n = 0;
        foreach (used[i]) if (used[i] != 0) n++;
        return n;
    endfunction

    // Settle from a start at gear 7, then check that one gear carries the load.
    task automatic settles(input string corner, input int unit, input int bonus, input int droop, input int gear_expected);
        start_and_settle();
        plant_mv = 0;
        ran = '{0, 0, 0};
        plant_clear();
        plant(600, unit, bonus, droop, -1, 0);
        plant_clear();
        plant(600, unit, bonus, droop, -1, 0);
        check(gears_in_use() == 1 && used[gear_expected] != 0,
              $sformatf("%s: settles to gear %0d alone (packets at gears 1 to 7: %0d %0d %0d %0d %0d %0d %0d)", corner,
                        gear_expected, used[1], used[2], used[3], used[4], used[5], used[6], used[7]));
        // the plant is too coarse to judge ripple, which the closed-loop bench does
        $display("      %s: plant ripple %0d mV", corner, plant_high_mv - plant_low_mv);
    endtask

    function automatic int steps_down(input int highs);
        return highs < k_dn ? 0 : 1 + (highs - k_dn) / k_dn_next;
    endfunction

    int first_pump, rises, count, low_gear, high_gear, gear_before, step_size;
    bit pump_seen, ready_seen, ready_dropped;

    initial begin
        k_dn = dut.K_DN;
        k_up = dut.K_UP;
        k_up_next = dut.K_UP_NEXT;
        k_hold = dut.K_HOLD;
        k_dn_next = dut.K_DN_NEXT;
        refresh = dut.REFRESH;
        $display("K_DN = %0d, K_UP = %0d, K_UP_NEXT = %0d, K_HOLD = %0d, REFRESH = %0d", k_dn, k_up, k_up_next, k_hold, refresh);

        // reset
        begin_scenario("reset with EN low");
        repeat (3) @(posedge clk);
        #1;
        reset_seen = 1'b1;
        check((^{pump, gear, ready}) !== 1'bx, "no unknown output after three clocks with EN low");
        check(pump === 1'b0 && gear === 3'd7 && ready === 1'b0, "EN low gives pump 0, gear 7, READY 0");
        steps(1'b1, 4);
        check(pump === 1'b0, "decisions are ignored while EN is low");
        end_scenario();

        // enable from a discharged output
        begin_scenario("enable, output discharged");
        set_en(1'b1);
        first_pump = 0;
        pump_seen = 1'b0;
        ready_seen = 1'b0;
        for (int edge_index = 1; edge_index <= 12; edge_index++) begin
            // a "high" decision inside the window must not raise READY
            step(edge_index == 4 ? 1'b0 : 1'b1);
            if (pump === 1'b1 && !pump_seen) begin
                pump_seen = 1'b1;
                first_pump = edge_index;
            end
            if (ready === 1'b1) ready_seen = 1'b1;
        end
        check(first_pump == 7, $sformatf("first packet at the 7th edge after EN (seen at %0d)", first_pump));
        check(!ready_seen, "READY stays low while every decision is low");
        check(gear === 3'd7, "pumping starts at gear 7");
        steps(1'b1, 10);
        check(gear === 3'd7 && pump === 1'b1, "long run of lows before READY keeps gear 7");
        step(1'b0);
        check(ready === 1'b1 && pump === 1'b0, "READY rises with the first high decision, no packet");
        check(gear === 3'd7, "the decision that raises READY does not count toward a gear step");
        ready_dropped = 1'b0;
        for (int i = 0; i < 40; i++) begin
            step(($random(seed) & 3) != 0);
            if (ready !== 1'b1) ready_dropped = 1'b1;
        end
        check(!ready_dropped, "READY stays high over mixed decisions");
        end_scenario();

        // gear down and up
        begin_scenario("gear steps");
        start_and_settle();
        check(gear === 3'd7 && ready === 1'b1, "settled at gear 7 with READY");
        steps(1'b0, k_dn - 1);
        check(gear === 3'd7, "K_DN - 1 highs keep the gear");
        step(1'b0);
        check(gear === 3'd6, "K_DN highs step the gear down to 6");
        steps(1'b0, k_dn_next - 1);
        check(gear === 3'd6, "fewer than K_DN_NEXT further highs keep it");
        step(1'b0);
        check(gear === 3'd5, "K_DN_NEXT further highs of the same run step again");
        step(1'b1);
        steps(1'b0, k_dn - 1);
        check(gear === 3'd5, "a low inside a run of highs restarts the count");
        step(1'b0);
        check(gear === 3'd4, "a full run of highs after it steps again");
        steps(1'b1, k_up - 1);
        check(gear === 3'd4, "K_UP - 1 lows keep the gear");
        step(1'b1);
        check(gear === 3'd6, "the K_UP-th low boosts the gear by two, to 6");
        steps(1'b1, k_up_next - 1);
        check(gear === 3'd6, "the boost holds for the next K_UP_NEXT - 1 lows of the run");
        step(1'b1);
        check(gear === 3'd7, "K_UP_NEXT further lows of the same run boost again, up to 7 at most");
        steps(1'b1, 5);
        check(gear === 3'd7, "gear 7 holds while the run of lows lasts");
        step(1'b0);
        check(gear === 3'd5, "the first high after the boosts leaves the gear one above where the run started");
        steps(1'b0, k_dn - 1);
        check(gear === 3'd4, "that high starts the next run of highs");
        steps(1'b1, k_up - 1);
        step(1'b0);
        steps(1'b1, k_up - 1);
        check(gear === 3'd4, "a high inside a run of lows restarts the count");
        end_scenario();

        // bursts and skip runs just under both limits
        begin_scenario("bursts shorter than K_UP hold the gear");
        // the run of lows before is K_UP - 1 long, so its first step down is held
        steps(1'b0, k_dn + k_dn_next);
        check(gear === 3'd3, "down to gear 3 before the bursts");
        gear_before = gear;
        step_size = 0;
        for (int burst = 0; burst < 20; burst++) begin
            for (int i = 0; i < k_up - 1 + k_dn - 1; i++) begin
                step(i < k_up - 1);
                if (held !== 3'(gear_before)) step_size++;
            end
        end
        check(step_size == 0, $sformatf("20 bursts of K_UP - 1 lows and K_DN - 1 highs never move gear 3 (%0d moves)", step_size));
        end_scenario();

        // skip runs after long bursts
        begin_scenario("hold after a long burst");
        steps(1'b1, k_hold);
        steps(1'b0, k_dn);
        check(gear === 3'd3, "K_DN highs after a burst of K_HOLD lows keep the gear");
        steps(1'b0, k_dn_next);
        check(gear === 3'd2, "K_DN_NEXT further highs of that run step it down");
        steps(1'b1, k_hold - 1);
        steps(1'b0, k_dn);
        check(gear === 3'd1, "K_DN highs after a burst of K_HOLD - 1 lows step down");
        end_scenario();

        // saturation
        begin_scenario("saturation at 1 and 7");
        low_gear = 7;
        high_gear = 1;
        step_size = 0;
        gear_before = held;
        for (int i = 0; i < 12 * k_dn; i++) begin
            step(1'b0);
            if (held < low_gear) low_gear = held;
            if (held - gear_before > step_size || gear_before - held > step_size)
                step_size = held > gear_before ? held - gear_before : gear_before - held;
            gear_before = held;
        end
        check(held === 3'd1 && low_gear == 1, $sformatf("a long run of highs ends at gear 1, never 0 (lowest %0d)", low_gear));
        for (int i = 0; i < 12 * k_up; i++) begin
            step(1'b1);
            if (held > high_gear) high_gear = held;
            if (held - gear_before > step_size || gear_before - held > step_size)
                step_size = held > gear_before ? held - gear_before : gear_before - held;
            gear_before = held;
        end
        check(held === 3'd7 && high_gear == 7, "a long run of lows ends at gear 7 and does not wrap");
        check(step_size == 2, $sformatf("the gear steps down by one and up by two at most (largest move %0d)", step_size));
        end_scenario();

        // first trip at ff_hot, then a discharged electrode
        begin_scenario("first trip and electrode recovery");
        restart(1'b1);
        steps(1'b1, 6 + 5);
        // the first high raises READY and is not counted, so n highs count n - 1
        steps(1'b0, 24);
        expected = 7 - steps_down(23) < 1 ? 1 : 7 - steps_down(23);
        check(gear === expected, $sformatf("a 24-cycle skip run after the first trip steps down to gear %0d (gear %0d)", expected, gear));
        steps(1'b0, 10);
        expected = 7 - steps_down(33) < 1 ? 1 : 7 - steps_down(33);
        check(gear === expected, $sformatf("a 34-cycle skip run ends at gear %0d (gear %0d)", expected, gear));
        count = 0;
        while (gear !== 3'd7 && count < 100) begin
            step(1'b1);
            count++;
        end
        check(count == k_up + k_up_next * ((7 - expected + 1) / 2 - 1),
              $sformatf("a run of lows climbs from gear %0d to 7 by two after %0d lows and every %0d after (took %0d)",
                        expected, k_up, k_up_next, count));
        end_scenario();

        // re-enable while charged
        begin_scenario("re-enable while charged");
        set_en(1'b0);
        steps(1'b0, 3);
        set_en(1'b1);
        pump_seen = 1'b0;
        for (int i = 0; i < 10; i++) begin
            step(1'b0);
            if (pump === 1'b1) pump_seen = 1'b1;
        end
        check(!pump_seen, "first decision high: no packet after re-enable");
        check(ready === 1'b1 && gear === 3'd7, "READY rises at the first decision after the window, gear 7");
        end_scenario();

        // EN dropping mid-run
        begin_scenario("EN drops mid-run");
        start_and_settle();
        steps(1'b0, k_dn + k_dn_next);
        steps(1'b1, 1);
        check(gear === 3'd5 && pump === 1'b1 && ready === 1'b1, "running at gear 5 with a packet before EN drops");
        @(negedge clk) #5 en = 1'b0;
        #1;
        check(pump === 1'b0 && gear === 3'd7 && ready === 1'b0, "EN low parks at once, without waiting for a clock edge");
        steps(1'b1, 3);
        check(pump === 1'b0 && ready === 1'b0, "stays parked while EN is low");
        set_en(1'b1);
        rises = 0;
        for (int i = 0; i < 6; i++) begin
            step(1'b1);
            if (pump === 1'b1) rises++;
        end
        check(rises == 0, "after EN returns the pump is parked for the whole window again");
        step(1'b1);
        check(pump === 1'b1 && gear === 3'd7, "then starts at gear 7");

        // short EN glitch between two edges
        @(posedge clk) #5 en = 1'b0;
        #10 en = 1'b1;
        #1;
        check(pump === 1'b0 && gear === 3'd7 && ready === 1'b0, "a 10 ns EN glitch resets the controller");
        rises = 0;
        for (int i = 0; i < 6; i++) begin
            step(1'b1);
            if (pump === 1'b1) rises++;
        end
        check(rises == 0, "after the glitch the window is run again");
        end_scenario();

        // the loop around a cycle-level plant with packets read from closed-loop records
        begin_scenario("one gear per load in the loop");
        settles("tt, 5 uA", 24, 25, 18, 1);
        settles("ff_hot, 5 uA", 35, 30, 17, 1);
        settles("ff_hot, no load", 35, 30, 6, 1);
        settles("weak pump, 5 uA", 10, 12, 17, 3);
        end_scenario();

        begin_scenario("electrode step in the loop");
        settles("tt, 5 uA", 24, 25, 18, 1);
        plant_clear();
        count = 0;
        for (int cycle = 0; cycle < 60 && gear !== 3'd3; cycle++) begin
            plant(1, 24, 25, 18, cycle == 0 ? 0 : -1, 900);
            count++;
        end
        check(gear === 3'd3 && count <= k_up + 1, $sformatf("a 0.9 V drop boosts gear 1 to 3 in %0d cycles, at most K_UP + 1", count));
        count = 0;
        while (plant_mv < -200 && count < 100) begin
            plant(1, 24, 25, 18, -1, 0);
            count++;
        end
        plant_clear();
        plant(40, 24, 25, 18, -1, 0);
        check(count <= 16, $sformatf("the plant is back within 200 mV of the threshold %0d cycles later, at most 16", count));
        // the plant's gear-3 packets are larger than the circuit's, so its overshoot is only printed
        $display("      overshoot after the electrode: %0d mV", plant_high_mv);
        plant(400, 24, 25, 18, -1, 0);
        plant_clear();
        plant(400, 24, 25, 18, -1, 0);
        check(gears_in_use() == 1 && used[1] != 0, "after the electrode the loop settles back to gear 1 alone");
        end_scenario();

        // refresh of parked groups at gear 1
        begin_scenario("refresh of parked groups");
        start_and_settle();
        steps(1'b0, 40);
        check(held === 3'd1, "down to gear 1 before the refresh sequence");
        rises = 0;
        count = 0;
        pump_seen = 1'b0;
        for (int i = 0; i < 4 * refresh; i++) begin
            step((i % 8) < 3);
            if (pump === 1'b1 && gear !== held) begin
                if (gear === 3'd2) rises |= 1;
                if (gear === 3'd4) rises |= 2;
                if (gear !== 3'd2 && gear !== 3'd4) pump_seen = 1'b1;
                count++;
                step(1'b1);
                if (pump !== 1'b0) pump_seen = 1'b1;
                step(1'b1);
                if (pump !== 1'b0) pump_seen = 1'b1;
                i += 2;
            end
        end
        check(rises == 3, "groups 2 and 4 each get a refresh packet within four intervals");
        check(count >= 2 && count <= 3, $sformatf("one refresh every REFRESH cycles at most (%0d in four intervals, group 1 runs)", count));
        check(!pump_seen, "a refresh runs its group alone and the two lows after it pump nothing");
        end_scenario();

        // random decisions and enables against the model
        begin_scenario("random decisions, fixed seed");
        for (int i = 0; i < 3000; i++) begin
            if (($random(seed) & 255) == 0)
                set_en(1'b0);
            else if (!en && ($random(seed) & 7) == 0)
                set_en(1'b1);
            // bursts of equal decisions reach both ends of the gear range
            if ((i / 64) % 2 == 0)
                step(($random(seed) & 7) != 0);
            else
                step(($random(seed) & 7) == 0);
        end
        end_scenario();

        check(unknown_outputs == 0, "no output is unknown after reset");
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return((failed != 0 || unknown_outputs != 0) ? 1 : 0);
    end

endmodule
