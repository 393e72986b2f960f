// Coarse/fine controller of the Coprail regulator.
// It keeps one supply code as coarse units (24 fine steps each) plus fine units, mapped onto the
// two arrays with hysteresis, and walks it from the StrongARM decision cmp: a paced soft start, a
// coarse search, a halving tracker to settle, and a PI loop in lock (fine integral every second
// cycle, fine_p proportional). It also times the reset of the LTTC node X and hands the load over
// from the clockless proportional path after a step (recover).
module coprail_ctrl #(
    parameter int COARSE_UNITS = 48,
    parameter int FINE_UNITS = 64,
    parameter int FINE_PER_COARSE = 24,
    parameter int CARRY_AT = 56,
    parameter int BORROW_AT = 7,
    parameter int REFRESH_CYCLES = 128,
    parameter int SOFT_PACE = 3,
    parameter int ACCEL_AFTER = 160,
    parameter int ACCEL_EVERY = 32,
    parameter int ACCEL_MAX = 16,
    parameter int PERSIST_CYCLES = 4,
    parameter int STUCK_CYCLES = 32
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

    state_t        state;
    logic [CW-1:0] coarse_count;
    logic [FW-1:0] fine_count;

    // synchronisers
    logic [1:0] src1_sync, snk1_sync, src2_sync, snk2_sync;
    logic       src1_seen, snk1_seen;
    wire        src1_s = src1_sync[1];
    wire        snk1_s = snk1_sync[1];
    wire        any_prop = src1_s | snk1_s | src2_sync[1] | snk2_sync[1];
    wire        src1_rise = src1_s & ~src1_seen;
    wire        snk1_rise = snk1_s & ~snk1_seen;

    logic       cmp_last;
    wire        cmp_change = cmp ^ cmp_last;

    // tracker
    logic [4:0] step;
    logic       up_last;
    logic [2:0] reversals;
    logic       from_recover;

    // soft start pacing
    logic [1:0] pace;
    logic [8:0] soft_cycles;
    logic [4:0] soft_increment;

    // lock timing
    logic       integrate_phase;
    logic       released;
    logic       release_due;
    logic [6:0] refresh_count;
    logic       refresh_due;
    logic       refresh_pulse;
    logic [5:0] prop_persist;
    logic [5:0] stuck_count;

    // code arithmetic, in fine steps, with the carry hysteresis
    function automatic logic [CW+FW-1:0] moved(input int delta_fine, input int delta_coarse);
        int c, f;
        c = int'(coarse_count) + delta_coarse;
        f = int'(fine_count) + delta_fine;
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

    wire       reversal = (cmp != up_last);
    wire [4:0] settle_step = (reversal && step > 1) ? step >> 1 : step;
    wire [4:0] halved_step = step >> 1;
    wire [4:0] doubled_step = (step >= 4) ? 5'd8 : step << 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            src1_sync <= '0;
            snk1_sync <= '0;
            src2_sync <= '0;
            snk2_sync <= '0;
        end else begin
            src1_sync <= {src1_sync[0], src1};
            snk1_sync <= {snk1_sync[0], snk1};
            src2_sync <= {src2_sync[0], src2};
            snk2_sync <= {snk2_sync[0], snk2};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= OFF;
            coarse_count    <= '0;
            fine_count      <= '0;
            fine_p          <= 1'b0;
            rst_x           <= 1'b1;
            arm             <= 1'b0;
            cmp_last        <= 1'b0;
            step            <= '0;
            up_last         <= 1'b0;
            reversals       <= '0;
            from_recover    <= 1'b0;
            pace            <= '0;
            soft_cycles     <= '0;
            soft_increment  <= 5'd1;
            integrate_phase <= 1'b0;
            released        <= 1'b0;
            release_due     <= 1'b0;
            refresh_count   <= '0;
            refresh_due     <= 1'b0;
            refresh_pulse   <= 1'b0;
            prop_persist    <= '0;
            stuck_count     <= '0;
            src1_seen       <= 1'b0;
            snk1_seen       <= 1'b0;
        end else if (!en) begin
            state          <= OFF;
            coarse_count   <= '0;
            fine_count     <= '0;
            fine_p         <= 1'b0;
            rst_x          <= 1'b1;
            arm            <= 1'b0;
            released       <= 1'b0;
            release_due    <= 1'b0;
            refresh_pulse  <= 1'b0;
            from_recover   <= 1'b0;
            soft_cycles    <= '0;
            soft_increment <= 5'd1;
            pace           <= '0;
            cmp_last       <= cmp;
            src1_seen      <= src1_s;
            snk1_seen      <= snk1_s;
        end else begin
            cmp_last  <= cmp;
            src1_seen <= src1_s;
            snk1_seen <= snk1_s;

            case (state)
                OFF: begin
                    state <= SOFT_START;
                end

                // Paced ramp. The pace is kept slow for light loads so that the code exceeds the
                // load by little when VREG first passes VREF; a heavy load that keeps cmp high past
                // the light-load crossing time gets a doubling increment instead.
                SOFT_START: begin
                    if (!cmp) begin
                        if (coarse_count == 0) begin
                            state <= SETTLE;
                            step  <= 5'd12;
                            up_last <= 1'b0;
                            reversals <= '0;
                        end else begin
                            state <= SEARCH;
                        end
                    end else begin
                        if (soft_cycles != '1) soft_cycles <= soft_cycles + 1'b1;
                        if (soft_cycles >= ACCEL_AFTER &&
                            ((soft_cycles - ACCEL_AFTER) % ACCEL_EVERY) == ACCEL_EVERY - 1 &&
                            soft_increment < ACCEL_MAX)
                            soft_increment <= soft_increment << 1;
                        if (pace == SOFT_PACE - 1) begin
                            pace <= '0;
                            {coarse_count, fine_count} <= moved(int'(soft_increment), 0);
                        end else begin
                            pace <= pace + 1'b1;
                        end
                    end
                end

                // One coarse unit a cycle by cmp, until the first reversal.
                SEARCH: begin
                    if (!cmp && coarse_count == 0) begin
                        state     <= SETTLE;
                        step      <= 5'd12;
                        up_last   <= 1'b0;
                        reversals <= '0;
                    end else if (!cmp) begin
                        coarse_count <= coarse_count - 1'b1;
                        up_last      <= 1'b0;
                        state        <= SETTLE;
                        step         <= 5'd12;
                        reversals    <= '0;
                    end else begin
                        if (coarse_count < COARSE_UNITS) coarse_count <= coarse_count + 1'b1;
                        up_last <= 1'b1;
                    end
                end

                // Halving tracker on fine. Lock after four reversals at a step of one.
                SETTLE: begin
                    step <= settle_step;
                    if (reversal && step == 1) reversals <= reversals + 1'b1;
                    up_last <= cmp;
                    {coarse_count, fine_count} <= moved(cmp ? int'(settle_step) : -int'(settle_step), 0);
                    if (arm && any_prop) prop_persist <= prop_persist + 1'b1;
                    else prop_persist <= '0;

                    // A proportional command that stays on means a new load step: hand it
                    // back to the coarse tracker, which is far faster than single fine steps.
                    if (arm && prop_persist >= PERSIST_CYCLES - 1 && any_prop) begin
                        state        <= RECOVER;
                        up_last      <= src1_s | src2_sync[1];
                        step         <= 5'd2;
                        prop_persist <= '0;
                        {coarse_count, fine_count} <= moved(0, (src1_s | src2_sync[1]) ? 2 : -2);
                    end else if (reversal && step == 1 && reversals == 3) begin
                        state           <= LOCKED;
                        integrate_phase <= 1'b0;
                        refresh_count   <= '0;
                        refresh_due     <= 1'b0;
                        stuck_count     <= '0;
                        release_due     <= 1'b0;
                    end
                end

                LOCKED: begin
                    fine_p <= cmp;
                    integrate_phase <= ~integrate_phase;
                    if (integrate_phase) begin
                        {coarse_count, fine_count} <= moved(cmp ? 1 : -1, 0);
                    end

                    // first release of X, one cycle after a cmp change
                    if (!released) begin
                        if (release_due) begin
                            rst_x    <= 1'b0;
                            arm      <= 1'b1;
                            released <= 1'b1;
                            release_due <= 1'b0;
                        end else if (cmp_change) begin
                            release_due <= 1'b1;
                        end
                    end else begin
                        // refresh, one cycle long, one cycle after a cmp change
                        if (refresh_pulse) begin
                            rst_x         <= 1'b0;
                            refresh_pulse <= 1'b0;
                        end else if (release_due) begin
                            release_due <= 1'b0;
                            if (!any_prop || stuck_count >= STUCK_CYCLES - 1) begin
                                rst_x         <= 1'b1;
                                refresh_pulse <= 1'b1;
                                stuck_count   <= '0;
                            end
                        end else if (refresh_due && cmp_change) begin
                            release_due <= 1'b1;
                            refresh_due <= 1'b0;
                        end

                        if (refresh_count == 7'(REFRESH_CYCLES - 1)) refresh_due <= 1'b1;
                        refresh_count <= refresh_count + 1'b1;

                        // A command that stays on while cmp keeps changing means X was centred
                        // off VREF: re-centre it at the next change despite the skip rule.
                        if (any_prop && !refresh_pulse) begin
                            if (stuck_count != '1) stuck_count <= stuck_count + 1'b1;
                            if (stuck_count >= STUCK_CYCLES - 1) refresh_due <= 1'b1;
                        end else if (!any_prop) begin
                            stuck_count <= '0;
                        end

                        if ((src1_rise || snk1_rise) && stuck_count < STUCK_CYCLES - 1) begin
                            state        <= RECOVER;
                            fine_p       <= 1'b0;
                            up_last      <= src1_rise;
                            step         <= 5'd2;
                            {coarse_count, fine_count} <= moved(0, src1_rise ? 2 : -2);
                            release_due  <= 1'b0;
                            refresh_due  <= 1'b0;
                            refresh_pulse <= 1'b0;
                            rst_x        <= 1'b0;
                        end
                    end
                end

                // Coarse tracker after a proportional edge: doubling while cmp holds, halving at
                // each reversal, then the fine tracker with X kept released.
                RECOVER: begin
                    fine_p <= 1'b0;
                    if (reversal) begin
                        if (step == 1) begin
                            state        <= SETTLE;
                            step         <= 5'd12;
                            reversals    <= '0;
                            from_recover <= 1'b1;
                            prop_persist <= '0;
                            up_last      <= cmp;
                        end else begin
                            step    <= step >> 1;
                            up_last <= cmp;
                            {coarse_count, fine_count} <= moved(0, cmp ? int'(halved_step) : -int'(halved_step));
                        end
                    end else begin
                        step <= doubled_step;
                        {coarse_count, fine_count} <= moved(0, cmp ? int'(doubled_step) : -int'(doubled_step));
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // thermometer outputs
    always_comb begin
        for (int i = 0; i < COARSE_UNITS; i++) coarse[i] = (i < int'(coarse_count));
        for (int i = 0; i < FINE_UNITS; i++) fine[i] = (i < int'(fine_count));
    end

    assign lock = (state == LOCKED);

endmodule
