// Read sequencer, decimating counter and threshold compare of the fuse read path.

// The ngspice Icarus shim advances Verilog time in these units, and with no
// timescale it never advances at all, so keep this line. The shim reports an
// error whenever ngspice backs up a time step by more than one tick, which it
// does by a few tens of ps on the supply ramp. A 100 ps tick hides those, and
// the 100 ps output delay of the d_cosim model keeps every output event at or
// after the analog time.
`timescale 1ns / 100ps

module cinfuse_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        single,
    input  logic [3:0]  addr,
    input  logic        margin,
    input  logic        verify,
    input  logic        confirm,
    input  logic        b,
    output logic        en,
    output logic        park,
    output logic        rsel,
    output logic        vsel,
    output logic        ckon,
    output logic [15:0] sel,
    output logic [15:0] data,
    output logic [8:0]  count,
    output logic        busy,
    output logic        done,
    output logic [15:0] marginal
);

    // SEQUENCE TIMING
    localparam int SETTLE_CYCLES  = 39;
    localparam int PARK_CYCLES    = 1;     // ahead of every select
    localparam int FREE_CYCLES    = 20;
    localparam int POWERUP_LENGTH = 32;
    localparam int MARGIN_LENGTH  = 256;
    localparam int POWERUP_LIMIT  = 13;
    localparam int MARGIN_LIMIT   = 102;
    localparam int POWERUP_BAND   = 2;     // marginal counts either side of the limit
    localparam int MARGIN_BAND    = 4;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        PARK,
        FREE,
        COUNT
    } state_t;

    state_t      state;
    logic [7:0]  timer;                 // cycles left in the phase, minus one
    logic [3:0]  fuse;
    logic [3:0]  last;
    logic        margin_read;
    logic        confirm_read;
    logic        rereading;             // margin re-read of a marginal power-up fuse
    logic        long_count;
    logic [2:0]  start_sync;            // two synchroniser flops, one for the edge
    logic        start_rise;
    logic [8:0]  tally;                 // steered bits of the fuse being read
    logic [8:0]  count_next;
    logic        blown;
    logic        near;                  // count within the marginal band
    logic [8:0]  near_low, near_high;

    // START SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= '0;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign start_rise = start_sync[1] & ~start_sync[2];

    // CLOCK GATE ENABLE
    // The gate opens on start itself, since the synchroniser sees nothing
    // until the clock runs, and stays open until the synchroniser has flushed.
    // The clock also runs while rst_n is low. Every flop then sees a clock
    // edge in reset, which d_cosim needs because it hands over a low rst_n
    // with no falling edge, and the enable is known even with start unknown.
    assign ckon = ~rst_n | start | busy | (|start_sync);

    // COUNT AND COMPARE
    assign long_count = margin_read | rereading;
    assign count_next = tally + {8'd0, b};
    assign blown = long_count ? (count_next < 9'(MARGIN_LIMIT))
                              : (count_next < 9'(POWERUP_LIMIT));
    assign near_low  = long_count ? 9'(MARGIN_LIMIT - MARGIN_BAND) : 9'(POWERUP_LIMIT - POWERUP_BAND);
    assign near_high = long_count ? 9'(MARGIN_LIMIT + MARGIN_BAND) : 9'(POWERUP_LIMIT + POWERUP_BAND);
    assign near = count_next >= near_low && count_next <= near_high;

    // READ SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            fuse        <= '0;
            last        <= '0;
            margin_read <= 1'b0;
            confirm_read <= 1'b0;
            rereading   <= 1'b0;
            en          <= 1'b0;
            park        <= 1'b1;
            rsel        <= 1'b1;
            vsel        <= 1'b0;
            sel         <= '0;
            data        <= '0;
            marginal    <= '0;
            tally       <= '0;
            count       <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        fuse        <= single ? addr : 4'd0;
                        last        <= addr;
                        margin_read <= margin;
                        confirm_read <= confirm;
                        rereading   <= 1'b0;
                        rsel        <= ~verify;
                        vsel        <= verify;
                        timer       <= 8'(SETTLE_CYCLES - 1);
                        en          <= 1'b1;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        state       <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer == 0) begin
                        timer <= 8'(PARK_CYCLES - 1);
                        state <= PARK;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // An open fuse lets bl float up while it is selected. The
                // park leg pulls bl back to V_F before the next fuse sees it.
                PARK: begin
                    if (timer == 0) begin
                        park  <= 1'b0;
                        sel   <= 16'(1) << fuse;
                        timer <= 8'(FREE_CYCLES - 1);
                        state <= FREE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                FREE: begin
                    if (timer == 0) begin
                        tally <= '0;
                        timer <= long_count ? 8'(MARGIN_LENGTH - 1) : 8'(POWERUP_LENGTH - 1);
                        state <= COUNT;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // count changes once a fuse, to keep its pins quiet during the read
                // A marginal power-up fuse read with confirm goes back to PARK for
                // a margin re-read. Only the re-read writes count and data, and the
                // fuse keeps its marginal flag.
                COUNT: begin
                    tally <= count_next;
                    if (timer == 0) begin
                        sel  <= '0;
                        park <= 1'b1;
                        if (confirm_read && !margin_read && !rereading && near) begin
                            rereading <= 1'b1;
                            timer     <= 8'(PARK_CYCLES - 1);
                            state     <= PARK;
                        end else begin
                            count          <= count_next;
                            data[fuse]     <= blown;
                            marginal[fuse] <= near | rereading;
                            rereading      <= 1'b0;
                            if (fuse == last) begin
                                en    <= 1'b0;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                fuse  <= fuse + 1'b1;
                                timer <= 8'(PARK_CYCLES - 1);
                                state <= PARK;
                            end
                        end
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
