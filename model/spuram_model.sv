// ----------------------------------------------------------------------------
// spuram_model.sv   real-number model of the store
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module spuram_model #(
    parameter real    LOOP_GAIN       = 1.0e9,     // read-loop DC gain T, linear
    parameter real    BANDWIDTH_HZ    = 50.0e6,    // read settling, one pole
    parameter real    SLEW_V_PER_S    = 1.0e9,     // differential output slew limit
    parameter real    OFFSET_V        = 0.0,       // OTA differential offset (cancels)
    parameter real    PEDESTAL_V      = 0.0,       // differential step left at the end of a write
    parameter real    DROOP_V_PER_S   = 0.0,       // change of a held differential value per second
    parameter real    LOSS_PER_READ   = 0.0,       // fraction of the held value lost at each read
    parameter real    NOISE_V         = 0.0,       // RMS differential noise of one write and read
    parameter integer SEED            = 1,
    parameter real    READ_GAIN_ERROR = 0.0,       // read gain error beyond the loop gain
    parameter real    BITLINE_SHARE   = 0.0        // fraction of the bit line's step in a read
) (
    input  real         vdd, vss, vinp, vinn, vcm, ibias,
    input  logic        speed, trim0, trim1, trim2,
    input  logic        fb, sin, sout,
    input  logic [15:0] sel,
    output var real     voutp, voutn
);

    // vdd, vss, ibias, speed and the trim pins only complete the pin list.
    // The parameters are extracted at one corner and one speed, so a model
    // of the other speed is a second instance with its own parameters.

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real    STEP_NS     = 0.05;
    localparam real    PI          = 3.14159265358979;
    localparam real    TAU_NS      = 1.0e9 / (2.0 * PI * BANDWIDTH_HZ);
    localparam real    SLEW_STEP   = SLEW_V_PER_S * STEP_NS * 1.0e-9;
    localparam real    READ_GAIN   = 1.0 / (1.0 + 1.0 / LOOP_GAIN);
    localparam integer NOISE_SCALE = 1000000;

    // ------------------------------------------------------------------------
    // Cell state
    // ------------------------------------------------------------------------
    // The summing node is coupled to the output and to the bit line, which
    // both move during a read. The output's share scales with the value read
    // (READ_GAIN_ERROR). The bit line's share (BITLINE_SHARE) scales with its
    // step from where the read found it: at the output while sout was
    // closed, at the input while sin was closed, and otherwise where the
    // last of the two left it. The sequencer precharges the bit line through
    // sout before every join, so the step is the value less the reset level
    // and the share acts as part of the read gain.
    //
    // held is the differential voltage across a pair, written as the input
    // less the OTA offset, so a read that adds the offset back returns the
    // input. Positive DROOP_V_PER_S moves the value that a read returns
    // toward zero, as leakage to a bit line of the opposite sign does, and
    // never past it.
    real         held       [0:15];
    real         held_since [0:15];
    real         differential;
    real         bitline;
    real         bitline_start;
    real         target;
    real         settle;
    integer      seed;
    logic        fb_before;
    logic        sin_before;
    logic        sout_before;
    logic [15:0] sel_before;
    logic [15:0] joined;

    function automatic real aged(input integer k, input real now);
        real drift;
        real value;
        drift = DROOP_V_PER_S * (now - held_since[k]) * 1.0e-9;
        value = held[k] + OFFSET_V;
        if (value > drift)
            aged = value - drift - OFFSET_V;
        else if (value < -drift)
            aged = value + drift - OFFSET_V;
        else
            aged = -OFFSET_V;
    endfunction

    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, NOISE_SCALE) / real'(NOISE_SCALE);
    endfunction

    initial begin
        seed         = SEED;
        settle       = 1.0 - $exp(-STEP_NS / TAU_NS);
        differential = OFFSET_V;
        target       = OFFSET_V;
        bitline      = 0.0;
        fb_before    = 1'b1;
        sin_before   = 1'b1;
        sout_before  = 1'b0;
        sel_before   = 16'd0;
        joined       = 16'd0;
        for (int k = 0; k < 16; k++) begin
            held[k]       = -OFFSET_V;
            held_since[k] = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Switch events
    // ------------------------------------------------------------------------
    // The sequencer issues edges of one tick in the same time step, and the
    // row's drivers order them as fb opens, then the cell switches move,
    // then fb closes. Waiting #0 lets every edge of the step arrive, so the
    // state before and after the step stands for that order.
    always @(fb or sin or sout or sel) begin : access
        logic [15:0] joined_now;
        real         now;
        real         sum;
        integer      count;

        #0;
        now = $realtime;

        // write taken as fb opens
        if (fb_before && !fb && sin_before && !sout_before) begin
            for (int k = 0; k < 16; k++) begin
                if (sel_before[k]) begin
                    held[k]       = (vinp - vinn) - OFFSET_V + PEDESTAL_V + NOISE_V * gaussian();
                    held_since[k] = now;
                end
            end
        end

        // fb closed across a joined pair shorts it
        if (fb && sout) begin
            for (int k = 0; k < 16; k++) begin
                if (sel[k]) begin
                    held[k]       = -OFFSET_V;
                    held_since[k] = now;
                end
            end
        end

        // bit line left by the input or by the output
        if (sin_before && !sin)
            bitline = vinp - vinn;
        if (sout_before && !sout)
            bitline = differential;

        // cells released from a read
        joined_now = (sout && !fb) ? sel : 16'd0;
        for (int k = 0; k < 16; k++) begin
            if (joined[k] && !joined_now[k]) begin
                held[k]       = held[k] - LOSS_PER_READ * (held[k] + OFFSET_V);
                held_since[k] = now;
            end
        end

        // cells joined for a read
        sum   = 0.0;
        count = 0;
        for (int k = 0; k < 16; k++) begin
            if (joined_now[k]) begin
                if (!joined[k]) begin
                    held[k]       = aged(k, now);
                    held_since[k] = now;
                end
                sum   = sum + held[k];
                count = count + 1;
            end
        end
        if (joined == 16'd0 && joined_now != 16'd0)
            bitline_start = sin ? vinp - vinn : (sout_before ? differential : bitline);
        if (count > 0)
            target = (sum / count + OFFSET_V) * READ_GAIN * (1.0 + READ_GAIN_ERROR)
                   + BITLINE_SHARE * (sum / count + OFFSET_V - bitline_start);

        if (fb)
            differential = OFFSET_V;

        joined      = joined_now;
        fb_before   = fb;
        sin_before  = sin;
        sout_before = sout;
        sel_before  = sel;
    end

    // ------------------------------------------------------------------------
    // Read settling
    // ------------------------------------------------------------------------
    // One pole, with each step held to the slew limit.
    always begin : settling
        real change;

        wait (joined != 16'd0);
        while (joined != 16'd0) begin
            #(STEP_NS);
            if (joined != 16'd0) begin
                change = (target - differential) * settle;
                if (change > SLEW_STEP)
                    change = SLEW_STEP;
                else if (change < -SLEW_STEP)
                    change = -SLEW_STEP;
                differential = differential + change;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    always @(differential or vcm) begin
        voutp = vcm + differential / 2.0;
        voutn = vcm - differential / 2.0;
    end

endmodule
