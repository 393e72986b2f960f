// Coarse/fine controller of the Coprail regulator.
// We keep one supply code as coarse units plus fine units (a coarse unit is worth 24 fine steps),
// mapped onto the two PMOS arrays with hysteresis, and walk it from the StrongARM decision cmp:
// a paced soft start, a coarse search, a halving tracker to settle, and a PI loop in lock (fine
// integral every second cycle, fine_p proportional). The controller also times the reset of the
// LTTC node X and takes the load over from the clockless proportional path after a step. For the
// first cycles of recover the second segment opposite to the step is held off, because with the
// detector's delay the two second segments would otherwise carry VREG across the window in turn.
module coprail_ctrl #(
    parameter int COARSE_UNITS    = 48,
    parameter int FINE_UNITS      = 64,
    parameter int FINE_PER_COARSE = 24,
    parameter int CARRY_AT        = 56,
    parameter int BORROW_AT       = 7,
    parameter int REFRESH_CYCLES  = 128,
    parameter int SOFT_PACE       = 3,
    parameter int ACCEL_AFTER     = 160,
    parameter int ACCEL_EVERY     = 32,
    parameter int ACCEL_MAX       = 16,
    parameter int SETTLE_STEP     = 12,
    parameter int RECOVER_MAX     = 8,
    parameter int BLANK_CYCLES    = 3,
    parameter int HOLD_CYCLES     = 6,
    parameter int SECOND_STEP     = 4
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    en,
    input  logic                    cmp,
    input  logic                    in_range,
    input  logic                    src1,
    input  logic                    src2,
    input  logic                    snk1,
    input  logic                    snk2,
    output logic [COARSE_UNITS-1:0] coarse,
    output logic [FINE_UNITS-1:0]   fine,
    output logic                    fine_p,
    output logic                    rst_x,
    output logic                    arm,
    output logic                    hold_src2,
    output logic                    hold_snk2,
    output logic                    lock
);

    typedef enum logic [2:0] {
        OFF,
        SOFT_START,
        SEARCH,
        SETTLE,
        LOCKED,
        RECOVER
    } state_t;

    localparam int CW = $clog2(COARSE_UNITS + 1);
    localparam int FW = $clog2(FINE_UNITS + 1);

    // asynchronous inputs, two flops each
    logic [1:0] en_sync, in_range_sync, src1_sync, src2_sync, snk1_sync, snk2_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync       <= '0;
            in_range_sync <= '0;
            src1_sync     <= '0;
            src2_sync     <= '0;
            snk1_sync     <= '0;
            snk2_sync     <= '0;
        end else begin
            en_sync       <= {en_sync[0], en};
            in_range_sync <= {in_range_sync[0], in_range};
            src1_sync     <= {src1_sync[0], src1};
            src2_sync     <= {src2_sync[0], src2};
            snk1_sync     <= {snk1_sync[0], snk1};
            snk2_sync     <= {snk2_sync[0], snk2};
        end
    end

    wire enabled  = en_sync[1];
    wire x_inside = in_range_sync[1];
    wire src1_s   = src1_sync[1];
    wire snk1_s   = snk1_sync[1];

    // A held second segment's synchronised command is stale (it was on before the hold reached
    // it), so the state machine does not see it.
    wire src2_s   = src2_sync[1] && !hold_src2;
    wire snk2_s   = snk2_sync[1] && !hold_snk2;
    wire source_s = src1_s | src2_s;
    wire sink_s   = snk1_s | snk2_s;
    wire any_command = source_s | sink_s;

    // state
    state_t        state, state_next;
    logic [CW-1:0] coarse_count, coarse_next;
    logic [FW-1:0] fine_count, fine_next;
    logic [4:0]    step, step_next;
    logic          up_last, up_next;
    logic [1:0]    reversals, reversals_next;
    logic [1:0]    pace, pace_next;
    logic [8:0]    soft_cycles, soft_cycles_next;
    logic [4:0]    soft_increment, soft_increment_next;
    logic          integrate_phase, integrate_phase_next;
    logic          released, released_next;
    logic          release_due, release_due_next;
    logic [6:0]    refresh_count, refresh_count_next;
    logic          refresh_due, refresh_due_next;
    logic [1:0]    disagree_count, disagree_count_next;
    logic [1:0]    blank, blank_next;
    logic          cmp_last;
    logic          rst_x_next, arm_next, fine_p_next;
    logic [2:0]    recover_age, recover_age_next;
    logic          recover_dir, recover_dir_next;

    wire cmp_change = cmp ^ cmp_last;
    wire reversal   = cmp ^ up_last;

    // Commands against cmp, once armed. Agreement is a real load error; disagreement means the
    // window is centred off VREF. Both are blanked for a few cycles after any reset of X, while the
    // synchronisers still carry what the detector said before it.
    // A second segment on is a large excursion (twice the window edge), which a window centred
    // off VREF cannot give: a load step, whatever cmp says by the time the synchroniser passes it
    // on, since the segments may already have carried VREG past VREF. It is never counted as a
    // disagreement. A first segment alone is held against cmp.
    wire any_second  = src2_s | snk2_s;
    wire watching    = released && blank == 0;
    wire agrees      = watching && ((source_s && cmp) || (sink_s && !cmp));
    wire disagrees   = watching && !any_second && ((source_s && !cmp) || (sink_s && cmp));
    wire big_excursion = watching && any_second;
    wire force_refresh = disagrees && disagree_count != 0;

    // The direction that the commands ask for, a second segment before a first one, and cmp where
    // they say nothing. A recovery that finds both directions on goes up: holding the sink's second
    // segment by mistake costs an overshoot, holding the source's a collapse of the rail.
    wire demand_up   = (src2_s && !snk2_s) || (src1_s && !sink_s);
    wire demand_down = (snk2_s && !src2_s) || (snk1_s && !source_s);
    wire demand      = demand_up || demand_down;
    wire need_up     = demand ? demand_up : cmp;
    wire need_change = need_up ^ up_last;
    wire entry_up    = demand ? demand_up : (source_s && sink_s) || cmp;
    wire second_demand = src2_s ^ snk2_s;

    // code arithmetic in fine steps, with the carry hysteresis
    function automatic logic [CW+FW-1:0] moved(input logic [CW-1:0] coarse_in,
                                               input logic [FW-1:0] fine_in,
                                               input int delta_fine, input int delta_coarse);
        int c, f;
        c = int'(coarse_in) + delta_coarse;
        f = int'(fine_in) + delta_fine;
        if (c > COARSE_UNITS) c = COARSE_UNITS;
        if (c < 0) c = 0;
        if (f >= CARRY_AT && c < COARSE_UNITS) begin
            c = c + 1;
            f = f - FINE_PER_COARSE;
        end else if (f <= BORROW_AT && c > 0) begin
            c = c - 1;
            f = f + FINE_PER_COARSE;
        end
        if (f > FINE_UNITS) f = FINE_UNITS;
        if (f < 0) f = 0;
        return {CW'(c), FW'(f)};
    endfunction

    function automatic int signed_step(input logic up, input logic [4:0] amount);
        return up ? int'(amount) : -int'(amount);
    endfunction

    // Recover and the forced refresh are asked for in the case below and taken after it.
    logic go_recover, recover_up, second_on, go_refresh;

    always_comb begin
        go_recover           = 1'b0;
        recover_up           = 1'b0;
        go_refresh           = 1'b0;
        state_next           = state;
        coarse_next          = coarse_count;
        fine_next            = fine_count;
        step_next            = step;
        up_next              = up_last;
        reversals_next       = reversals;
        pace_next            = pace;
        soft_cycles_next     = soft_cycles;
        soft_increment_next  = soft_increment;
        integrate_phase_next = integrate_phase;
        released_next        = released;
        release_due_next     = release_due;
        refresh_count_next   = refresh_count;
        refresh_due_next     = refresh_due;
        disagree_count_next  = disagrees ? 2'(disagree_count + (disagree_count != '1)) : '0;
        recover_age_next     = recover_age;
        recover_dir_next     = recover_dir;
        blank_next           = (blank != 0) ? blank - 1'b1 : blank;
        fine_p_next          = 1'b0;
        arm_next             = released;
        rst_x_next           = !released;

        case (state)
            OFF: begin
                if (enabled) state_next = SOFT_START;
            end

            // Paced ramp, slow enough that the code exceeds a light load by little when VREG
            // first passes VREF. A heavy load keeps cmp high past the light-load crossing time,
            // and the increment then doubles every ACCEL_EVERY cycles.
            SOFT_START: begin
                if (!cmp) begin
                    if (coarse_count == 0) state_next = SETTLE;
                    else state_next = SEARCH;
                    step_next      = 5'(SETTLE_STEP);
                    up_next        = 1'b0;
                    reversals_next = '0;
                end else begin
                    if (soft_cycles != '1) soft_cycles_next = soft_cycles + 1'b1;
                    if (soft_cycles >= 9'(ACCEL_AFTER) && soft_increment < 5'(ACCEL_MAX) &&
                        (soft_cycles - 9'(ACCEL_AFTER)) % 9'(ACCEL_EVERY) == 9'(ACCEL_EVERY - 1))
                        soft_increment_next = soft_increment << 1;
                    if (pace == 2'(SOFT_PACE - 1)) begin
                        pace_next = '0;
                        {coarse_next, fine_next} = moved(coarse_count, fine_count, int'(soft_increment), 0);
                    end else begin
                        pace_next = pace + 1'b1;
                    end
                end
            end

            // one coarse unit a cycle by cmp, until the first reversal
            SEARCH: begin
                if (cmp || coarse_count == 0) begin
                    state_next     = SETTLE;
                    step_next      = 5'(SETTLE_STEP);
                    up_next        = cmp;
                    reversals_next = '0;
                end else begin
                    coarse_next = coarse_count - 1'b1;
                end
            end

            // Halving tracker on fine; lock after four reversals at a step of one. Once armed, a
            // second segment sends it back to recover. A first segment alone is the tracker's own
            // residue at a light load, which the fine steps take over: sent back to recover, it
            // moved the code by two coarse units each time and never settled.
            SETTLE: begin
                if (big_excursion) begin
                    go_recover = 1'b1;
                    recover_up = entry_up;
                end else if (force_refresh) begin
                    go_refresh = 1'b1;
                end else begin
                    // By the commands while they point one way, so that a first segment's own
                    // ripple on cmp does not halve the step. A command that holds its direction
                    // doubles the step again, up to the starting step.
                    if (need_change && step > 1) step_next = step >> 1;
                    else if (!need_change && demand && step < 5'(SETTLE_STEP / 2)) step_next = step << 1;
                    up_next = need_up;
                    {coarse_next, fine_next} = moved(coarse_count, fine_count, signed_step(need_up, step_next), 0);
                    // Lock needs four reversals at a step of one with the proportional path quiet,
                    // or a first segment still carrying part of the load would take the lock.
                    if (any_command) begin
                        reversals_next = '0;
                    end else if (need_change && step == 1) begin
                        reversals_next = reversals + 1'b1;
                        if (reversals == 2'd3) begin
                            state_next           = LOCKED;
                            integrate_phase_next = 1'b0;
                            refresh_count_next   = '0;
                            refresh_due_next     = 1'b0;
                            release_due_next     = 1'b0;
                        end
                    end
                end
            end

            LOCKED: begin
                fine_p_next          = cmp;
                integrate_phase_next = ~integrate_phase;
                if (integrate_phase)
                    {coarse_next, fine_next} = moved(coarse_count, fine_count, cmp ? 1 : -1, 0);
                refresh_count_next = refresh_count + 1'b1;
                if (refresh_count == 7'(REFRESH_CYCLES - 1)) refresh_due_next = 1'b1;

                if (!released) begin
                    // first release, and arm, one cycle after a cmp change with X inside the window
                    if (release_due) begin
                        released_next    = 1'b1;
                        rst_x_next       = 1'b0;
                        arm_next         = 1'b1;
                        release_due_next = 1'b0;
                        blank_next       = 2'(BLANK_CYCLES);
                    end else if (cmp_change && x_inside) begin
                        release_due_next = 1'b1;
                    end
                end else if (big_excursion || agrees) begin
                    go_recover = 1'b1;
                    recover_up = entry_up;
                end else if (force_refresh) begin
                    go_refresh = 1'b1;
                end else if (release_due) begin
                    // the ordinary refresh, one cycle long, skipped while a command is high
                    release_due_next = 1'b0;
                    if (!any_command) begin
                        rst_x_next = 1'b1;
                        blank_next = 2'(BLANK_CYCLES);
                    end
                end else if (refresh_due && cmp_change) begin
                    release_due_next = 1'b1;
                    refresh_due_next = 1'b0;
                end
            end

            // Coarse tracker after a proportional edge. While one second segment is on, the rail is
            // still far out and cmp only sees the segment's own swing, so the code moves by 4 units a
            // cycle in its direction. Otherwise the step doubles while cmp holds until the first
            // reversal, then halves at each reversal; a reversal at one unit hands over to the fine
            // tracker with X released.
            RECOVER: begin
                up_next = second_demand ? src2_s : cmp;
                if (recover_age != '1) recover_age_next = recover_age + 1'b1;
                if ((!up_next && coarse_count == 0) || (up_next && coarse_count == CW'(COARSE_UNITS))) begin
                    // the coarse array is at its end, so the rest is fine's
                    state_next     = SETTLE;
                    step_next      = 5'(SETTLE_STEP);
                    reversals_next = '0;
                    blank_next     = 2'(BLANK_CYCLES);
                end else if (second_demand) begin
                    step_next = 5'(SECOND_STEP);
                    {coarse_next, fine_next} = moved(coarse_count, fine_count, 0, signed_step(up_next, step_next));
                end else if (!reversal) begin
                    if (reversals == 0)
                        step_next = (step >= 5'(RECOVER_MAX / 2)) ? 5'(RECOVER_MAX) : step << 1;
                    {coarse_next, fine_next} = moved(coarse_count, fine_count, 0, signed_step(cmp, step_next));
                end else if (step == 1) begin
                    state_next     = SETTLE;
                    step_next      = 5'(SETTLE_STEP);
                    reversals_next = '0;
                    blank_next     = 2'(BLANK_CYCLES);
                end else begin
                    step_next      = step >> 1;
                    reversals_next = 2'd1;
                    {coarse_next, fine_next} = moved(coarse_count, fine_count, 0, signed_step(cmp, step >> 1));
                end
            end

            default: state_next = OFF;
        endcase

        // entry into recover, in the command's direction, from 4 units when the second segment is on
        second_on = recover_up ? src2_s : snk2_s;
        if (go_recover) begin
            state_next       = RECOVER;
            recover_age_next = '0;
            recover_dir_next = recover_up;
            reversals_next   = '0;
            up_next          = recover_up;
            step_next        = second_on ? 5'd4 : 5'd2;
            fine_p_next      = 1'b0;
            release_due_next = 1'b0;
            refresh_due_next = 1'b0;
            {coarse_next, fine_next} = moved(coarse_count, fine_count, 0, signed_step(recover_up, step_next));
        end

        // one cycle of reset with arm low, so that the switch closes and X is centred at the present VREG
        if (go_refresh) begin
            rst_x_next          = 1'b1;
            arm_next            = 1'b0;
            blank_next          = 2'(BLANK_CYCLES);
            disagree_count_next = '0;
            release_due_next    = 1'b0;
            refresh_due_next    = 1'b0;
            refresh_count_next  = '0;
        end

        // enable low: everything off, X held
        if (!enabled) begin
            state_next          = OFF;
            coarse_next         = '0;
            fine_next           = '0;
            fine_p_next         = 1'b0;
            rst_x_next          = 1'b1;
            arm_next            = 1'b0;
            released_next       = 1'b0;
            release_due_next    = 1'b0;
            refresh_due_next    = 1'b0;
            refresh_count_next  = '0;
            soft_cycles_next    = '0;
            soft_increment_next = 5'd1;
            pace_next           = '0;
            step_next           = '0;
            reversals_next      = '0;
            disagree_count_next = '0;
            blank_next          = '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= OFF;
            coarse_count    <= '0;
            fine_count      <= '0;
            step            <= '0;
            up_last         <= 1'b0;
            reversals       <= '0;
            pace            <= '0;
            soft_cycles     <= '0;
            soft_increment  <= 5'd1;
            integrate_phase <= 1'b0;
            released        <= 1'b0;
            release_due     <= 1'b0;
            refresh_count   <= '0;
            refresh_due     <= 1'b0;
            disagree_count  <= '0;
            blank           <= '0;
            recover_age     <= '0;
            recover_dir     <= 1'b0;
            hold_src2       <= 1'b0;
            hold_snk2       <= 1'b0;
            cmp_last        <= 1'b0;
            fine_p          <= 1'b0;
            rst_x           <= 1'b1;
            arm             <= 1'b0;
            lock            <= 1'b0;
            coarse          <= '0;
            fine            <= '0;
        end else begin
            state           <= state_next;
            coarse_count    <= coarse_next;
            fine_count      <= fine_next;
            step            <= step_next;
            up_last         <= up_next;
            reversals       <= reversals_next;
            pace            <= pace_next;
            soft_cycles     <= soft_cycles_next;
            soft_increment  <= soft_increment_next;
            integrate_phase <= integrate_phase_next;
            released        <= released_next;
            release_due     <= release_due_next;
            refresh_count   <= refresh_count_next;
            refresh_due     <= refresh_due_next;
            disagree_count  <= disagree_count_next;
            blank           <= blank_next;
            recover_age     <= recover_age_next;
            recover_dir     <= recover_dir_next;
            // the second segment opposite to the step held for the first cycles of recover
            hold_src2       <= state_next == RECOVER && recover_age_next < 3'(HOLD_CYCLES) && !recover_dir_next;
            hold_snk2       <= state_next == RECOVER && recover_age_next < 3'(HOLD_CYCLES) && recover_dir_next;
            cmp_last        <= cmp;
            fine_p          <= fine_p_next;
            rst_x           <= rst_x_next;
            arm             <= arm_next;
            lock            <= (state_next == LOCKED);
            // registered thermometer outputs, so that no unit glitches while a count carries
            for (int i = 0; i < COARSE_UNITS; i++) coarse[i] <= (i < int'(coarse_next));
            for (int i = 0; i < FINE_UNITS; i++) fine[i] <= (i < int'(fine_next));
        end
    end

endmodule
