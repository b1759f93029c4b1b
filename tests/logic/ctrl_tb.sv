// Self-checking bench of the read controller around the behavioural loop.
`timescale 1ns / 100ps

module ctrl_tb;

    // SPECIFICATION
    // The thresholds stay in the bench. The phase lengths come from the controller.
    localparam int  POWERUP_THRESHOLD = 13;
    localparam int  MARGIN_THRESHOLD  = 102;
    localparam real PACKET            = 2.5;
    localparam real DENSITY_SLACK     = 1.5;   // counts, from the loop state at the window edges

    localparam logic POWERUP = 1'b0, MARGIN = 1'b1;
    localparam logic COLUMN  = 1'b0, SINGLE = 1'b1;

    // SIGNALS
    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic        single = 1'b0;
    logic        margin = 1'b0;
    logic [3:0]  addr = '0;
    logic        b, loop_b;
    logic        en, park, busy, done;
    logic [15:0] sel, data;
    logic [8:0]  count;

    logic        forcing = 1'b0;
    logic        forced_b = 1'b0;
    int          forced_ones [16];

    logic [15:0] data_expected = '0;
    logic [8:0]  count_expected = '0;
    logic        done_expected = 1'b0;
    logic [6:0]  reported = '0;            // signals already failed in this read
    int          cycle = 0;
    int          failures = 0;

    cinfuse_ctrl dut (.*);
    loop_model loop (.clk, .en, .park, .sel, .b(loop_b));

    assign b = forcing ? forced_b : loop_b;

    always #20 clk = ~clk;

    always @(posedge clk)
        cycle++;

    // FAILURE REPORTS
    task automatic fail(input string reason);
        failures++;
        $display("FAIL cycle %0d: %s", cycle, reason);
    endtask

    // A signal that goes wrong in a read is reported at its first wrong cycle only.
    task automatic fail_once(input int signal, input string reason);
        if (!reported[signal]) begin
            reported[signal] = 1'b1;
            fail(reason);
        end
    endtask

    // OUTPUT CHECKS
    // data and count are taken over from the controller after a mismatch, so a wrong bit
    // fails once and later reads are still judged.
    task automatic check_outputs(input string where, input logic en_expected, input logic park_expected,
                                 input logic [15:0] sel_expected, input logic busy_expected);
        if (en !== en_expected)
            fail_once(0, $sformatf("%s: en %b, expected %b", where, en, en_expected));
        if (park !== park_expected)
            fail_once(1, $sformatf("%s: park %b, expected %b", where, park, park_expected));
        if (sel !== sel_expected)
            fail_once(2, $sformatf("%s: sel %h, expected %h", where, sel, sel_expected));
        if (busy !== busy_expected)
            fail_once(3, $sformatf("%s: busy %b, expected %b", where, busy, busy_expected));
        if (done !== done_expected)
            fail_once(4, $sformatf("%s: done %b, expected %b", where, done, done_expected));
        if (data !== data_expected) begin
            fail($sformatf("%s: data %h, expected %h", where, data, data_expected));
            data_expected = data;
        end
        if (count !== count_expected) begin
            fail($sformatf("%s: count %0d, expected %0d", where, count, count_expected));
            count_expected = count;
        end
    endtask

    task automatic check_fuse(input string where, input int fuse, input int ones, input int threshold);
        if (count !== 9'(ones)) begin
            fail($sformatf("%s: fuse %0d counted %0d, expected %0d", where, fuse, count, ones));
            count_expected = count;
        end
        if (data[fuse] !== data_expected[fuse]) begin
            fail($sformatf("%s: fuse %0d with %0d ones of threshold %0d reads %b, expected %b",
                           where, fuse, ones, threshold, data[fuse], data_expected[fuse]));
            data_expected[fuse] = data[fuse];
        end
    endtask

    // Each unknown output bit after reset counts as one failure.
    task automatic check_known(input string where);
        logic [44:0] outputs;
        int          unknown;
        outputs = {en, park, sel, data, count, busy, done};
        unknown = 0;
        for (int i = 0; i < 45; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        if (unknown != 0) begin
            $display("FAIL cycle %0d: %s: %0d unknown output bits", cycle, where, unknown);
            failures += unknown;
        end
    endtask

    // SELECT RULE
    always @(negedge clk) begin
        if ((sel & (sel - 16'd1)) !== 16'd0)
            fail_once(5, $sformatf("sel %h is neither one-hot nor zero", sel));
        if (sel !== 16'd0 && en !== 1'b1)
            fail_once(6, $sformatf("sel %h while en is %b", sel, en));
    end

    // RESET
    task automatic apply_reset(input string where, input int cycles);
        reported = '0;
        rst_n = 1'b0;
        data_expected = '0;
        count_expected = '0;
        done_expected = 1'b0;

        #1 check_outputs(where, 1'b0, 1'b1, 16'd0, 1'b0);
        repeat (cycles) begin
            @(negedge clk);
            check_outputs(where, 1'b0, 1'b1, 16'd0, 1'b0);
        end
        check_known(where);

        start = 1'b0;
        #5 rst_n = 1'b1;
    endtask

    // ONE READ
    // Edge t = 0 is the rising edge that raises busy, two edges after the synchroniser
    // first samples start. Every falling edge is checked from three cycles before start
    // to tail cycles after the read. An abort of zero or more pulls rst_n low in the
    // middle of that cycle and ends the read.
    task automatic read(input logic margin_read, input logic single_read, input logic [3:0] last,
                        input logic force_bits = 1'b0, input logic hold_start = 1'b0,
                        input int tail = 4, input int abort = -1);
        string       name;
        int          first, fuses, length, threshold, settle, park_cycles, free, period, total;
        int          ones, seen, fuse, ended, offset, window;
        real         predicted;
        logic [15:0] sel_expected;
        logic        park_expected, active;

        first = single_read ? last : 0;
        fuses = single_read ? 1 : last + 1;
        length = margin_read ? dut.MARGIN_LENGTH : dut.POWERUP_LENGTH;
        threshold = margin_read ? MARGIN_THRESHOLD : POWERUP_THRESHOLD;
        settle = dut.SETTLE_CYCLES;
        park_cycles = dut.PARK_CYCLES;
        free = dut.FREE_CYCLES;
        period = park_cycles + free + length;
        total = settle + fuses * period;

        name = margin_read ? "margin" : "power-up";
        if (single_read)
            name = $sformatf("%s single read of fuse %0d", name, last);
        else
            name = $sformatf("%s read of fuses 0 to %0d", name, last);
        if (force_bits)
            name = {name, " with forced bits"};
        reported = '0;

        for (int i = 0; i < 3; i++) begin
            @(negedge clk);
            check_outputs({name, ", idle before start"}, 1'b0, 1'b1, 16'd0, 1'b0);
        end

        single = single_read;
        addr = last;
        margin = margin_read;
        start = 1'b1;
        forcing = force_bits;
        seen = 0;

        for (int t = -2; t <= total + tail; t++) begin
            // counted window position of edge t, or -1
            window = -1;
            if (t > settle && t <= total) begin
                fuse = first + (t - settle - 1) / period;
                offset = (t - settle - 1) % period - park_cycles - free;
                if (offset >= 0)
                    window = offset;
            end

            // The forced ones sit in the middle of the window with ones outside it, so a
            // window shifted either way counts one more.
            if (force_bits) begin
                forced_b = 1'b1;
                if (window >= 0) begin
                    ones = forced_ones[fuse];
                    offset = window - (length - ones) / 2;
                    forced_b = offset >= 0 && offset < ones;
                end
            end

            @(posedge clk);

            if (window >= 0)
                seen += b;

            // fuse ends at this edge
            ended = -1;
            if (window == length - 1) begin
                ended = fuse;
                count_expected = 9'(seen);
                data_expected[fuse] = seen < threshold;
                if (force_bits && seen != forced_ones[fuse])
                    fail($sformatf("%s: bench forced %0d ones on fuse %0d and counted %0d",
                                   name, forced_ones[fuse], fuse, seen));
                if (!force_bits) begin
                    predicted = length / (PACKET * loop.ratio[fuse]);
                    if (predicted > length)
                        predicted = length;
                    if (seen < predicted - DENSITY_SLACK || seen > predicted + DENSITY_SLACK)
                        fail($sformatf("%s: fuse %0d of ratio %.3f gave %0d ones, the loop predicts %.1f",
                                       name, fuse, loop.ratio[fuse], seen, predicted));
                    if ((predicted < threshold - 2 && !data_expected[fuse]) ||
                        (predicted > threshold + 2 && data_expected[fuse]))
                        fail($sformatf("%s: fuse %0d of ratio %.3f reads %b", name, fuse,
                                       loop.ratio[fuse], data_expected[fuse]));
                end
            end

            if (t == 0)
                done_expected = 1'b0;
            if (t == total)
                done_expected = 1'b1;
            if (t == 0 && !hold_start)
                start = 1'b0;

            // expected phase after edge t
            active = t >= 0 && t < total;
            park_expected = 1'b1;
            sel_expected = '0;
            if (active && t >= settle && (t - settle) % period >= park_cycles) begin
                park_expected = 1'b0;
                sel_expected = 16'd1 << (first + (t - settle) / period);
            end

            @(negedge clk);
            if (ended >= 0) begin
                check_fuse(name, ended, seen, threshold);
                seen = 0;
            end
            check_outputs($sformatf("%s, t %0d", name, t), active, park_expected, sel_expected, active);

            if (abort >= 0 && t == abort) begin
                #7 apply_reset($sformatf("%s, reset at t %0d", name, t), 3);
                break;
            end
        end

        start = 1'b0;
        forcing = 1'b0;
    endtask

    // FUSE COLUMN
    initial begin
        loop.ratio[0]  = 0.1;
        loop.ratio[1]  = 10.0;
        loop.ratio[2]  = 0.9;
        loop.ratio[3]  = 1.1;
        loop.ratio[4]  = 1.0e6;
        loop.ratio[5]  = 0.95;
        loop.ratio[6]  = 1.05;
        loop.ratio[7]  = 0.1;
        loop.ratio[8]  = 0.8;
        loop.ratio[9]  = 1.25;
        loop.ratio[10] = 10.0;
        loop.ratio[11] = 0.1;
        loop.ratio[12] = 1.2;
        loop.ratio[13] = 0.85;
        loop.ratio[14] = 1.0e6;
        loop.ratio[15] = 0.6;
    end

    // Fuses 0 to 5 count the threshold, one below it twice, the threshold again,
    // none and every cycle. The thresholds are typed, not taken from the design.
    task automatic force_threshold_counts(input int threshold, input int length);
        forced_ones[0] = threshold;
        forced_ones[1] = threshold - 1;
        forced_ones[2] = threshold - 1;
        forced_ones[3] = threshold;
        forced_ones[4] = 0;
        forced_ones[5] = length;
    endtask

    // SEQUENCE
    initial begin
        for (int i = 0; i < 16; i++)
            forced_ones[i] = 0;

        #5 apply_reset("power-on reset", 4);

        // reads through the loop
        read(POWERUP, COLUMN, 15);
        read(MARGIN,  SINGLE, 2);
        read(MARGIN,  SINGLE, 3);
        read(POWERUP, SINGLE, 15);
        read(POWERUP, SINGLE, 0);
        read(POWERUP, COLUMN, 6);
        read(MARGIN,  COLUMN, 1);
        read(POWERUP, COLUMN, 0);

        // start held high through the read and long after it
        read(POWERUP, SINGLE, 9, .hold_start(1'b1), .tail(120));

        // reset in the counted window of fuse 4, then a new read
        read(POWERUP, COLUMN, 15, .tail(0),
             .abort(dut.SETTLE_CYCLES + 4 * (dut.PARK_CYCLES + dut.FREE_CYCLES + dut.POWERUP_LENGTH)
                    + dut.PARK_CYCLES + dut.FREE_CYCLES + 10));
        read(POWERUP, COLUMN, 9);

        // counts at and below each threshold in both orders, and the ends of the range
        force_threshold_counts(13, 32);
        read(POWERUP, COLUMN, 5, .force_bits(1'b1));
        force_threshold_counts(102, 256);
        read(MARGIN, COLUMN, 5, .force_bits(1'b1));

        forced_ones[11] = 12;
        read(POWERUP, SINGLE, 11, .force_bits(1'b1));
        forced_ones[11] = 101;
        read(MARGIN, SINGLE, 11, .force_bits(1'b1));
        forced_ones[11] = 13;
        read(POWERUP, SINGLE, 11, .force_bits(1'b1));

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
