// d_cosim wrapper for whole-circuit runs.
// ngspice's Verilator shim handles ports of up to 32 bits, and vlnggen may reorder ports, so the
// outputs go as four vectors of one C type whose declaration order is also their alphabetical order.
module coprail_cosim (
    input  logic [8:0]  ins,
    output logic [31:0] outs_a,
    output logic [31:0] outs_b,
    output logic [31:0] outs_c,
    output logic [19:0] outs_d
);
    logic [47:0] coarse;
    logic [63:0] fine;
    logic        fine_p, rst_x, arm, lock;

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
        .lock    (lock)
    );

`ifdef COPRAIL_TRACE
    // state changes on stdout with the cycle count, for debugging whole-circuit runs
    logic [2:0]  state_seen = '0;
    logic [15:0] cycle = '0;
    always @(posedge ins[0]) begin
        cycle <= cycle + 1'b1;
        if (ctrl.state != state_seen) begin
            $display("ctrl: cycle %0d state %0d coarse %0d fine %0d", cycle, ctrl.state, ctrl.coarse_count, ctrl.fine_count);
            $fflush;
        end
        state_seen <= ctrl.state;
    end
`endif

    // bit 0 of the whole 116-bit word is coarse[0]
    assign {outs_d, outs_c, outs_b, outs_a} = {lock, arm, rst_x, fine_p, fine, coarse};
endmodule
