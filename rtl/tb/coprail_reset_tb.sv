`timescale 1ns / 1ps
// Reset test of the controller: every output bit known from rst_n on
module coprail_reset_tb;

    logic clk = 1'b0, rst_n = 1'b1, en = 1'b0;
    logic cmp = 1'b0, in_range = 1'b1;
    logic src1 = 1'b0, src2 = 1'b0, snk1 = 1'b0, snk2 = 1'b0;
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

    // every output bit, coarse[0] first
    localparam int BITS = 48 + 64 + 6;
    wire [BITS-1:0] outputs = {lock, hold_snk2, hold_src2, arm, rst_x, fine_p, fine, coarse};
    logic [BITS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample();
        samples++;
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    function automatic string bit_name(input int i);
        if (i < 48) return $sformatf("coarse[%0d]", i);
        if (i < 112) return $sformatf("fine[%0d]", i - 48);
        case (i - 112)
            0:       return "fine_p";
            1:       return "rst_x";
            2:       return "arm";
            3:       return "hold_src2";
            4:       return "hold_snk2";
            default: return "lock";
        endcase
    endfunction

    // cmp from a fixed-seed LFSR once enabled
    logic [15:0] lfsr = 16'hace1;

    initial begin
        int count;

        // asynchronous: known before the first clock edge
        #0.5 rst_n = 1'b0;
        #0.5 sample();
        repeat (4) begin
            @(negedge clk);
            sample();
        end

        // out of reset with enable low, then enabled through soft start and search
        rst_n = 1'b1;
        repeat (10) begin
            @(negedge clk);
            sample();
        end
        en = 1'b1;
        repeat (400) begin
            @(negedge clk);
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cmp = lfsr[0];
            in_range = lfsr[1] | lfsr[2];
            sample();
        end

        count = 0;
        for (int i = 0; i < BITS; i++)
            if (unknown[i]) begin
                count++;
                $display("FAIL unknown or floating output %s", bit_name(i));
            end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
