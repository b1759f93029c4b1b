// Reset test of the read controller: every output must be known while rst_n is low and after it rises.
`timescale 1ns / 100ps

module ctrl_reset_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start, single, margin, verify, confirm, b;
    logic [3:0]  addr;
    logic        en, park, rsel, vsel, ckon, busy, done;
    logic [15:0] sel, data, marginal;
    logic [8:0]  count;
    int          unknowns = 0;

    cinfuse_ctrl dut (.*);

    always #20 clk = ~clk;

    // COUNT UNKNOWN OUTPUT BITS
    task automatic check(input string phase);
        logic [63:0] outputs;
        int          found;
        outputs = {en, park, rsel, vsel, ckon, sel, data, count, busy, done, marginal};
        found = 0;
        for (int i = 0; i < 64; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found++;
        if (found != 0)
            $display("unknown output bits %0d %s", found, phase);
        unknowns += found;
    endtask

    initial begin
        // Inputs are left unknown through reset, as from an unpowered pad.
        start = 1'bx;
        single = 1'bx;
        margin = 1'bx;
        verify = 1'bx;
        confirm = 1'bx;
        b = 1'bx;
        addr = 'x;

        // rst_n comes up unknown and falls, as the pad does at power-up.
        #1 rst_n = 1'b0;
        #4 check("at reset, before any clock");
        #200 check("in reset, clock running");

        start = 1'b0;
        single = 1'b0;
        margin = 1'b0;
        verify = 1'b0;
        confirm = 1'b0;
        b = 1'b0;
        addr = 4'd0;
        #15 rst_n = 1'b1;
        #400 check("after reset, idle");

        // A start held through reset must not leave the outputs unknown either.
        start = 1'b1;
        #4000 check("after a read of fuse 0");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
