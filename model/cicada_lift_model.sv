`timescale 1ns/1ps

// Real-number model of cicada-lift, stepped once a clock phase in charge per phase. Each slice
// group keeps the low levels of its six Dickson nodes, its output VD and the voltage on Ce, and
// every pumping cycle moves the charge that the diode drops, the transfer efficiencies and the
// parasitic ratio allow. A parked group's stacking stage follows the output down, and the drivers'
// swing rises with drvreg's output after enable. The comparator samples the divided output early
// in phase 1, and the controller is the RTL itself, so the loop has the pipeline of doc/control.md.
// Defaults are the fit of the model bench at tt (model/corners/tt.svh).
module cicada_lift_model #(
    parameter real VDD = 3.3,
    parameter real PERIOD = 50e-9,
    // driver and chain (Dickson stage count, "Inputs")
    parameter real V_SWING = 3.11399,
    parameter real I_SLICE = 0.000233332,
    parameter real R_REGULATOR = 35.7367,
    // drvreg's output after enable: flat for DRV_DELAY, then up to its level in DRV_RISE
    parameter real DRV_DELAY = 3.13578e-07,
    parameter real DRV_RISE = 2.46673e-07,
    parameter real ALPHA = 0.92,
    parameter real C_D = 1.60e-12,
    parameter real V_DIODE = 1.32082,
    parameter real C_NODE = 3.23e-12,
    // stacking stage (Dickson stage count, "Stacking stage levels")
    parameter real C_E = 1.35e-12,
    parameter real C_VP = 21e-15,
    parameter real V_DIODE_STACK = 1.41299,
    parameter real R_STACK = 122978,
    parameter real LAST_PACKET = 1.26302,
    // output, divider and comparator
    parameter real C_OUT = 20e-12,
    parameter real C_ELECTRODE = 2e-12,
    parameter real R_DIVIDER = 3.21743e+06,
    parameter real DIVIDER_KICK = 0.0194452,
    parameter real TAU_DIVIDER = 6.7179e-07,
    parameter real DIVIDER_START = 1.32141,
    parameter real TAU_START = 7.61744e-07,
    parameter real VREF = 1.2,
    parameter real CMP_OFFSET = 0.0,
    parameter real T_SAMPLE = 1.28185e-08,
    parameter real T_DECISION = 4.99501e-09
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
    // slices that ran in the slice runs whose phase swing V_SWING is
    localparam int SLICES_MEASURED = 3;

    // Divider string in um of resistor, each segment with about 1 um more for its heads
    // (spice/regulation_start.spice): 28 segments above, seven trim steps, four below.
    localparam real DIVIDER_TOP = 28 * 100.97;
    localparam real DIVIDER_STEP = 4.66;
    localparam real DIVIDER_BOTTOM = 4 * 93.52;

    // state of one slice of each group (weight 1, 2 and 4); a group's slices run in step
    real node [0:2][1:STAGES];
    real vd [0:2];
    real held [0:2];   // how far a parked group's D_S3 holds VS above the output
    real vce [0:2];
    real c_load;
    real vfb, lag, vout_seen, seen_at;
    real rail, enabled_at;   // drvreg's share of its level, and the last rising edge of EN

    // derived constants
    real c_node, swing, eta_stack;
    real packet [0:2];
    logic [2:0] running, ran;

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

    function automatic int slices(input logic [2:0] groups);
        int count = 0;
        for (int g = 0; g < 3; g++)
            if (groups[g]) count += weight(g);
        return count;
    endfunction

    initial begin
        // The chain passes each packet to completion in its half period. Its node capacitance is
        // fitted to the slice's output resistance and comes out above the drawn 1.3 pF
        // (doc/model.md). A phase edge moves a node by ALPHA of the driver's swing.
        c_node = C_NODE;
        swing  = ALPHA * V_SWING;

        // The stage's two half periods each pass eta of the charge that would level its diode,
        // and its output resistance is (2 / eta - 1) / (f C_E).
        eta_stack = 2.0 / (R_STACK * C_E / PERIOD + 1.0);
        if (eta_stack > 1.0) eta_stack = 1.0;

        // cold start: N1 sits a diode below VDD, C_D follows VDD up, Ce and the output are empty
        for (int g = 0; g < 3; g++) begin
            for (int k = 1; k <= STAGES; k++)
                node[g][k] = positive(VDD - k * V_DIODE);
            vd[g]  = VDD;
            vce[g] = 0.0;
            held[g] = VDD;
            packet[g] = 0.0;
        end
        vout    = 0.0;
        lag     = 0.0;
        vout_seen = 0.0;
        seen_at = 0.0;
        low     = 1'b0;
        c_load  = C_OUT;
        running = 3'b000;
        rail    = 0.0;
        enabled_at = 0.0;
    end

    // one phase of the output's load and divider current
    task automatic discharge();
        vout = positive(vout - (iload + vout / R_DIVIDER) * PERIOD / 2.0 / c_load);
    endtask

    // Phase 1: odd diodes (VDD to N1, N2 to N3, N4 to N5, N6 to VD) and the charging phase of the
    // stacking stage. D_S2 charges Ce from VD while T2 and T3 take VP down to Vref, which sits on
    // N3's low level, so the bottom plate's charge goes back into N3 and up the chain again.
    task automatic phase1(input int g);
        real q [1:STAGES + 1];
        real q_charge, vref_stack;
        q[1] = c_node * positive(VDD - V_DIODE - node[g][1]);
        for (int k = 3; k <= STAGES; k += 2)
            q[k] = c_node / 2.0 * positive(node[g][k - 1] + swing - V_DIODE - node[g][k]);
        q[STAGES + 1] = (c_node * C_D / (c_node + C_D))
                      * positive(node[g][STAGES] + swing - V_DIODE - vd[g]);
        vref_stack = node[g][3];
        q_charge = eta_stack * C_E * positive(vd[g] - V_DIODE_STACK - vref_stack - vce[g]);

        node[g][1] += q[1] / c_node;
        for (int k = 3; k <= STAGES; k += 2) begin
            node[g][k - 1] -= q[k] / c_node;
            node[g][k]     += q[k] / c_node;
        end
        node[g][STAGES] -= q[STAGES + 1] / c_node;
        node[g][3] += (q_charge + C_VP * positive(vd[g] - vref_stack)) / c_node;
        vd[g]  += (q[STAGES + 1] - q_charge) / C_D;
        vce[g] += q_charge / C_E;
    endtask

    // Phase 2: even diodes, and the stacking phase: T1 lifts VP to VD and D_S3 passes VS = VD + Vce
    // to the output. VD pays for the packet and for VP's parasitic swing.
    task automatic phase2(input int g);
        real q [1:STAGES];
        real q_stack, vref_stack;
        for (int k = 2; k <= STAGES; k += 2)
            q[k] = c_node / 2.0 * positive(node[g][k - 1] + swing - V_DIODE - node[g][k]);
        vref_stack = node[g][3];
        q_stack = eta_stack * C_E * positive(vd[g] + vce[g] - V_DIODE_STACK - vout);

        for (int k = 2; k <= STAGES; k += 2) begin
            node[g][k - 1] -= q[k] / c_node;
            node[g][k]     += q[k] / c_node;
        end
        vd[g]  -= (q_stack + C_VP * positive(vd[g] - vref_stack)) / C_D;
        vce[g] -= q_stack / C_E;
        vout   += weight(g) * q_stack / c_load;
        packet[g] = q_stack;
    endtask

    // D_S2 and D_S3 in series pass VD straight to a low output in either phase, running or not,
    // which is how the output leaves 0 V at power-up and starts the ramp.
    task automatic through(input int g);
        real q_through;
        q_through = eta_stack * C_E / 2.0 * positive(vd[g] - 2.0 * V_DIODE_STACK - vout);
        vd[g] -= q_through / C_D;
        vout  += weight(g) * q_through / c_load;
    endtask

    // A group that parks leaves PH1 low, so T1 stays fully on and VP rises the rest of the way to
    // VD. The packet that follows is LAST_PACKET times the group's last one, as the slice run
    // measures it (doc/control.md, "Packets measured in the closed loop", has it about twice a
    // steady one in regulation). It is not capped by the diode's overdrive, which in the slice run
    // it exceeds, only by the charge on Ce.
    task automatic park(input int g);
        real q_last;
        q_last = LAST_PACKET * packet[g];
        if (q_last > C_E * positive(vce[g]))
            q_last = C_E * positive(vce[g]);
        vd[g]  -= q_last / C_D;
        vce[g] -= q_last / C_E;
        vout   += weight(g) * q_last / c_load;
        held[g] = vd[g] + vce[g] - vout;
    endtask

    // A parked group's Ce stays on VD through T1, and its D_S3, which the last packet left just
    // conducting, keeps VS as far above the output while the output droops, so Ce and C_D in
    // series add to the output's capacitance (the transistors' output droops about 25% slower
    // than C_OUT alone would give in the skip run after the start-up overshoot).
    task automatic follow(input int g);
        real q_follow;
        q_follow = positive(vd[g] + vce[g] - held[g] - vout)
                 / (1.0 / C_E + 1.0 / C_D + weight(g) / c_load);
        vd[g]  -= q_follow / C_D;
        vce[g] -= q_follow / C_E;
        vout   += weight(g) * q_follow / c_load;
    endtask

    // Pipeline of doc/control.md, "Pulse-skipping loop": the decision is registered at a rising
    // edge, the clock generator gates the phases from the edge after, and the packet lands in that
    // cycle's phase 2.
    always @(posedge clk) begin
        ran     = running;
        running = pump ? gear : 3'b000;
        // The regulator's output falls from the slice run's level with the slices that it feeds
        // beyond that run's, and after enable it rises in a ramp that starts DRV_DELAY late.
        rail = DRV_RISE > 0.0 ? (($realtime - enabled_at) * 1e-9 - DRV_DELAY) / DRV_RISE : 1.0;
        if (rail < 0.0) rail = 0.0;
        if (rail > 1.0) rail = 1.0;
        swing = rail * ALPHA * (V_SWING - R_REGULATOR * I_SLICE * (slices(running) - SLICES_MEASURED));
        discharge();
        for (int g = 0; g < 3; g++) begin
            if (running[g]) phase1(g);
            else if (ran[g]) park(g);
            else follow(g);
            through(g);
        end
        divide();
    end

    always @(negedge clk) begin
        discharge();
        for (int g = 0; g < 3; g++) begin
            if (running[g]) phase2(g);
            else follow(g);
            through(g);
        end
        divide();
    end

    // The compensation capacitors pass a step of the output to the tap DIVIDER_KICK off the
    // resistive ratio, and the error decays with the ladder's time constant.
    task automatic divide();
        real elapsed;
        elapsed = ($realtime - seen_at) * 1e-9;
        lag = TAU_DIVIDER > 0.0 ? lag * $exp(-elapsed / TAU_DIVIDER) : 0.0;
        lag += DIVIDER_KICK * tap(trim) * (vout - vout_seen);
        vout_seen = vout;
        seen_at = $realtime;
        vfb = vout * tap(trim) + lag + start_error();
    endtask

    // The supply ramp at power-up leaves VFB DIVIDER_START (in volts of output) off its share at
    // 0.2 us, and that error decays with TAU_START.
    function automatic real start_error();
        real since;
        since = $realtime * 1e-9 - 0.2e-6;
        return TAU_START > 0.0 ? DIVIDER_START * tap(trim) * $exp(-since / TAU_START) : 0.0;
    endfunction

    // comparator: samples VFB at CMPCLK in phase 1 and resolves after its decision time
    always @(posedge clk) begin
        #(T_SAMPLE * 1e9);
        divide();
        low <= #(T_DECISION * 1e9) en && (vfb < VREF + CMP_OFFSET);
    end

    always @(negedge en) low <= 1'b0;
    always @(posedge en) enabled_at = $realtime;

    // a discharged electrode shares the output's charge and stays on it
    always @(posedge electrode) begin
        vout   = vout * c_load / (c_load + C_ELECTRODE);
        c_load = c_load + C_ELECTRODE;
        divide();
    end

endmodule
