`timescale 1ns/1ps

// Pump controller of the pulse-skipping loop. EN is synchronised by two
// flip-flops, then the pump stays parked for four cycles while the comparator
// bias settles, and after that PUMP follows each comparator decision (LOW = 1
// asks for a packet). Once READY is up, runs of equal decisions step a 3-bit
// gear that chooses how much of the pump runs, between 1 and 7: down after
// K_DN highs in a row, up on the K_UP-th low in a row and on every low after it.
module cicada_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       low,
    output logic       pump,
    output logic [2:0] gear,
    output logic       ready
);

    // Every burst holds at least three lows before its first packet is seen, and a gear that
    // just carries the load needs about ten, so a run of K_UP lows means the gear is short.
    // Past K_UP the gear climbs on every low, which gets a discharged electrode to gear 7 fast.
    localparam int K_UP = 12;
    localparam int K_DN = 8;  // a skip run after a burst at the right gear stays under 8 at tt
    localparam int PARK = 4;

    logic       en_meta, en_sync;
    logic [2:0] park_count;
    logic [$clog2(K_DN)-1:0] high_run;
    logic [$clog2(K_UP+1)-1:0] low_run;

    wire parked = park_count != PARK;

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

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            park_count <= '0;
            pump       <= 1'b0;
            gear       <= 3'd7;
            ready      <= 1'b0;
            high_run   <= '0;
            low_run    <= '0;
        end else if (!en_sync) begin
            park_count <= '0;
            pump       <= 1'b0;
            gear       <= 3'd7;
            ready      <= 1'b0;
            high_run   <= '0;
            low_run    <= '0;
        end else if (parked) begin
            park_count <= park_count + 3'd1;
        end else begin
            pump <= low;
            if (!low)
                ready <= 1'b1;

            // gear steps count only decisions taken with READY up
            if (ready) begin
                if (low) begin
                    high_run <= '0;
                    if (low_run != K_UP)
                        low_run <= low_run + 1'b1;
                    if (low_run >= K_UP - 1 && gear != 3'd7)
                        gear <= gear + 3'd1;
                end else begin
                    low_run <= '0;
                    if (high_run == K_DN - 1) begin
                        high_run <= '0;
                        if (gear != 3'd1)
                            gear <= gear - 3'd1;
                    end else begin
                        high_run <= high_run + 1'b1;
                    end
                end
            end
        end
    end

endmodule
