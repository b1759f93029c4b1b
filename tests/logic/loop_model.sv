// Behavioural delta-sigma loop of the read path, from the fuse ratios to the retimed bit.
`timescale 1ns / 100ps

module loop_model (
    input  logic        clk,
    input  logic        en,
    input  logic        park,
    input  logic        rsel,
    input  logic        vsel,
    input  logic [15:0] sel,
    output logic        b
);

    localparam real PACKET = 2.5;       // packet current over I_ref

    // Hold cannot rise past vdd, about 15 units above vth at tt (49 mV a unit). Without
    // this clamp a saturated intact fuse would leave hold too high for the next fuse to
    // settle in its free cycles.
    localparam real RAIL = 15.0;

    real  ratio [16];                   // R_fuse / R_ref
    real  hold = 0.0;                   // hold - vth in units of I_ref T / C_hold, never reset
    logic decision = 1'b0;

    initial begin
        b = 1'b0;
        for (int i = 0; i < 16; i++)
            ratio[i] = 1.0;
    end

    // BIT LINE CURRENT OVER I_REF
    // Every leg on the bit line sits at V_F, so the selected fuses and the park leg add.
    function automatic real line_current();
        real current;
        current = park === 1'b1 ? 1.0 : 0.0;
        for (int i = 0; i < 16; i++)
            if (sel[i] === 1'b1)
                current += 1.0 / ratio[i];
        return current;
    endfunction

    // REFERENCE CURRENT OVER I_REF
    // R_ver is 2 R_ref. The switched mirror masters scale the fuse copy and the
    // packet alike, so the loop balances the line current against the selected leg.
    function automatic real reference_current();
        return (rsel === 1'b1 ? 1.0 : 0.0) + (vsel === 1'b1 ? 0.5 : 0.0);
    endfunction

    // HALF-PERIOD CHARGE BALANCE
    // Both currents stop while en is low, because the replica bias then pulls the
    // follower gates to ground. With no reference leg selected no packet flows.
    always @(posedge clk or negedge clk) begin
        if (en === 1'b1) begin
            if (reference_current() > 0.0)
                hold += 0.5 * (line_current() / reference_current() - PACKET * b);
            else
                hold += 0.5 * line_current();
        end
        if (hold > RAIL)
            hold = RAIL;

        if (clk)
            decision = hold > 0.0;      // comparator
        else
            b <= decision;              // retime
    end

endmodule
