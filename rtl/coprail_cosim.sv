// d_cosim wrapper for whole-circuit runs.
// ngspice's Verilator shim handles ports of up to 32 bits, and vlnggen may reorder ports, so the
// outputs go as four vectors of one C type whose declaration order is also their alphabetical order.
module coprail_cosim (
    input  logic [8:0]  ins,
    output logic [31:0] outs_a,
    output logic [31:0] outs_b,
    output logic [31:0] outs_c,
    output logic [21:0] outs_d
);
    logic [47:0] coarse;
    logic [63:0] fine;
    logic        fine_p, rst_x, arm, hold_src2, hold_snk2, lock;

    coprail_ctrl ctrl (
        .clk     (ins[0]),
        .rst_n   (ins[1]),
        .en      (ins[2]),
        .cmp     (ins[3]),
        .in_range(ins[4]),
        .src1    (ins[5]),
        .src2    (ins[6]),
        .snk1    (ins[7]),
        .snk2    (ins[8]),
        .coarse  (coarse),
        .fine    (fine),
        .fine_p  (fine_p),
        .rst_x   (rst_x),
        .arm     (arm),
        .hold_src2(hold_src2),
        .hold_snk2(hold_snk2),
        .lock    (lock)
    );

`ifdef COPRAIL_TRACE
    // state changes on stdout with the cycle count, and the values that the controller sees in
    // every cycle with a command, a reset of X or a pending refresh, for debugging whole-circuit runs
    logic [2:0]  state_seen = '0;
    logic [15:0] cycle = '0;
    always @(posedge ins[0]) begin
        cycle <= cycle + 1'b1;
        if (ctrl.state != state_seen) begin
            $display("ctrl: cycle %0d state %0d coarse %0d fine %0d", cycle, ctrl.state, ctrl.coarse_count, ctrl.fine_count);
            $fflush;
        end
        if (ctrl.released && (ctrl.any_command || ctrl.rst_x || ctrl.release_due)) begin
            $display("cyc: %0d rel %0d en %0d st %0d cmp %0d src %0d%0d snk %0d%0d hold %0d%0d rst_x %0d arm %0d due %0d/%0d dis %0d blank %0d code %0d/%0d",
                     cycle, ctrl.released, ctrl.enabled, ctrl.state, ctrl.cmp, ctrl.src1_s, ctrl.src2_s, ctrl.snk1_s, ctrl.snk2_s,
                     ctrl.hold_src2, ctrl.hold_snk2, ctrl.rst_x, ctrl.arm, ctrl.refresh_due, ctrl.release_due, ctrl.disagree_count,
                     ctrl.blank, ctrl.coarse_count, ctrl.fine_count);
            $fflush;
        end
        state_seen <= ctrl.state;
    end
`endif

    // bit 0 of the whole 118-bit word is coarse[0]
    assign {outs_d, outs_c, outs_b, outs_a} = {lock, hold_snk2, hold_src2, arm, rst_x, fine_p, fine, coarse};
endmodule
