`timescale 1ns/1ps

// RTL side of the gate comparison: EN and LOW from a stimulus file, outputs a cycle each
module tb_ctrl_gates;

    localparam real PERIOD = 50.0;
    localparam real FIRST_EDGE = 100.0;
    localparam int MOST = 4096;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       low = 1'b1;
    logic       pump;
    logic [2:0] gear;
    logic       ready;

    logic [1:0] stimulus [MOST];
    int cycles;
    string path;

    cicada_ctrl dut (.clk, .en, .low, .pump, .gear, .ready);

    // clock high in the first half of each cycle
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Each cycle takes EN 10 ns after its rising edge and LOW at its falling edge, and its
    // outputs are read 2 ns before the next rising edge. EN starts high and falls at 1 ns so
    // that the reset sees an edge.
    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles) || cycles > MOST) begin
            $display("error: give +stimulus=FILE and +cycles=N, N up to %0d", MOST);
            $finish_and_return(2);
        end
        $readmemb(path, stimulus, 0, cycles - 1);
        #1 en = 1'b0;
        #(FIRST_EDGE - 1.0);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            #10 en = stimulus[cycle][1];
            #15 low = stimulus[cycle][0];
            #23 $display("cycle %0d: en %b low %b pump %b gear %b ready %b", cycle, en, low, pump, gear, ready);
            #2;
        end
        $finish;
    end

endmodule
