// ----------------------------------------------------------------------------
// reset_tb.sv   sequencer outputs after a reset from unknown
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real    TICK_NS = 12.5;
    localparam integer OUTPUTS = 21;
    localparam integer IDLE    = 40;

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------
    // rst_n is left undriven until reset, so it falls from unknown. One copy
    // gets no clock until reset is released, the other a clock from just
    // before reset. Neither sees an edge before reset, because the else
    // branch of an unknown reset would load known values.
    logic clk           = 1'b0;
    logic stopped_clock = 1'b0;
    logic running_clock = 1'b0;
    logic stopped_on    = 1'b0;
    logic running_on    = 1'b0;
    logic rst_n;
    logic speed         = 1'b1;
    logic write         = 1'b0;
    logic read          = 1'b0;

    always #(TICK_NS / 2.0) clk = !clk;

    always @(clk) begin
        stopped_clock = clk && stopped_on;
        running_clock = clk && running_on;
    end

    // ------------------------------------------------------------------------
    // Two sequencers
    // ------------------------------------------------------------------------
    logic [OUTPUTS-1:0] stopped_outputs;
    logic [OUTPUTS-1:0] running_outputs;

    spuram_sequencer stopped (
        .clk   (stopped_clock), .rst_n (rst_n), .speed (speed), .write (write), .read (read),
        .fb    (stopped_outputs[20]),   .sin   (stopped_outputs[19]),
        .sout  (stopped_outputs[18]),   .sel   (stopped_outputs[17:2]),
        .busy  (stopped_outputs[1]),    .valid (stopped_outputs[0])
    );

    spuram_sequencer running (
        .clk   (running_clock), .rst_n (rst_n), .speed (speed), .write (write), .read (read),
        .fb    (running_outputs[20]),   .sin   (running_outputs[19]),
        .sout  (running_outputs[18]),   .sel   (running_outputs[17:2]),
        .busy  (running_outputs[1]),    .valid (running_outputs[0])
    );

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------
    // An output bit is counted once, however often it is found unknown.
    logic [OUTPUTS-1:0] stopped_unknown = '0;
    logic [OUTPUTS-1:0] running_unknown = '0;
    integer             checks          = 0;
    integer             unknown_before  = 0;
    integer             unknown_after   = 0;
    bit                 after_reset     = 1'b0;

    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    function automatic string name(input integer bit_index);
        case (bit_index)
            20:      return "fb";
            19:      return "sin";
            18:      return "sout";
            1:       return "busy";
            0:       return "valid";
            default: return $sformatf("sel[%0d]", bit_index - 2);
        endcase
    endfunction

    task automatic check_outputs(input string phase);
        for (int i = 0; i < OUTPUTS; i++) begin
            checks = checks + 2;
            if (unknown(stopped_outputs[i]) && !stopped_unknown[i]) begin
                stopped_unknown[i] = 1'b1;
                $display("FAIL %0.3f ns, %s: clock stopped in reset, %s unknown",
                         $realtime, phase, name(i));
            end
            if (unknown(running_outputs[i]) && !running_unknown[i]) begin
                running_unknown[i] = 1'b1;
                $display("FAIL %0.3f ns, %s: clock running in reset, %s unknown",
                         $realtime, phase, name(i));
            end
        end
    endtask

    // every move of an output after reset
    always @(stopped_outputs or running_outputs) begin
        #0.001;
        if (after_reset)
            check_outputs("output moved");
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // every output unknown before reset
        #(TICK_NS);
        for (int i = 0; i < OUTPUTS; i++)
            unknown_before = unknown_before + unknown(stopped_outputs[i]) + unknown(running_outputs[i]);

        // reset from unknown, one clock running
        @(negedge clk);
        running_on = 1'b1;
        #(TICK_NS / 4.0);
        rst_n = 1'b0;
        #0.01;
        after_reset = 1'b1;
        check_outputs("reset asserted");
        repeat (6) begin
            @(negedge clk);
            check_outputs("reset held");
        end

        // released with requests low, both clocks running
        rst_n = 1'b1;
        #(TICK_NS / 4.0);
        stopped_on = 1'b1;
        repeat (IDLE) begin
            @(negedge clk);
            check_outputs("idle, fast");
        end
        speed = 1'b0;
        repeat (IDLE) begin
            @(negedge clk);
            check_outputs("idle, slow");
        end

        for (int i = 0; i < OUTPUTS; i++)
            unknown_after = unknown_after + stopped_unknown[i] + running_unknown[i];
        $display("reset.unknown_outputs = %0d", unknown_after);
        $display("reset.unknown_before = %0d", unknown_before);
        $display("reset.outputs = %0d", 2 * OUTPUTS);
        $display("reset.checks = %0d", checks);
        $finish;
    end

endmodule
