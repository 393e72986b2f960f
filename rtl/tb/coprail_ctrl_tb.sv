`timescale 1ns / 1ps
// Self-checking testbench of the controller in closed loop with the behavioural plant
module coprail_ctrl_tb;

    localparam int TYPICAL = 0, SLOW = 1, FAST = 2;
    localparam int OFF = 0, SOFT_START = 1, SEARCH = 2, SETTLE = 3, LOCKED = 4, RECOVER = 5;
    localparam int BLANK_CYCLES = 3;
    localparam int HOLD_CYCLES = 6;
    localparam real VREF = 1.0;

    // limits of the specification's rows, and of the project's own rows for the sequences
    localparam real RIPPLE_MV = 12.0;
    localparam real UNDERSHOOT_MV = 120.0;
    localparam real OVERSHOOT_MV = 100.0;
    localparam real RECOVERY_NS = 60.0;
    localparam real STARTUP_NS = 1500.0;
    localparam real STARTUP_PEAK_V = 1.08;
    localparam real COMMAND_ON_NS = 1000.0;

    // the recovery budget at slow: synchroniser 2, coarse tracker 6, fine tracker 5
    localparam int EDGE_TO_LOCK = 13;

    // Every wait for lock gives up after this many cycles (12 us), so that a controller that
    // never locks fails its case instead of hanging the run.
    localparam int LOCK_WITHIN = 3000;

    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    int corner = TYPICAL;
    real load_ma = 1.0, load_ohm = 0.0, shift_mv = 0.0;
    logic shift_now = 1'b0;
    logic [1:0] cmp_force = 2'b00;
    logic [3:0] inject = 4'b0000;

    logic cmp, in_range, src1, src2, snk1, snk2;
    logic [47:0] coarse;
    logic [63:0] fine;
    logic fine_p, rst_x, arm, hold_src2, hold_snk2, lock;

    always #2 clk = ~clk;

    coprail_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cmp      (cmp),
        .in_range (in_range),
        .src1     (src1),
        .src2     (src2),
        .snk1     (snk1),
        .snk2     (snk2),
        .coarse   (coarse),
        .fine     (fine),
        .fine_p   (fine_p),
        .rst_x    (rst_x),
        .arm      (arm),
        .hold_src2(hold_src2),
        .hold_snk2(hold_snk2),
        .lock     (lock)
    );

    coprail_plant plant (
        .clk      (clk),
        .corner   (corner),
        .load_ma  (load_ma),
        .load_ohm (load_ohm),
        .shift_now(shift_now),
        .shift_mv (shift_mv),
        .cmp_force(cmp_force),
        .inject   (inject),
        .coarse   (coarse),
        .fine     (fine),
        .fine_p   (fine_p),
        .rst_x    (rst_x),
        .arm      (arm),
        .hold_src2(hold_src2),
        .hold_snk2(hold_snk2),
        .cmp      (cmp),
        .in_range (in_range),
        .src1     (src1),
        .src2     (src2),
        .snk1     (snk1),
        .snk2     (snk2)
    );

    // checks and cases
    int checks = 0, failures = 0;
    int case_checks, case_failures;
    string case_name = "none";
    real enable_ns, step_ns;

    task automatic check(input bit ok, input string what);
        checks++;
        assert (ok)
        else begin
            failures++;
            $display("FAIL %s: %s (%0.1f ns)", case_name, what, $realtime);
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("  %s: %s = %0.2f", case_name, name, value);
    endtask

    function automatic string corner_name(input int c);
        return c == SLOW ? "slow" : c == FAST ? "fast" : "typical";
    endfunction

    function automatic string state_name(input int s);
        case (s)
            OFF:        return "off";
            SOFT_START: return "soft_start";
            SEARCH:     return "search";
            SETTLE:     return "settle";
            LOCKED:     return "locked";
            default:    return "recover";
        endcase
    endfunction

    // pins at the last eight rising edges, {src1, src2, snk1, snk2}, newest first
    logic [3:0] commands_at[8];
    logic       cmp_at[8];
    int         cycle = 0;

    always @(posedge clk) begin
        for (int i = 7; i > 0; i--) begin
            commands_at[i] <= commands_at[i-1];
            cmp_at[i]      <= cmp_at[i-1];
        end
        commands_at[0] <= {src1, src2, snk1, snk2};
        cmp_at[0]      <= cmp;
        cycle          <= cycle + 1;
    end

    function automatic bit sources(input logic [3:0] commands);
        return commands[3] || commands[2];
    endfunction

    function automatic bit sinks(input logic [3:0] commands);
        return commands[1] || commands[0];
    endfunction

    function automatic bit seconds(input logic [3:0] commands);
        return commands[2] || commands[0];
    endfunction

    function automatic bit disagrees(input logic [3:0] commands, input logic cmp_then);
        return !seconds(commands) && ((sources(commands) && !cmp_then) || (sinks(commands) && cmp_then));
    endfunction

    function automatic bit agrees(input logic [3:0] commands, input logic cmp_then);
        return seconds(commands) || (sources(commands) && cmp_then) || (sinks(commands) && !cmp_then);
    endfunction

    // Rules held in every case, read at the falling edge after rising edge k. The pins sampled at
    // edge k-2 reach the state machine at edge k through the two-flop synchroniser.
    int   state_now = OFF, state_before = OFF;
    logic rst_x_before = 1'b1, arm_before = 1'b0;
    int   stable = 0;
    logic armed = 1'b0;
    int   last_reset = 0;
    int   refreshes = 0, forced_refreshes = 0;

    always @(negedge clk) begin
        state_now = int'(dut.state);
        if (!en || !rst_n) begin
            stable = 0;
            armed  = 1'b0;
        end else begin
            stable++;
        end

        check((coarse & (coarse + 48'(1))) == '0, "coarse is a thermometer code");
        check((fine & (fine + 64'(1))) == '0, "fine is a thermometer code");

        if (armed && stable > 4) begin
            // every reset of X after the first lock is one cycle long
            if (rst_x && rst_x_before) check(1'b0, "reset of X longer than one cycle after the first lock");

            // the ordinary refresh: one cycle after a cmp change, skipped while a command is high
            if (rst_x && !rst_x_before && arm) begin
                refreshes++;
                check(commands_at[2] == '0, "refresh taken while a command was high");
                check(cmp_at[1] != cmp_at[2], "refresh one cycle after a cmp change");
            end

            // arm low only for the one cycle of a forced refresh, after two cycles of disagreement
            if (!arm) begin
                if (arm_before) forced_refreshes++;
                check(rst_x, "arm low without a reset of X after the first lock");
                check(arm_before, "arm low for more than one cycle after the first lock");
                check(disagrees(commands_at[3], cmp_at[1]) && disagrees(commands_at[2], cmp_at[0]),
                      "arm low without two cycles of a command against cmp");
            end

            // commands held against cmp once armed, whenever the blank after a reset of X is over
            if (arm_before && cycle - last_reset > BLANK_CYCLES) begin
                if (state_before == LOCKED && agrees(commands_at[2], cmp_at[0]))
                    check(state_now == RECOVER, "lock returns to recover on a command that agrees with cmp");
                if (state_before == SETTLE && seconds(commands_at[2]))
                    check(state_now == RECOVER, "settle returns to recover on the first cycle of a second segment");
            end
        end

        if (stable > 4 && state_now == RECOVER && state_before != RECOVER) begin
            check(state_before == SETTLE || state_before == LOCKED, "recover entered from settle or lock only");
            if (state_before == SETTLE)
                check(seconds(commands_at[2]), "settle left for recover without a second segment");
            if (state_before == LOCKED)
                check(commands_at[2] != '0, "lock left for recover without a command");
        end

        if (arm && stable > 4) armed = 1'b1;
        if (rst_x) last_reset = cycle;
        state_before = state_now;
        rst_x_before = rst_x;
        arm_before   = arm;
    end

    // +trace=CASE prints every cycle of that case
    string trace_case = "";
    initial void'($value$plusargs("trace=%s", trace_case));

    always @(negedge clk) begin
        if (trace_case == case_name)
            $display("cyc %0d st %0d cmp %0d pins %b in %0d rst_x %0d arm %0d hold %0d%0d code %0d/%0d vreg %0.4f x %0.4f load %0.2f",
                     cycle, int'(dut.state), cmp_at[0], commands_at[0], in_range, rst_x, arm, hold_src2, hold_snk2,
                     $countones(coarse), $countones(fine), plant.vreg, plant.centre, plant.load_now);
    end

    // case steps
    task automatic start_case(input string name, input int at_corner, input real load, input real ohm);
        rst_n     = 1'b0;
        en        = 1'b0;
        inject    = '0;
        cmp_force = '0;
        shift_now = 1'b0;
        shift_mv  = 0.0;
        corner    = at_corner;
        load_ma   = load;
        load_ohm  = ohm;
        plant.vreg        = 0.0;
        plant.centre      = 0.0;
        plant.load_now    = load;
        plant.load_target = load;
        case_name     = name;
        case_checks   = checks;
        case_failures = failures;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        en = 1'b1;
        enable_ns = $realtime;
        clear_figures();
    endtask

    task automatic end_case();
        $display("case %s: %0d checks, %0d failed", case_name, checks - case_checks, failures - case_failures);
    endtask

    task automatic clear_figures();
        plant.vmin            = 10.0;
        plant.vmax            = -10.0;
        plant.last_outside_ns = $realtime;
        plant.last_command_ns = -1.0;
        plant.command_on_ns   = 0.0;
    endtask

    task automatic step_load(input real ma);
        load_ma = ma;
        step_ns = $realtime;
        clear_figures();
    endtask

    task automatic wait_lock(output bit ok);
        ok = 1'b0;
        for (int n = 0; n < LOCK_WITHIN; n++) begin
            @(negedge clk);
            if (lock) begin
                ok = 1'b1;
                return;
            end
        end
    endtask

    // lock with X released, from the start of a case
    task automatic wait_armed(output bit ok);
        ok = 1'b0;
        for (int n = 0; n < LOCK_WITHIN; n++) begin
            @(negedge clk);
            if (lock && arm) begin
                ok = 1'b1;
                return;
            end
        end
    endtask

    task automatic wait_state(input int target, input int cycles, output bit ok);
        ok = 1'b0;
        for (int n = 0; n < cycles; n++) begin
            if (int'(dut.state) == target) begin
                ok = 1'b1;
                return;
            end
            @(negedge clk);
        end
    endtask

    // the first cycle of an ordinary refresh
    task automatic wait_refresh(output bit ok);
        logic previous;
        ok = 1'b0;
        previous = rst_x;
        for (int n = 0; n < 400; n++) begin
            @(negedge clk);
            if (rst_x && !previous && arm) begin
                ok = 1'b1;
                return;
            end
            previous = rst_x;
        end
    endtask

    // lock again after a step: lock falls first, then rises
    task automatic wait_relock(output bit ok, output int lock_cycle);
        bit left;
        left = 1'b0;
        ok = 1'b0;
        lock_cycle = 0;
        for (int n = 0; n < LOCK_WITHIN; n++) begin
            @(negedge clk);
            if (!lock) left = 1'b1;
            if (left && lock) begin
                ok = 1'b1;
                lock_cycle = cycle;
                return;
            end
        end
    endtask

    // 1 mA, then 20 mA, locked again and armed
    task automatic reach_heavy(output bit ok);
        int unused;
        wait_armed(ok);
        if (!ok) return;
        repeat (50) @(negedge clk);
        step_load(20.0);
        wait_relock(ok, unused);
        if (!ok) return;
        repeat (200) @(negedge clk);
    endtask

    task automatic observe(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    function automatic real undershoot_mv();
        return 1000.0 * (VREF - plant.vmin);
    endfunction

    function automatic real overshoot_mv();
        return 1000.0 * (plant.vmax - VREF);
    endfunction

    // Recovery is the last time VREG was outside 20 mV of VREF, from the step. A rail still
    // outside at the end of the window has no recovery figure and fails.
    task automatic check_recovery(input real limit_ns);
        real recovery;
        recovery = plant.last_outside_ns - step_ns;
        check($realtime - plant.last_outside_ns > 4.0, "VREG back within 20 mV of VREF in the window");
        figure("recovery_ns", recovery);
        check(recovery <= limit_ns, $sformatf("recovery within %0.0f ns", limit_ns));
    endtask

    task automatic check_startup();
        real startup;
        startup = plant.last_outside_ns - enable_ns;
        figure("startup_ns", startup);
        figure("startup_peak_v", plant.vmax);
        check(startup <= STARTUP_NS, "start-up within 1500 ns");
        check(plant.vmax <= STARTUP_PEAK_V, "start-up peak at most 1.08 V");
    endtask

    // R1: a load below one coarse unit locks with coarse at 0
    task automatic case_light_load(input int c, input real load);
        bit ok, coarse_seen;
        start_case({"r1_light_load_", corner_name(c)}, c, load, 0.0);
        coarse_seen = 1'b0;
        ok = 1'b0;
        for (int n = 0; n < LOCK_WITHIN && !ok; n++) begin
            @(negedge clk);
            if (coarse != '0) coarse_seen = 1'b1;
            ok = lock;
        end
        check(ok, "lock reached");
        check(!coarse_seen, "coarse at 0 until lock");
        repeat (200) begin
            @(negedge clk);
            if (coarse != '0) coarse_seen = 1'b1;
        end
        check(!coarse_seen, "coarse at 0 for 200 cycles after lock");
        check_startup();
        end_case();
    endtask

    // R2: the locked limit cycle at 1 mA within the ripple row, proportional path idle
    task automatic case_ripple(input int c);
        bit ok, lock_lost;
        int refreshes_before;
        real ripple;
        start_case({"r2_ripple_", corner_name(c)}, c, 1.0, 0.0);
        wait_armed(ok);
        check(ok, "lock with X released");
        repeat (200) @(negedge clk);
        clear_figures();
        refreshes_before = refreshes;
        lock_lost = 1'b0;
        repeat (1000) begin
            @(negedge clk);
            if (!lock) lock_lost = 1'b1;
        end
        ripple = 1000.0 * (plant.vmax - plant.vmin);
        figure("ripple_mv", ripple);
        figure("refreshes", real'(refreshes - refreshes_before));
        check(ripple <= RIPPLE_MV, "locked ripple at most 12 mV peak-to-peak");
        check(plant.command_on_ns == 0.0, "proportional path idle in lock");
        check(!lock_lost, "lock held for 1000 cycles");
        check(refreshes - refreshes_before >= 5, "an ordinary refresh about every 128 cycles");
        end_case();
    endtask

    // R3: a second step during recovery is ignored until settle
    task automatic case_second_step(input string name, input real second_ma);
        bit ok, restarted, wrong_hold;
        int age_before, held, cycles_in;
        start_case(name, TYPICAL, 1.0, 0.0);
        wait_armed(ok);
        check(ok, "lock with X released");
        repeat (50) @(negedge clk);
        step_load(10.0);
        wait_state(RECOVER, 20, ok);
        check(ok, "recover after the first step");
        restarted  = 1'b0;
        wrong_hold = 1'b0;
        held       = 0;
        cycles_in  = 0;
        age_before = int'(dut.recover_age);
        for (int n = 0; n < 200 && int'(dut.state) == RECOVER; n++) begin
            cycles_in++;
            if (hold_snk2) held++;
            if (hold_src2) wrong_hold = 1'b1;
            if (cycles_in == 3) step_load(second_ma);
            @(negedge clk);
            if (int'(dut.state) == RECOVER && int'(dut.recover_age) < age_before) restarted = 1'b1;
            age_before = int'(dut.recover_age);
        end
        figure("cycles_in_recover", real'(cycles_in));
        check(cycles_in >= 3, "second step applied during recovery");
        check(!restarted, "recover not restarted by the second step");
        check(int'(dut.state) == SETTLE, "recover ends in settle");
        check(held == (cycles_in < HOLD_CYCLES ? cycles_in : HOLD_CYCLES),
              "snk2 held for the first 6 cycles of an upward recovery");
        check(!wrong_hold, "src2 never held in an upward recovery");
        wait_lock(ok);
        check(ok, "lock after the second step");
        end_case();
    endtask

    // R4: the refresh skipped while a command is high, and taken without one. The refresh counter
    // is read to place the stimulus, and cmp is forced for three decisions so that the refresh is
    // due exactly then.
    task automatic case_refresh(input bit with_command);
        bit ok, found;
        int skipped_at, next_at;
        start_case(with_command ? "r4_refresh_skipped" : "r4_refresh_taken", TYPICAL, 1.0, 0.0);
        wait_armed(ok);
        check(ok, "lock with X released");
        found = 1'b0;
        for (int n = 0; n < 400 && !found; n++) begin
            @(negedge clk);
            found = int'(dut.state) == LOCKED && dut.released && int'(dut.refresh_count) == 127 &&
                    !dut.refresh_due && !dut.release_due && !rst_x && commands_at[0] == '0 && commands_at[1] == '0;
        end
        check(found, "refresh counter reached its last count");

        // cmp high at edge j with src1 at the pins, then cmp low at edges j+1 and j+2
        cmp_force = 2'b11;
        if (with_command) inject = 4'b1000;
        @(negedge clk);
        inject    = '0;
        cmp_force = 2'b10;
        @(negedge clk);
        @(negedge clk);
        skipped_at = cycle;
        if (with_command) check(!rst_x, "refresh skipped while src1 is high");
        else check(rst_x && arm, "refresh one cycle after the cmp change");
        cmp_force = '0;

        next_at = 0;
        for (int n = 0; n < 400 && next_at == 0; n++) begin
            @(negedge clk);
            if (rst_x && arm && !rst_x_before) next_at = cycle;
        end
        check(next_at != 0, "ordinary refreshes go on");
        if (with_command) check(next_at - skipped_at >= 100, "no refresh soon after the skipped one");
        end_case();
    endtask

    // B1: cycles from a proportional edge to lock, slow corner
    task automatic case_edge_to_lock(input bit up);
        bit ok;
        int edge_cycle, lock_cycle;
        start_case(up ? "b1_edge_to_lock_slow_up" : "b1_edge_to_lock_slow_down", SLOW, 1.0, 0.0);
        if (up) begin
            wait_armed(ok);
            check(ok, "lock with X released");
            repeat (150) @(negedge clk);
        end else begin
            reach_heavy(ok);
            check(ok, "locked again at 20 mA");
        end
        step_load(up ? 20.0 : 1.0);
        edge_cycle = 0;
        for (int n = 0; n < 20 && edge_cycle == 0; n++) begin
            @(negedge clk);
            if (up ? commands_at[0][3] : commands_at[0][1]) edge_cycle = cycle;
        end
        check(edge_cycle != 0, "first segment rises after the step");
        wait_relock(ok, lock_cycle);
        check(ok, "lock after the step");
        figure("edge_to_lock_cycles", real'(lock_cycle - edge_cycle));
        check(ok && lock_cycle - edge_cycle <= EDGE_TO_LOCK, "lock within 13 cycles of the proportional edge");
        figure("recovery_ns", plant.last_outside_ns - step_ns);
        end_case();
    endtask

    // S1: a full step inside a refresh
    task automatic case_step_inside_refresh(input bit up);
        bit ok, answered;
        start_case(up ? "s1_rise_inside_refresh" : "s1_fall_inside_refresh", TYPICAL, 1.0, 0.0);
        if (up) wait_armed(ok);
        else reach_heavy(ok);
        check(ok, "locked and armed before the step");
        wait_refresh(ok);
        check(ok, "ordinary refresh found");
        step_load(up ? 20.0 : 1.0);
        answered = 1'b0;
        repeat (3) begin
            @(negedge clk);
            if (up ? commands_at[0][3] : commands_at[0][1]) answered = 1'b1;
        end
        check(answered, "first segment on within two cycles of a step inside a refresh");
        observe(97);
        if (up) begin
            figure("undershoot_mv", undershoot_mv());
            check(undershoot_mv() <= UNDERSHOOT_MV, "undershoot at most 120 mV");
        end else begin
            figure("overshoot_mv", overshoot_mv());
            check(overshoot_mv() <= OVERSHOOT_MV, "overshoot at most 100 mV");
        end
        wait_lock(ok);
        check(ok, "lock after the step");
        end_case();
    endtask

    // S2 and C2: a 2 mA step inside a refresh re-centres the window off VREF
    task automatic case_small_step(input bit up);
        bit ok;
        real on_ns;
        start_case(up ? "s2_small_rise_inside_refresh" : "s2_small_fall_inside_refresh", TYPICAL, 1.0, 0.0);
        if (up) wait_armed(ok);
        else reach_heavy(ok);
        check(ok, "locked and armed before the step");
        wait_refresh(ok);
        check(ok, "ordinary refresh found");
        step_load(up ? 3.0 : 18.0);
        observe(375);
        on_ns = plant.last_command_ns < 0.0 ? 0.0 : plant.last_command_ns - step_ns;
        figure("command_on_ns", on_ns);
        figure("undershoot_mv", undershoot_mv());
        figure("overshoot_mv", overshoot_mv());
        check(on_ns <= COMMAND_ON_NS, "commands quiet within 1000 ns of the step");
        check(undershoot_mv() <= UNDERSHOOT_MV, "undershoot at most 120 mV");
        check(overshoot_mv() <= OVERSHOOT_MV, "overshoot at most 100 mV");
        check(lock, "locked 1500 ns after the step");
        end_case();
    endtask

    // S3 and C4: a 20 to 1 mA step in the settle after a recovery
    task automatic case_step_in_settle();
        bit ok;
        start_case("s3_step_in_settle", TYPICAL, 1.0, 0.0);
        wait_armed(ok);
        check(ok, "lock with X released");
        repeat (50) @(negedge clk);
        step_load(20.0);
        wait_state(RECOVER, 20, ok);
        check(ok, "recover after the up step");
        wait_state(SETTLE, 200, ok);
        check(ok, "settle after the recovery");
        step_load(1.0);
        wait_state(RECOVER, 10, ok);
        check(ok, "recover again within 10 cycles of the down step");
        observe(100);
        figure("overshoot_mv", overshoot_mv());
        check(overshoot_mv() <= OVERSHOOT_MV, "overshoot at most 100 mV");
        check_recovery(RECOVERY_NS);
        wait_lock(ok);
        check(ok, "lock after the step");
        end_case();
    endtask

    // S4: start-up into a 50 ohm domain, and into 1 mA at slow
    task automatic case_startup(input int c, input real ohm);
        bit ok;
        start_case(ohm > 0.0 ? {"s4_startup_50ohm_", corner_name(c)} : {"startup_1ma_", corner_name(c)},
                   c, ohm > 0.0 ? 0.0 : 1.0, ohm);
        wait_lock(ok);
        check(ok, "lock reached");
        observe(100);
        check_startup();
        end_case();
    endtask

    // C1: a step one cycle before a refresh
    task automatic case_step_before_refresh(input bit up);
        bit ok, found;
        start_case(up ? "c1_rise_before_refresh" : "c1_fall_before_refresh", TYPICAL, 1.0, 0.0);
        if (up) wait_armed(ok);
        else reach_heavy(ok);
        check(ok, "locked and armed before the step");
        found = 1'b0;
        for (int n = 0; n < 400 && !found; n++) begin
            @(negedge clk);
            found = int'(dut.state) == LOCKED && dut.released && dut.release_due;
        end
        check(found, "refresh due at the next edge");
        step_load(up ? 20.0 : 1.0);
        observe(100);
        if (up) begin
            figure("undershoot_mv", undershoot_mv());
            check(undershoot_mv() <= UNDERSHOOT_MV, "undershoot at most 120 mV");
        end else begin
            figure("overshoot_mv", overshoot_mv());
            check(overshoot_mv() <= OVERSHOOT_MV, "overshoot at most 100 mV");
        end
        wait_lock(ok);
        check(ok, "lock after the step");
        end_case();
    endtask

    // C2 and C3: the window centred 22 mV off VREG at the end of a refresh, caught by two cycles of
    // disagreement after the blank
    task automatic case_window_offset(input real mv);
        bit ok, recovered_first;
        int shift_cycle, forced_cycle;
        real moved;
        start_case(mv > 0.0 ? "c3_window_offset_up" : "c3_window_offset_down", TYPICAL, 1.0, 0.0);
        wait_armed(ok);
        check(ok, "lock with X released");
        wait_refresh(ok);
        check(ok, "ordinary refresh found");
        @(negedge clk);
        shift_mv  = mv;
        shift_now = 1'b1;
        shift_cycle = cycle;
        clear_figures();
        @(negedge clk);
        shift_now = 1'b0;
        forced_cycle    = 0;
        recovered_first = 1'b0;
        for (int n = 0; n < 40; n++) begin
            if (forced_cycle == 0 && !arm && rst_x) forced_cycle = cycle;
            if (forced_cycle == 0 && int'(dut.state) == RECOVER) recovered_first = 1'b1;
            @(negedge clk);
        end
        moved = 1000.0 * (plant.vmax - plant.vmin);
        if (forced_cycle != 0) figure("forced_after_cycles", real'(forced_cycle - shift_cycle));
        figure("vreg_moved_mv", moved);
        check(forced_cycle != 0, "forced refresh after the offset");
        check(forced_cycle != 0 && forced_cycle - shift_cycle <= BLANK_CYCLES + 2,
              "forced refresh two cycles after the blank");
        check(!recovered_first, "no recover before the forced refresh");
        check(moved <= 10.0, "VREG moves at most 10 mV");
        observe(100);
        check($realtime - plant.last_command_ns > 200.0, "commands quiet after the forced refresh");
        check(lock, "locked after the forced refresh");
        end_case();
    endtask

    // D3: a first segment alone in settle does not return to recover
    task automatic case_first_segment_in_settle();
        bit ok, left;
        start_case("d3_first_segment_in_settle", TYPICAL, 1.0, 0.0);
        wait_armed(ok);
        check(ok, "lock with X released");
        repeat (50) @(negedge clk);
        step_load(20.0);
        wait_state(RECOVER, 20, ok);
        wait_state(SETTLE, 200, ok);
        check(ok, "settle after the recovery");
        repeat (4) @(negedge clk);
        left = int'(dut.state) != SETTLE;
        inject = cmp ? 4'b1000 : 4'b0010;
        repeat (3) begin
            @(negedge clk);
            inject = cmp ? 4'b1000 : 4'b0010;
        end
        inject = '0;
        check(left || int'(dut.state) != RECOVER, "settle stays out of recover for a first segment that agrees with cmp");
        wait_lock(ok);
        check(ok, "lock afterwards");
        end_case();
    endtask

    // drive to a state, from the start of a case at 10 mA
    task automatic reach(input int target, output bit ok);
        if (target == RECOVER) begin
            wait_armed(ok);
            if (!ok) return;
            repeat (50) @(negedge clk);
            step_load(20.0);
        end
        wait_state(target, LOCK_WITHIN, ok);
    endtask

    function automatic bit all_off();
        return int'(dut.state) == OFF && coarse == '0 && fine == '0 && !fine_p && rst_x && !arm && !lock &&
               !hold_src2 && !hold_snk2;
    endfunction

    // enable dropped in a state, then raised again
    task automatic case_enable(input int target);
        bit ok, held;
        start_case({"enable_drop_", state_name(target)}, TYPICAL, 10.0, 0.0);
        reach(target, ok);
        check(ok, "state reached");
        en = 1'b0;
        repeat (3) @(negedge clk);
        check(all_off(), "everything off within three cycles of enable low");
        held = 1'b1;
        repeat (10) begin
            @(negedge clk);
            held &= all_off();
        end
        check(held, "held off while enable is low");
        load_ma = 10.0;
        en = 1'b1;
        enable_ns = $realtime;
        repeat (3) @(negedge clk);
        check(int'(dut.state) != OFF, "off left within three cycles of enable high");
        wait_lock(ok);
        check(ok, "lock after enable is raised again");
        end_case();
    endtask

    // rst_n asserted in a state, between clock edges
    task automatic case_reset(input int target);
        bit ok, held;
        start_case({"rst_n_", state_name(target)}, TYPICAL, 10.0, 0.0);
        reach(target, ok);
        check(ok, "state reached");
        #0.5 rst_n = 1'b0;
        #0.1 check(all_off(), "outputs at their reset values before the next clock edge");
        held = 1'b1;
        repeat (3) begin
            @(negedge clk);
            held &= all_off();
        end
        check(held, "held at reset values while rst_n is low");
        load_ma = 10.0;
        rst_n = 1'b1;
        wait_lock(ok);
        check(ok, "lock after rst_n is released");
        end_case();
    endtask

    initial begin
        case_light_load(TYPICAL, 1.0);
        case_light_load(FAST, 1.0);
        case_light_load(SLOW, 0.5);

        case_ripple(TYPICAL);
        case_ripple(SLOW);
        case_ripple(FAST);

        case_second_step("r3_second_step_same_way", 20.0);
        case_second_step("r3_second_step_back", 1.0);

        case_refresh(1'b0);
        case_refresh(1'b1);

        case_edge_to_lock(1'b1);
        case_edge_to_lock(1'b0);

        case_step_inside_refresh(1'b1);
        case_step_inside_refresh(1'b0);
        case_small_step(1'b1);
        case_small_step(1'b0);
        case_step_in_settle();
        case_startup(TYPICAL, 50.0);
        case_startup(SLOW, 50.0);
        case_startup(FAST, 50.0);
        case_startup(SLOW, 0.0);

        case_step_before_refresh(1'b1);
        case_step_before_refresh(1'b0);
        case_window_offset(22.0);
        case_window_offset(-22.0);
        case_first_segment_in_settle();

        for (int s = OFF; s <= RECOVER; s++) case_enable(s);
        for (int s = OFF; s <= RECOVER; s++) case_reset(s);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A run that passes this time has lost a case, so it stops without its summary.
    initial begin
        #5ms;
        $display("logic bench timed out");
        $fatal(1, "timeout");
    end

endmodule
