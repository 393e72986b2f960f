`timescale 1ns / 1ps
// Behavioural regulator around the controller, stepped every 50 ps
module coprail_plant (
    input  logic        clk,
    input  int          corner,
    input  real         load_ma,
    input  real         load_ohm,
    input  logic        shift_now,
    input  real         shift_mv,
    input  logic [1:0]  cmp_force,
    input  logic [3:0]  inject,
    input  logic [47:0] coarse,
    input  logic [63:0] fine,
    input  logic        fine_p,
    input  logic        rst_x,
    input  logic        arm,
    input  logic        hold_src2,
    input  logic        hold_snk2,
    output logic        cmp,
    output logic        in_range,
    output logic        src1,
    output logic        src2,
    output logic        snk1,
    output logic        snk2
);

    // corners in the order typical, slow, fast
    localparam real STEP_NS = 0.05;
    localparam real DOMAIN_PF = 200.0;
    localparam real VREF = 1.0;

    // locked limits' corners
    localparam real VDD[3] = '{1.20, 1.14, 1.26};

    // unit-current table, PMOS units at VREG 1.0 V; a fine unit is a coarse unit over 24
    localparam real COARSE_MA[3] = '{1.1024, 0.6614, 1.7411};
    localparam real FINE_MA[3]   = '{0.04596, 0.02757, 0.07260};

    // S1 and S2 are 4 and 27 coarse units in the coarse array
    localparam real S1_UNITS = 4.0;
    localparam real S2_UNITS = 27.0;

    // sink stage's block rows for snk1 plus snk2, split as the 11 um and 66 um devices
    localparam real SINK_MA[3] = '{29.9, 21.0, 37.7};
    localparam real SNK1_SHARE = 11.0 / 77.0;

    // window bench edges as seen at VREG, default code; the second lower edge at twice the first
    // as planned, the second upper edge at 2.8 times the first as the crossing runs measured it
    localparam real EDGE_LO_MV[3] = '{19.9, 17.5, 23.0};
    localparam real EDGE_HI_MV[3] = '{16.9, 14.1, 21.4};
    localparam real SECOND_LO = 2.0;
    localparam real SECOND_HI = 2.8;

    // detector goals table, X to 90% of the first segment's current
    localparam real SOURCE_DELAY_NS[3] = '{0.853, 0.995, 0.725};
    localparam real SINK_DELAY_NS[3]   = '{0.898, 1.173, 0.703};

    // StrongARM decision at 1 mV from the goals table, and the drawn block's systematic offset
    localparam real DECISION_NS[3] = '{0.624, 0.814, 0.523};
    localparam real CMP_OFFSET_MV = 2.5;

    // X pulled towards VREG by the closed reset switch, about 0.6 V in the lttc bench's reset time
    // (38.4, 93.9 and 19.6 ns); X drifts 2 mV in 0.5 us at fast by the plan, taken as 0 elsewhere
    localparam real X_SLEW_MV_NS[3] = '{15.6, 6.4, 30.6};
    localparam real X_DRIFT_MV_NS[3] = '{0.0, 0.0, 0.004};

    localparam int DELAY_TAPS = 64;

    real vreg = 0.0;
    real centre = 0.0;
    real load_now = 0.0;
    real load_target = 0.0;
    real load_rate = 0.0;

    // figures the testbench reads and clears
    real vmin = 10.0;
    real vmax = -10.0;
    real last_outside_ns = 0.0;
    real last_command_ns = -1.0;
    real command_on_ns = 0.0;

    logic on_src1 = 1'b0, on_src2 = 1'b0, on_snk1 = 1'b0, on_snk2 = 1'b0;
    logic latch = 1'b0;
    logic switch_closed;
    logic shift_seen = 1'b0;
    logic [DELAY_TAPS-1:0] line_src1 = '0, line_src2 = '0, line_snk1 = '0, line_snk2 = '0;
    logic [DELAY_TAPS-1:0] line_in = '1;
    real sampled = 0.0;
    real decide_at = 0.0;
    logic deciding = 1'b0;

    initial begin
        cmp = 1'b1;
        in_range = 1'b1;
        {src1, src2, snk1, snk2} = '0;
    end

    function automatic int taps(input real delay_ns);
        int n;
        n = int'(delay_ns / STEP_NS);
        if (n < 1) n = 1;
        if (n > DELAY_TAPS - 1) n = DELAY_TAPS - 1;
        return n;
    endfunction

    // StrongARM samples on the falling clock edge
    always @(negedge clk) begin
        sampled   = vreg;
        decide_at = $realtime + DECISION_NS[corner];
        deciding  = 1'b1;
    end

    // Ticks sit 25 ps off the clock edges, so that no output changes on an edge.
    initial begin
        #0.025;
        forever begin
            step();
            #(STEP_NS);
        end
    end

    task automatic step();
        real below, pmos_ma, sink_ma, draw_ma, headroom, x_move;
        int units, fine_units;
        logic raw_src1, raw_src2, raw_snk1, raw_snk2, raw_in, live;

        // load with a 1 ns edge
        if (load_ma != load_target) begin
            load_rate   = (load_ma > load_now ? load_ma - load_now : load_now - load_ma) / 1.0;
            load_target = load_ma;
        end
        if (load_now < load_target) load_now = (load_now + load_rate * STEP_NS > load_target) ? load_target : load_now + load_rate * STEP_NS;
        else if (load_now > load_target) load_now = (load_now - load_rate * STEP_NS < load_target) ? load_target : load_now - load_rate * STEP_NS;
        draw_ma = (load_ohm > 0.0) ? 1000.0 * vreg / load_ohm : load_now;

        // PMOS units in triode near VREG 1.0 V, so their current falls with the headroom
        units = $countones(coarse);
        headroom = (VDD[corner] - vreg) / (VDD[corner] - VREF);
        if (headroom < 0.0) headroom = 0.0;
        if (headroom > 2.0) headroom = 2.0;
        fine_units = $countones(fine) + (fine_p ? 1 : 0);
        pmos_ma = units * COARSE_MA[corner] + fine_units * FINE_MA[corner];
        if (on_src1) pmos_ma += S1_UNITS * COARSE_MA[corner];
        if (on_src2) pmos_ma += S2_UNITS * COARSE_MA[corner];
        pmos_ma *= headroom;
        sink_ma = 0.0;
        if (on_snk1) sink_ma += SNK1_SHARE * SINK_MA[corner];
        if (on_snk2) sink_ma += (1.0 - SNK1_SHARE) * SINK_MA[corner];
        if (vreg < 0.3) sink_ma *= vreg / 0.3;

        vreg += (pmos_ma - sink_ma - draw_ma) * STEP_NS / DOMAIN_PF;
        if (vreg < 0.0) vreg = 0.0;
        if (vreg > VDD[corner]) vreg = VDD[corner];

        // reset switch and release latch of the LTTC
        if (!rst_x) latch = 1'b0;
        else if (arm && !in_range) latch = 1'b1;
        switch_closed = rst_x && !latch;
        if (switch_closed) begin
            x_move = X_SLEW_MV_NS[corner] * STEP_NS / 1000.0;
            if (vreg > centre + x_move) centre += x_move;
            else if (vreg < centre - x_move) centre -= x_move;
            else centre = vreg;
        end else begin
            centre -= X_DRIFT_MV_NS[corner] * STEP_NS / 1000.0;
        end
        if (shift_now && !shift_seen) centre += shift_mv / 1000.0;
        shift_seen = shift_now;

        // lock-range detector, with ud gated while the switch is closed
        below    = 1000.0 * (centre - vreg);
        live     = arm && !switch_closed;
        raw_src1 = live && below > EDGE_LO_MV[corner];
        raw_src2 = live && below > SECOND_LO * EDGE_LO_MV[corner];
        raw_snk1 = live && -below > EDGE_HI_MV[corner];
        raw_snk2 = live && -below > SECOND_HI * EDGE_HI_MV[corner];
        raw_in   = below <= EDGE_LO_MV[corner] && -below <= EDGE_HI_MV[corner];
        line_src1 = {line_src1[DELAY_TAPS-2:0], raw_src1};
        line_src2 = {line_src2[DELAY_TAPS-2:0], raw_src2};
        line_snk1 = {line_snk1[DELAY_TAPS-2:0], raw_snk1};
        line_snk2 = {line_snk2[DELAY_TAPS-2:0], raw_snk2};
        line_in   = {line_in[DELAY_TAPS-2:0], raw_in};
        on_src1  = line_src1[taps(SOURCE_DELAY_NS[corner])];
        on_src2  = line_src2[taps(SOURCE_DELAY_NS[corner])] && !hold_src2;
        on_snk1  = line_snk1[taps(SINK_DELAY_NS[corner])];
        on_snk2  = line_snk2[taps(SINK_DELAY_NS[corner])] && !hold_snk2;

        // An injected command reaches the pin only, and carries no current.
        src1     = on_src1 || inject[3];
        src2     = on_src2 || inject[2];
        snk1     = on_snk1 || inject[1];
        snk2     = on_snk2 || inject[0];
        in_range = line_in[taps(0.5 * (SOURCE_DELAY_NS[corner] + SINK_DELAY_NS[corner]))];

        // StrongARM decision, or the value the testbench forces
        if (deciding && $realtime >= decide_at) begin
            deciding = 1'b0;
            cmp = cmp_force[1] ? cmp_force[0] : (sampled + CMP_OFFSET_MV / 1000.0 < VREF);
        end

        // figures
        if (vreg < vmin) vmin = vreg;
        if (vreg > vmax) vmax = vreg;
        if (vreg > VREF + 0.020 || vreg < VREF - 0.020) last_outside_ns = $realtime;
        if (on_src1 || on_src2 || on_snk1 || on_snk2) begin
            last_command_ns = $realtime;
            command_on_ns += STEP_NS;
        end
    endtask

endmodule
