`timescale 1ns/1ps

// Real-number model of cicada-lift, stepped once a clock phase in charge per phase. Each slice
// group keeps the low levels of its six Dickson nodes, its output VD and the voltage on Ce, and
// every pumping cycle moves the charge that the diode drops, the transfer efficiencies and the
// parasitic ratio allow. The comparator samples the divided output early in phase 1, and the
// controller is the RTL itself, so the loop has the pipeline of doc/control.md.
module cicada_lift_model #(
    parameter real VDD = 3.3,
    parameter real PERIOD = 50e-9,
    // driver and chain (Dickson stage count, "Inputs")
    parameter real V_SWING = 3.10,
    parameter real ALPHA = 0.92,
    parameter real C_PUMP = 1.30e-12,
    parameter real C_D = 1.60e-12,
    parameter real V_DIODE = 1.00,
    parameter real R_CHAIN = 300e3,
    // stacking stage (Dickson stage count, "Stacking stage levels")
    parameter real C_E = 1.35e-12,
    parameter real C_VP = 21e-15,
    parameter real V_DIODE_STACK = 1.00,
    parameter real R_STACK = 100e3,
    // output, divider and comparator
    parameter real C_OUT = 20e-12,
    parameter real C_ELECTRODE = 2e-12,
    parameter real R_DIVIDER = 3.0e6,
    parameter real VREF = 1.2,
    parameter real CMP_OFFSET = 0.0,
    parameter real T_SAMPLE = 2e-9,
    parameter real T_DECISION = 8e-9
) (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] trim,
    input  logic       electrode,   // rising edge: a discharged 2 pF electrode is switched onto VOUT and stays
    input  real        iload,       // DC load current in A
    output real        vout,
    output logic       low,         // comparator decision
    output logic       pump,
    output logic [2:0] gear,
    output logic       ready
);

    localparam int STAGES = 6;

    // divider string in units of the resistor length: 28 x 100 above, seven trim steps, 4 x 92.55 below
    localparam real DIVIDER_TOP = 2800.0;
    localparam real DIVIDER_STEP = 3.69;
    localparam real DIVIDER_BOTTOM = 370.2;

    // state of one slice of each group (weight 1, 2 and 4); a group's slices run in step
    real node [0:2][1:STAGES];
    real vd [0:2];
    real vce [0:2];
    real c_load;
    real vfb;

    // derived constants
    real c_node, swing, eta_chain, eta_stack;
    logic [2:0] running;

    cicada_ctrl controller (
        .clk  (clk),
        .en   (en),
        .low  (low),
        .pump (pump),
        .gear (gear),
        .ready(ready)
    );

    function automatic real positive(input real x);
        return x > 0.0 ? x : 0.0;
    endfunction

    function automatic real tap(input logic [2:0] code);
        real below;
        below = DIVIDER_BOTTOM + (7 - code) * DIVIDER_STEP;
        return below / (DIVIDER_TOP + 7 * DIVIDER_STEP + DIVIDER_BOTTOM);
    endfunction

    function automatic int weight(input int group);
        return 1 << group;
    endfunction

    initial begin
        // The node capacitance holds the pump capacitor and its parasitic, so a phase edge moves
        // the node by ALPHA of the driver's swing.
        c_node = C_PUMP / ALPHA;
        swing  = ALPHA * V_SWING;

        // Transfer efficiencies from the fitted output resistances. With odd diodes conducting in
        // phase 1 and even ones in phase 2, the chain's resistance is
        // (2N / (eta Cn) + 1 / (eta C_D) - N / Cn) / f and the stage's is (2 / eta - 1) / (f C_E).
        eta_chain = (2.0 * STAGES / c_node + 1.0 / C_D) / (R_CHAIN / PERIOD + STAGES / c_node);
        eta_stack = 2.0 / (R_STACK * C_E / PERIOD + 1.0);
        if (eta_chain > 1.0) eta_chain = 1.0;
        if (eta_stack > 1.0) eta_stack = 1.0;

        // cold start: N1 sits a diode below VDD, C_D follows VDD up, Ce and the output are empty
        for (int g = 0; g < 3; g++) begin
            for (int k = 1; k <= STAGES; k++)
                node[g][k] = positive(VDD - k * V_DIODE);
            vd[g]  = VDD;
            vce[g] = 0.0;
        end
        vout    = 0.0;
        low     = 1'b0;
        c_load  = C_OUT;
        running = 3'b000;
    end

    // one phase of the output's load and divider current
    task automatic discharge();
        vout = positive(vout - (iload + vout / R_DIVIDER) * PERIOD / 2.0 / c_load);
    endtask

    // Phase 1: odd diodes (VDD to N1, N2 to N3, N4 to N5, N6 to VD) and the charging phase of the
    // stacking stage, with VP on Vref (N3's low level) and D_S2 charging Ce from VD.
    task automatic phase1(input int g);
        real q [1:STAGES + 1];
        real q_charge, vref_stack;
        q[1] = eta_chain * c_node * positive(VDD - V_DIODE - node[g][1]);
        for (int k = 3; k <= STAGES; k += 2)
            q[k] = eta_chain * c_node / 2.0 * positive(node[g][k - 1] + swing - V_DIODE - node[g][k]);
        q[STAGES + 1] = eta_chain * (c_node * C_D / (c_node + C_D))
                      * positive(node[g][STAGES] + swing - V_DIODE - vd[g]);
        vref_stack = node[g][3];
        q_charge = eta_stack * C_E * positive(vd[g] - V_DIODE_STACK - vref_stack - vce[g]);

        node[g][1] += q[1] / c_node;
        for (int k = 3; k <= STAGES; k += 2) begin
            node[g][k - 1] -= q[k] / c_node;
            node[g][k]     += q[k] / c_node;
        end
        node[g][STAGES] -= q[STAGES + 1] / c_node;
        vd[g]  += (q[STAGES + 1] - q_charge) / C_D;
        vce[g] += q_charge / C_E;
    endtask

    // Phase 2: even diodes, and the stacking phase: T1 lifts VP to VD and D_S3 passes VS = VD + Vce
    // to the output. VD pays for the packet and for VP's parasitic swing.
    task automatic phase2(input int g);
        real q [1:STAGES];
        real q_stack, vref_stack;
        for (int k = 2; k <= STAGES; k += 2)
            q[k] = eta_chain * c_node / 2.0 * positive(node[g][k - 1] + swing - V_DIODE - node[g][k]);
        vref_stack = node[g][3];
        q_stack = eta_stack * C_E * positive(vd[g] + vce[g] - V_DIODE_STACK - vout);

        for (int k = 2; k <= STAGES; k += 2) begin
            node[g][k - 1] -= q[k] / c_node;
            node[g][k]     += q[k] / c_node;
        end
        vd[g]  -= (q_stack + C_VP * positive(vd[g] - vref_stack)) / C_D;
        vce[g] -= q_stack / C_E;
        vout   += weight(g) * q_stack / c_load;
    endtask

    // Pipeline of doc/control.md, "Pulse-skipping loop": the decision is registered at a rising
    // edge, the clock generator gates the phases from the edge after, and the packet lands in that
    // cycle's phase 2.
    always @(posedge clk) begin
        running = pump ? gear : 3'b000;
        discharge();
        for (int g = 0; g < 3; g++)
            if (running[g]) phase1(g);
    end

    always @(negedge clk) begin
        discharge();
        for (int g = 0; g < 3; g++)
            if (running[g]) phase2(g);
    end

    // comparator: samples VFB at CMPCLK in phase 1 and resolves after its decision time
    always @(posedge clk) begin
        #(T_SAMPLE * 1e9);
        vfb = vout * tap(trim);
        low <= #(T_DECISION * 1e9) en && (vfb < VREF + CMP_OFFSET);
    end

    always @(negedge en) low <= 1'b0;

    // a discharged electrode shares the output's charge and stays on it
    always @(posedge electrode) begin
        vout   = vout * c_load / (c_load + C_ELECTRODE);
        c_load = c_load + C_ELECTRODE;
    end

endmodule
