`timescale 1ns/1ps

// Testbench of the model: enable, load, electrode and a trace of the output once a phase
module tb_model;
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [2:0] trim = 3'd4;
    logic       electrode = 1'b0;
    real        iload = 5e-6;
    real        vout;
    logic       low, pump, ready;
    logic [2:0] gear;

    real enable_ns = 200.0;
    real end_ns = 10000.0;
    real electrode_ns = -1.0;
    int  code = 4;
    int  trace;
    string trace_file = "model.trace";

    cicada_lift_model #(
`include "model_parameters.svh"
    ) dut (.*);

    always #25 clk = ~clk;

    initial begin
        void'($value$plusargs("enable_ns=%f", enable_ns));
        void'($value$plusargs("end_ns=%f", end_ns));
        void'($value$plusargs("electrode_ns=%f", electrode_ns));
        void'($value$plusargs("iload=%f", iload));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("trace=%s", trace_file));
        trim = code[2:0];
        trace = $fopen(trace_file, "w");
        $fdisplay(trace, "time vout low pump gear ready vd1 vd2 vd4");
        fork
            begin #(enable_ns) en = 1'b1; end
            if (electrode_ns >= 0) begin #(electrode_ns) electrode = 1'b1; end
        join_none
        #(end_ns);
        $fclose(trace);
        $finish;
    end

    // sampled just before each clock edge, after the phase's charge has moved
    always @(clk) begin
        #24.9;
        $fdisplay(trace, "%.4e %.6f %0d %0d %0d %0d %.4f %.4f %.4f", $realtime * 1e-9, vout, low, pump, gear, ready,
                  dut.vd[0], dut.vd[1], dut.vd[2]);
    end
endmodule
