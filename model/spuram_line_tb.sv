// ----------------------------------------------------------------------------
// spuram_line_tb.sv   sequencer and model writing and reading a tone
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module spuram_line_tb #(
    parameter real    LOOP_GAIN       = 1.0e9,
    parameter real    BANDWIDTH_HZ    = 50.0e6,
    parameter real    SLEW_V_PER_S    = 1.0e9,
    parameter real    OFFSET_V        = 0.0,
    parameter real    PEDESTAL_V      = 0.0,
    parameter real    DROOP_V_PER_S   = 0.0,
    parameter real    LOSS_PER_READ   = 0.0,
    parameter real    NOISE_V         = 0.0,
    parameter integer SEED            = 1,
    parameter real    READ_GAIN_ERROR = 0.0,
    parameter real    BITLINE_SHARE   = 0.0,
    parameter integer TICKS           = 1,      // ticks per slot position, 1 fast, 4 slow
    parameter integer BURSTS          = 1,      // 1 for the line, 64 for 1024 samples
    parameter integer COHERENT        = 0,
    parameter real    TONE_HZ         = 1.1035e6,
    parameter real    AMPLITUDE_V     = 0.2     // per side
);

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------
    // Request times follow the transistor line bench, whose write request is
    // sampled at e0 and whose read request is taken one tick after the write
    // burst ends. The read burst adds three positions of lead-in and one of
    // tail to its sixteen slots. Further bursts repeat that pattern.
    localparam real    TICK_NS     = 12.5;
    localparam real    PI          = 3.14159265358979;
    localparam real    VCM_V       = 0.45;
    localparam real    E0_NS       = 1000.0 + TICKS * 500.0;
    localparam integer READ_TICKS  = 128 * TICKS + 1;
    localparam integer BURST_TICKS = 261 * TICKS + 4;
    localparam real    SLOT_NS     = 8 * TICKS * TICK_NS;
    localparam integer SAMPLES     = 16 * BURSTS;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------
    real         vdd   = 1.2;
    real         vss   = 0.0;
    real         vcm   = VCM_V;
    real         ibias = 10.0e-6;
    real         vinp  = VCM_V;
    real         vinn  = VCM_V;
    real         voutp;
    real         voutn;
    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        speed = (TICKS == 1);
    logic        write = 1'b0;
    logic        read  = 1'b0;
    logic        fb;
    logic        sin;
    logic        sout;
    logic [15:0] sel;
    logic        busy;
    logic        valid;

    real         written  [0:SAMPLES-1];
    real         readback [0:SAMPLES-1];
    integer      writes   = 0;
    integer      reads    = 0;
    integer      burst    = 0;
    real         burst_start = 0.0;
    real         held_output;
    logic        captured = 1'b0;
    integer      file;
    string       path;

    spuram_sequencer sequencer (
        .clk   (clk),   .rst_n (rst_n), .speed (speed), .write (write), .read (read),
        .fb    (fb),    .sin   (sin),   .sout  (sout),  .sel   (sel),
        .busy  (busy),  .valid (valid)
    );

    spuram_model #(
        .LOOP_GAIN       (LOOP_GAIN),
        .BANDWIDTH_HZ    (BANDWIDTH_HZ),
        .SLEW_V_PER_S    (SLEW_V_PER_S),
        .OFFSET_V        (OFFSET_V),
        .PEDESTAL_V      (PEDESTAL_V),
        .DROOP_V_PER_S   (DROOP_V_PER_S),
        .LOSS_PER_READ   (LOSS_PER_READ),
        .NOISE_V         (NOISE_V),
        .SEED            (SEED),
        .READ_GAIN_ERROR (READ_GAIN_ERROR),
        .BITLINE_SHARE   (BITLINE_SHARE)
    ) store (
        .vdd   (vdd),   .vss   (vss),   .vinp  (vinp),  .vinn  (vinn),
        .vcm   (vcm),   .ibias (ibias),
        .speed (speed), .trim0 (1'b0),  .trim1 (1'b0),  .trim2 (1'b1),
        .fb    (fb),    .sin   (sin),   .sout  (sout),  .sel   (sel),
        .voutp (voutp), .voutn (voutn)
    );

    // ------------------------------------------------------------------------
    // Clock and input
    // ------------------------------------------------------------------------
    // The input is updated on both clock edges, ahead of the switch lines
    // that the sequencer moves on the same edge, so a write takes the tone
    // at its own instant. In the coherent mode the tone runs on a time that
    // stops between write bursts: burst b starts at b times sixteen slots,
    // so the samples of every burst continue the phase of the one before
    // and the 16 BURSTS samples are a tone sampled at one slot per sample.
    always #(TICK_NS / 2.0) clk = !clk;

    always @(clk) begin : tone
        real phase_time;

        if (COHERENT != 0)
            phase_time = ($realtime - burst_start + burst * 16 * SLOT_NS) * 1.0e-9;
        else
            phase_time = $realtime * 1.0e-9;
        vinp = VCM_V + AMPLITUDE_V * $sin(2.0 * PI * TONE_HZ * phase_time);
        vinn = VCM_V - AMPLITUDE_V * $sin(2.0 * PI * TONE_HZ * phase_time);
    end

    // ------------------------------------------------------------------------
    // Reset and requests
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no +out=FILE");

        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;

        for (int b = 0; b < BURSTS; b++) begin
            real start;

            start = E0_NS + b * BURST_TICKS * TICK_NS;
            #(start - 10.0 - $realtime) write = 1'b1;
            #10.0 burst = b;
            burst_start = start;
            #5.0 write = 1'b0;
            #15.0 read = 1'b1;
            #(start + READ_TICKS * TICK_NS + 5.0 - $realtime) read = 1'b0;
            wait (!busy);
        end

        repeat (4) @(posedge clk);
        if (writes != SAMPLES || reads != SAMPLES)
            $fatal(1, "%0d writes and %0d reads, expected %0d", writes, reads, SAMPLES);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        for (int n = 0; n < SAMPLES; n++)
            $fwrite(file, "%.9e %.9e\n", written[n], readback[n]);
        $fclose(file);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------
    // A write is the input as fb opens with the input switch closed. A read
    // is the output at the clock edge that ends valid, taken before that
    // edge releases the cell, which in slow mode is the last of four.
    always @(negedge fb) begin
        if (sin && !sout && writes < SAMPLES) begin
            written[writes] = vinp - vinn;
            writes = writes + 1;
        end
    end

    always @(posedge clk) begin
        if (valid === 1'b1) begin
            held_output = voutp - voutn;
            captured    = 1'b1;
        end
    end

    always @(negedge valid) begin
        if (captured && reads < SAMPLES) begin
            captured = 1'b0;
            readback[reads] = held_output;
            reads = reads + 1;
        end
    end

endmodule
