`timescale 1ns/1ps

// Pump controller of the pulse-skipping loop. EN is synchronised by two
// flip-flops, then the pump stays parked for four cycles while the comparator
// bias settles, and after that PUMP follows each comparator decision (LOW = 1
// asks for a packet). Once READY is up, runs of equal decisions step a 3-bit
// gear that chooses how much of the pump runs, between 1 and 7. It steps down
// after K_DN highs in a row and every K_DN_NEXT highs after, unless the burst
// before the highs was long, and up by two gears on the K_UP-th low of a run and
// every K_UP_NEXT lows after. The first high after a boost leaves the gear one
// above where the run started. Every REFRESH cycles the next "low" decision also
// runs one parked slice group, taking the groups of weight 1, 2 and 4 in turn.
module cicada_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       low,
    output logic       pump,
    output logic [2:0] gear,
    output logic       ready
);

    // A run of K_UP lows means the gear is short, since a gear that carries the load ends its
    // bursts sooner. On the extracted pump gear 1 at tt and gear 3 at ss_cold take up to 17
    // lows, and a boost on the last low of a burst lands as its last packet and overshoots.
    // Two gears up, rather than straight to 7, keep the overshoot at the end of the run small.
    localparam int K_UP = 18;
    // The second boost of a run comes late on purpose. After the electrode at ss_cold the run
    // then ends on gear 5, which brings the output back in about 25 lows and overshoots about
    // 80 mV less than gear 7, whose overshoot stayed above the 2% band past the 2 us limit.
    localparam int K_UP_NEXT = 32;
    localparam int K_DN = 8;  // a skip run after a burst at the right gear stays under 8 at tt
    // A burst of K_HOLD lows or more shows that the gear only just carries the load, and the
    // skip run after it is set by the burst's last packet rather than by spare pump. Its first
    // step down is skipped: at ss_cold gear-3 bursts take 13 to 16 lows, their skip runs reach
    // 8 highs, and gear 2 below cannot carry 5 uA. Gear-4 bursts there take 9 lows.
    localparam int K_HOLD = 12;
    // Further steps down come every K_DN_NEXT highs of the same run, so the gear leaves 7 soon
    // after start-up: with K_DN alone ss_cold was still at gear 4 at 8 us.
    localparam int K_DN_NEXT = 4;
    localparam int PARK = 4;

    // A parked group of slices drifts by about 45 mV/us at ff_hot, so each group is refreshed
    // at least every 3 x REFRESH cycles (19.2 us) and drifts by under 1 V between refreshes.
    localparam int REFRESH = 128;

    logic       en_meta, en_sync;
    logic [2:0] park_count;
    logic [$clog2(K_DN)-1:0] high_run;
    logic [$clog2(K_UP > K_UP_NEXT ? K_UP : K_UP_NEXT)-1:0] low_run;
    logic [2:0] gear_held;
    logic [$clog2(REFRESH)-1:0] refresh_timer;
    logic       refresh_due;
    logic [2:0] refresh_group;
    logic [1:0] refresh_hold;
    logic [2:0] gear_next;
    logic       boosted;
    logic       hold_down;
    logic [2:0] boost_from;

    wire parked = park_count != PARK;
    wire boost = low && low_run == (boosted ? K_UP_NEXT - 1 : K_UP - 1);

    // enable synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // gear law
    always_comb begin
        gear_next = gear_held;
        if (boost) begin
            gear_next = gear_held >= 3'd5 ? 3'd7 : gear_held + 3'd2;
        end else if (low) begin
            gear_next = gear_held;
        end else if (boosted) begin
            gear_next = boost_from == 3'd7 ? 3'd7 : boost_from + 3'd1;
        end else if (high_run == K_DN - 1 && gear_held != 3'd1 && !hold_down) begin
            gear_next = gear_held - 3'd1;
        end
    end

    // en_sync falls with EN and rises on a clock edge, so it serves as the reset of the rest
    always_ff @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            park_count    <= '0;
            pump          <= 1'b0;
            gear          <= 3'd7;
            gear_held     <= 3'd7;
            ready         <= 1'b0;
            high_run      <= '0;
            low_run       <= '0;
            refresh_timer <= '0;
            refresh_due   <= 1'b0;
            refresh_group <= 3'b001;
            refresh_hold  <= '0;
            boosted       <= 1'b0;
            boost_from    <= 3'd7;
            hold_down     <= 1'b0;
        end else if (parked) begin
            park_count <= park_count + 3'd1;
        end else begin
            pump <= low;
            if (!low)
                ready <= 1'b1;

            // gear steps and refreshes count only decisions taken with READY up
            if (ready) begin
                gear_held <= gear_next;
                gear      <= gear_next;
                if (low) begin
                    high_run <= '0;
                    low_run  <= boost ? '0 : low_run + 1'b1;
                    if (boost) begin
                        boosted <= 1'b1;
                        if (!boosted)
                            boost_from <= gear_held;
                    end
                end else begin
                    boosted  <= 1'b0;
                    low_run  <= '0;
                    high_run <= high_run == K_DN - 1 ? K_DN - K_DN_NEXT : high_run + 1'b1;
                    if (high_run == '0)
                        hold_down <= !boosted && low_run >= K_HOLD;
                    else if (high_run == K_DN - 1)
                        hold_down <= 1'b0;
                end

                // refresh of parked groups
                refresh_timer <= refresh_timer == REFRESH - 1 ? '0 : refresh_timer + 1'b1;
                if (refresh_timer == REFRESH - 1)
                    refresh_due <= 1'b1;
                // A parked group takes the first low of a burst alone. The two lows after it are
                // taken before its packet lands and pump nothing, so a full refresh packet ends
                // the burst by itself instead of adding to it. A running group needs no refresh.
                if (refresh_due && low && !pump) begin
                    refresh_due   <= refresh_timer == REFRESH - 1;
                    refresh_group <= {refresh_group[1:0], refresh_group[2]};
                    if ((refresh_group & gear_next) == 3'd0) begin
                        gear         <= refresh_group;
                        refresh_hold <= 2'd2;
                    end
                end
                if (refresh_hold != 2'd0) begin
                    pump         <= 1'b0;
                    refresh_hold <= refresh_hold - 2'd1;
                end
            end
        end
    end

endmodule
