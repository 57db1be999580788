// ----------------------------------------------------------------------------
// spuram_model_tb.sv   one cell written, held and read
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module spuram_model_tb #(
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
    parameter integer CELL_INDEX      = 3,
    parameter real    INPUT_V         = 0.3,
    parameter real    HOLD_NS         = 100.0,
    parameter integer READS           = 1,
    parameter real    SETTLE_NS       = 62.5
);

    real         vdd  = 1.2;
    real         vss  = 0.0;
    real         vcm  = 0.45;
    real         ibias = 10.0e-6;
    real         vinp;
    real         vinn;
    real         voutp;
    real         voutn;
    logic        fb   = 1'b1;
    logic        sin  = 1'b1;
    logic        sout = 1'b0;
    logic [15:0] sel  = 16'd0;
    integer      file;
    string       path;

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
        .speed (1'b1),  .trim0 (1'b0),  .trim1 (1'b0),  .trim2 (1'b1),
        .fb    (fb),    .sin   (sin),   .sout  (sout),  .sel   (sel),
        .voutp (voutp), .voutn (voutn)
    );

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no +out=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);

        vinp = vcm + INPUT_V / 2.0;
        vinn = vcm - INPUT_V / 2.0;

        // write, fb opening ahead of the cell switches
        #10 sel[CELL_INDEX] = 1'b1;
        #50 fb = 1'b0;
        #0.4 sel[CELL_INDEX] = 1'b0;
        #0.4 fb = 1'b1;
        $fwrite(file, "write %.9e\n", INPUT_V);

        // the input moves away during the hold
        vinp = vcm - INPUT_V / 2.0;
        vinn = vcm + INPUT_V / 2.0;
        #(HOLD_NS);

        repeat (READS) begin
            fb = 1'b0;
            #0.4 sin = 1'b0;
            sout = 1'b1;
            sel[CELL_INDEX] = 1'b1;
            #(SETTLE_NS);
            $fwrite(file, "read %.9e\n", voutp - voutn);
            sout = 1'b0;
            sel[CELL_INDEX] = 1'b0;
            #0.4 fb = 1'b1;
            #1 $fwrite(file, "reset %.9e\n", voutp - voutn);
            #24 sin = 1'b1;
        end

        $fclose(file);
        $finish;
    end

endmodule
