// Self-checking bench of the read controller around the behavioural loop.
`timescale 1ns / 100ps

module ctrl_tb;

    // SPECIFICATION
    // The thresholds and bands stay in the bench. The phase lengths come from the controller.
    localparam int  POWERUP_THRESHOLD = 13;
    localparam int  MARGIN_THRESHOLD  = 102;
    localparam int  POWERUP_BAND      = 2;     // marginal counts either side of the threshold
    localparam int  MARGIN_BAND       = 4;
    localparam int  LONGEST_READ      = 39 + 16 * (53 + 277);   // power-up column, every fuse re-read
    localparam real PACKET            = 2.5;
    localparam real VERIFY_SCALE      = 0.5;   // R_ref over R_ver
    localparam real DENSITY_SLACK     = 1.5;   // counts, from the loop state at the window edges

    localparam logic POWERUP = 1'b0, MARGIN = 1'b1;
    localparam logic COLUMN  = 1'b0, SINGLE = 1'b1;

    // SIGNALS
    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic        single = 1'b0;
    logic        margin = 1'b0;
    logic        verify = 1'b0;
    logic        confirm = 1'b0;
    logic [3:0]  addr = '0;
    logic        b, loop_b;
    logic        en, park, rsel, vsel, ckon, busy, done;
    logic [15:0] sel, data, marginal;
    logic [8:0]  count;

    logic        forcing = 1'b0;
    logic        forced_b = 1'b0;
    int          forced_ones [16];
    int          forced_reread [16];

    logic [15:0] data_expected = '0;
    logic [15:0] marginal_expected = '0;
    logic [8:0]  count_expected = '0;
    logic        done_expected = 1'b0;
    logic        rsel_expected = 1'b1;
    logic        vsel_expected = 1'b0;
    logic [10:0] reported = '0;            // signals already failed in this read
    int          since_start = 3;          // rising edges since start was last sampled high
    int          cycle = 0;
    int          failures = 0;

    cinfuse_ctrl dut (.*);
    loop_model loop (.clk, .en, .park, .rsel, .vsel, .sel, .b(loop_b));

    assign b = forcing ? forced_b : loop_b;

    always #20 clk = ~clk;

    always @(posedge clk)
        cycle++;

    // The synchroniser holds start for three rising edges after it falls.
    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1)
            since_start <= 3;
        else if (start === 1'b1)
            since_start <= 0;
        else if (since_start < 3)
            since_start <= since_start + 1;
    end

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
    // data, marginal and count are taken over from the controller after a mismatch, so a
    // wrong bit fails once and later reads are still judged.
    task automatic check_outputs(input string where, input logic en_expected, input logic park_expected,
                                 input logic [15:0] sel_expected, input logic busy_expected);
        logic ckon_expected;
        ckon_expected = rst_n !== 1'b1 || start === 1'b1 || busy_expected || since_start < 3;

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
        if (rsel !== rsel_expected)
            fail_once(7, $sformatf("%s: rsel %b, expected %b", where, rsel, rsel_expected));
        if (vsel !== vsel_expected)
            fail_once(8, $sformatf("%s: vsel %b, expected %b", where, vsel, vsel_expected));
        if (ckon !== ckon_expected)
            fail_once(9, $sformatf("%s: ckon %b, expected %b", where, ckon, ckon_expected));
        if (data !== data_expected) begin
            fail($sformatf("%s: data %h, expected %h", where, data, data_expected));
            data_expected = data;
        end
        if (marginal !== marginal_expected) begin
            fail($sformatf("%s: marginal %h, expected %h", where, marginal, marginal_expected));
            marginal_expected = marginal;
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
        if (marginal[fuse] !== marginal_expected[fuse]) begin
            fail($sformatf("%s: fuse %0d with %0d ones of threshold %0d flags marginal %b, expected %b",
                           where, fuse, ones, threshold, marginal[fuse], marginal_expected[fuse]));
            marginal_expected[fuse] = marginal[fuse];
        end
    endtask

    // Each unknown output bit after reset counts as one failure.
    task automatic check_known(input string where);
        logic [63:0] outputs;
        int          unknown;
        outputs = {en, park, rsel, vsel, ckon, sel, data, count, busy, done, marginal};
        unknown = 0;
        for (int i = 0; i < 64; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        if (unknown != 0) begin
            $display("FAIL cycle %0d: %s: %0d unknown output bits", cycle, where, unknown);
            failures += unknown;
        end
    endtask

    // SELECT RULES
    always @(negedge clk) begin
        if ((sel & (sel - 16'd1)) !== 16'd0)
            fail_once(5, $sformatf("sel %h is neither one-hot nor zero", sel));
        if (sel !== 16'd0 && en !== 1'b1)
            fail_once(6, $sformatf("sel %h while en is %b", sel, en));
        if (rst_n === 1'b1 && rsel === vsel)
            fail_once(10, $sformatf("rsel %b and vsel %b select no single reference leg", rsel, vsel));
    end

    // RESET
    task automatic apply_reset(input string where, input int cycles);
        reported = '0;
        rst_n = 1'b0;
        data_expected = '0;
        marginal_expected = '0;
        count_expected = '0;
        done_expected = 1'b0;
        rsel_expected = 1'b1;
        vsel_expected = 1'b0;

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
    // to tail cycles after the read. A fuse takes one segment, or two when confirm
    // re-reads it, and each segment opens with its park cycle on the edge that ended the
    // one before. The bench decides every re-read from its own count of the steered bits.
    //
    // Events: abort pulls rst_n low in the middle of cycle t and ends the read, change_at
    // inverts verify and confirm after edge t, and reread_start and reread_abort pulse
    // start or reset that many cycles after the first re-read opens.
    task automatic read(input logic margin_read, input logic single_read, input logic [3:0] last,
                        input logic verify_read = 1'b0, input logic confirm_read = 1'b0,
                        input logic force_bits = 1'b0, input logic hold_start = 1'b0,
                        input int tail = 4, input int abort = -1, input int change_at = -1,
                        input int reread_start = -1, input int reread_abort = -1,
                        input int min_rereads = 0, input int cycles_expected = -1);
        string       name;
        int          settle, park_cycles, free, limit;
        int          fuse, segment, length, threshold, band, ones, seen, offset, window;
        int          finish, first_reread, rereads, ended_fuse, ended_ones, ended_threshold;
        real         predicted;
        logic        reread, near, ended, aborted;
        logic [15:0] sel_expected;
        logic        park_expected, active;

        settle = dut.SETTLE_CYCLES;
        park_cycles = dut.PARK_CYCLES;
        free = dut.FREE_CYCLES;
        limit = settle + 32 * (park_cycles + free + dut.MARGIN_LENGTH);

        name = margin_read ? "margin" : "power-up";
        if (single_read)
            name = $sformatf("%s single read of fuse %0d", name, last);
        else
            name = $sformatf("%s read of fuses 0 to %0d", name, last);
        if (verify_read)
            name = {name, " in verify"};
        if (confirm_read)
            name = {name, " with confirm"};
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
        verify = verify_read;
        confirm = confirm_read;
        start = 1'b1;
        forcing = force_bits;

        fuse = single_read ? last : 0;
        segment = settle;
        reread = 1'b0;
        seen = 0;
        finish = -1;
        first_reread = -1;
        rereads = 0;
        aborted = 1'b0;

        for (int t = -2; finish < 0 || t <= finish + tail; t++) begin
            if (t > limit) begin
                fail($sformatf("%s: no end after %0d cycles", name, limit));
                break;
            end

            length = margin_read || reread ? dut.MARGIN_LENGTH : dut.POWERUP_LENGTH;
            threshold = margin_read || reread ? MARGIN_THRESHOLD : POWERUP_THRESHOLD;
            band = margin_read || reread ? MARGIN_BAND : POWERUP_BAND;

            // counted window position of edge t, or -1
            window = -1;
            if (finish < 0 && t > segment) begin
                offset = t - segment - 1 - park_cycles - free;
                if (offset >= 0 && offset < length)
                    window = offset;
            end

            // The forced ones sit in the middle of the window with ones outside it, so a
            // window shifted either way counts one more.
            if (force_bits) begin
                forced_b = 1'b1;
                if (window >= 0) begin
                    ones = reread ? forced_reread[fuse] : forced_ones[fuse];
                    offset = window - (length - ones) / 2;
                    forced_b = offset >= 0 && offset < ones;
                end
            end

            @(posedge clk);

            if (window >= 0)
                seen += b;

            // segment ends at this edge
            ended = 1'b0;
            if (window == length - 1) begin
                ones = reread ? forced_reread[fuse] : forced_ones[fuse];
                if (force_bits && seen != ones)
                    fail($sformatf("%s: bench forced %0d ones on fuse %0d and counted %0d",
                                   name, ones, fuse, seen));
                if (!force_bits) begin
                    predicted = length / (PACKET * loop.ratio[fuse] * (verify_read ? VERIFY_SCALE : 1.0));
                    if (predicted > length)
                        predicted = length;
                    if (seen < predicted - DENSITY_SLACK || seen > predicted + DENSITY_SLACK)
                        fail($sformatf("%s: fuse %0d of ratio %.3f gave %0d ones, the loop predicts %.1f",
                                       name, fuse, loop.ratio[fuse], seen, predicted));
                    if ((predicted < threshold - 2 && seen >= threshold) ||
                        (predicted > threshold + 2 && seen < threshold))
                        fail($sformatf("%s: fuse %0d of ratio %.3f counted %0d of threshold %0d",
                                       name, fuse, loop.ratio[fuse], seen, threshold));
                end

                near = seen >= threshold - band && seen <= threshold + band;
                if (confirm_read && !margin_read && !reread && near) begin
                    reread = 1'b1;
                    rereads++;
                    if (first_reread < 0)
                        first_reread = t;
                end else begin
                    // a re-read fuse keeps the flag of its power-up count
                    ended = 1'b1;
                    ended_fuse = fuse;
                    ended_ones = seen;
                    ended_threshold = threshold;
                    count_expected = 9'(seen);
                    data_expected[fuse] = seen < threshold;
                    marginal_expected[fuse] = near || reread;
                    reread = 1'b0;
                    if (fuse == last)
                        finish = t;
                    else
                        fuse++;
                end
                segment = t;
                seen = 0;
            end

            if (t == 0) begin
                done_expected = 1'b0;
                rsel_expected = !verify_read;
                vsel_expected = verify_read;
            end
            if (finish >= 0 && t == finish)
                done_expected = 1'b1;

            // expected phase after edge t
            active = t >= 0 && (finish < 0 || t < finish);
            park_expected = 1'b1;
            sel_expected = '0;
            if (active && t - segment >= park_cycles) begin
                park_expected = 1'b0;
                sel_expected = 16'd1 << fuse;
            end

            @(negedge clk);
            if (ended)
                check_fuse(name, ended_fuse, ended_ones, ended_threshold);
            check_outputs($sformatf("%s, t %0d", name, t), active, park_expected, sel_expected, active);

            // start falls half a cycle after the edge that takes it, clear of the synchroniser
            if (t == 0 && !hold_start)
                start = 1'b0;
            if (change_at >= 0 && t == change_at) begin
                verify = !verify_read;
                confirm = !confirm_read;
            end
            if (first_reread >= 0 && reread_start >= 0) begin
                if (t == first_reread + reread_start)
                    start = 1'b1;
                if (t == first_reread + reread_start + 4)
                    start = 1'b0;
            end

            if ((abort >= 0 && t == abort) ||
                (first_reread >= 0 && reread_abort >= 0 && t == first_reread + reread_abort)) begin
                aborted = 1'b1;
                #7 apply_reset($sformatf("%s, reset at t %0d", name, t), 3);
                break;
            end
        end

        if (rereads < min_rereads)
            fail($sformatf("%s: %0d re-reads, the case needs %0d or more", name, rereads, min_rereads));
        if (cycles_expected >= 0 && !aborted && finish != cycles_expected)
            fail($sformatf("%s: read took %0d cycles, expected %0d", name, finish, cycles_expected));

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

    // Fuses 0 to 3 count just outside, at both edges of, and just outside the band.
    task automatic force_band_counts(input int threshold, input int band);
        forced_ones[0] = threshold - band - 1;
        forced_ones[1] = threshold - band;
        forced_ones[2] = threshold + band;
        forced_ones[3] = threshold + band + 1;
    endtask

    // Power-up counts 10, 11, 15, 16, 13 and 12 on fuses 0 to 5. Confirm re-reads
    // fuses 1, 2, 4 and 5: the first two reverse their bits, the last two sit at and
    // just below the margin threshold.
    task automatic force_confirm_counts();
        force_band_counts(13, 2);
        forced_ones[4] = 13;
        forced_ones[5] = 12;
        forced_reread[1] = 110;
        forced_reread[2] = 95;
        forced_reread[4] = 102;
        forced_reread[5] = 101;
    endtask

    // SEQUENCE
    initial begin
        for (int i = 0; i < 16; i++) begin
            forced_ones[i] = 0;
            forced_reread[i] = 0;
        end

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

        // edges of the marginal bands
        force_band_counts(13, 2);
        read(POWERUP, COLUMN, 3, .force_bits(1'b1));
        force_band_counts(102, 4);
        read(MARGIN, COLUMN, 3, .force_bits(1'b1));

        // confirm off, then on with re-reads that reverse two bits
        force_confirm_counts();
        read(POWERUP, COLUMN, 5, .force_bits(1'b1));
        read(POWERUP, COLUMN, 5, .confirm_read(1'b1), .force_bits(1'b1), .min_rereads(4));

        // a margin read never re-reads
        forced_ones[0] = 100;
        forced_ones[1] = 104;
        read(MARGIN, COLUMN, 1, .confirm_read(1'b1), .force_bits(1'b1));

        // start pulsed, then rst_n pulled low, in the middle of a re-read
        force_confirm_counts();
        read(POWERUP, COLUMN, 5, .confirm_read(1'b1), .force_bits(1'b1), .min_rereads(4),
             .reread_start(100));
        read(POWERUP, COLUMN, 5, .confirm_read(1'b1), .force_bits(1'b1), .min_rereads(1),
             .tail(0), .reread_abort(150));
        read(POWERUP, COLUMN, 5, .confirm_read(1'b1), .force_bits(1'b1), .min_rereads(4));

        // verify and confirm changed during a read act at the next start only
        read(POWERUP, COLUMN, 5, .confirm_read(1'b1), .force_bits(1'b1), .min_rereads(4),
             .change_at(dut.SETTLE_CYCLES + 10));
        read(POWERUP, COLUMN, 5, .verify_read(1'b1), .force_bits(1'b1),
             .change_at(dut.SETTLE_CYCLES + 10));
        read(POWERUP, COLUMN, 5, .confirm_read(1'b1), .force_bits(1'b1), .min_rereads(4));

        // longest read, every fuse re-read
        for (int i = 0; i < 16; i++) begin
            forced_ones[i] = 11 + i % 5;
            forced_reread[i] = 98 + i % 9;
        end
        read(POWERUP, COLUMN, 15, .confirm_read(1'b1), .force_bits(1'b1), .min_rereads(16),
             .cycles_expected(LONGEST_READ));

        // confirm through the loop
        read(POWERUP, COLUMN, 15, .confirm_read(1'b1), .min_rereads(2));

        // verify reads through the loop against R_ver, then a normal read
        loop.ratio[13] = 1.8;
        loop.ratio[14] = 2.2;
        read(MARGIN, SINGLE, 13, .verify_read(1'b1));
        read(MARGIN, SINGLE, 14, .verify_read(1'b1));
        read(POWERUP, COLUMN, 15, .verify_read(1'b1), .confirm_read(1'b1), .min_rereads(2));
        read(POWERUP, COLUMN, 15);
        loop.ratio[13] = 0.85;
        loop.ratio[14] = 1.0e6;

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
