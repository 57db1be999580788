// ----------------------------------------------------------------------------
// sequencer_tb.sv   self-checking bench of the sequencer and model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real    TICK_NS       = 12.5;
    localparam real    VCM_V         = 0.45;
    localparam real    TOLERANCE_V   = 1.0e-3;
    localparam real    TIME_LIMIT_NS = 200000.0;
    localparam integer MESSAGES      = 50;
    localparam integer SEED          = 7;

    // ------------------------------------------------------------------------
    // Tick table
    // ------------------------------------------------------------------------
    // Bit n of each pattern is position n, read from the left. Slow mode
    // holds each position for four ticks. A read keeps sin open and sout
    // closed through its slots, between a lead-in and a tail in which fb
    // stays closed and no cell is selected.
    localparam bit [0:7] WRITE_SELECT   = 8'b1111_1100;
    localparam bit [0:7] WRITE_FB       = 8'b1111_1101;
    localparam bit [0:7] READ_SELECT    = 8'b1111_1000;
    localparam bit [0:7] READ_FB        = 8'b0000_0111;
    localparam bit [0:7] READ_VALID     = 8'b0000_1000;
    localparam bit [0:2] LEAD_SOUT      = 3'b011;
    localparam integer   LEAD_POSITIONS = 3;
    localparam integer   TAIL_POSITIONS = 1;
    localparam integer   WRITE_TAKEN    = 6;

    // least runs, in positions
    localparam integer PRECHARGE_POSITIONS = 2;
    localparam integer SETTLE_POSITIONS    = 4;
    localparam integer SWITCH_GAP          = 1;

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------
    logic        clk      = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n    = 1'b1;
    logic        speed    = 1'b1;
    logic        write    = 1'b0;
    logic        read     = 1'b0;
    logic        fb;
    logic        sin;
    logic        sout;
    logic [15:0] sel;
    logic        busy;
    logic        valid;

    real vdd   = 1.2;
    real vss   = 0.0;
    real vcm   = VCM_V;
    real ibias = 10.0e-6;
    real vinp  = VCM_V;
    real vinn  = VCM_V;
    real fast_voutp;
    real fast_voutn;
    real slow_voutp;
    real slow_voutn;

    // The clock stops low, so it always restarts with a whole tick.
    always #(TICK_NS / 2.0) clk = clk ? 1'b0 : clock_on;

    // ------------------------------------------------------------------------
    // Sequencer and store
    // ------------------------------------------------------------------------
    spuram_sequencer sequencer (
        .clk   (clk),   .rst_n (rst_n), .speed (speed), .write (write), .read (read),
        .fb    (fb),    .sin   (sin),   .sout  (sout),  .sel   (sel),
        .busy  (busy),  .valid (valid)
    );

    // One model for each speed, because its parameters belong to one speed.
    // Both see every write. Round figures near the block benches' are used:
    // the offset must cancel, and gain error plus pedestal stay within
    // 0.7 mV of a 1 mV tolerance.
    spuram_model #(
        .LOOP_GAIN    (1000.0),
        .BANDWIDTH_HZ (50.0e6),
        .SLEW_V_PER_S (40.0e6),
        .OFFSET_V     (5.0e-3),
        .PEDESTAL_V   (0.3e-3)
    ) store_fast (
        .vdd   (vdd),   .vss   (vss),   .vinp  (vinp),  .vinn  (vinn),
        .vcm   (vcm),   .ibias (ibias), .speed (speed),
        .trim0 (1'b0),  .trim1 (1'b0),  .trim2 (1'b1),
        .fb    (fb),    .sin   (sin),   .sout  (sout),  .sel   (sel),
        .voutp (fast_voutp), .voutn (fast_voutn)
    );

    spuram_model #(
        .LOOP_GAIN    (1000.0),
        .BANDWIDTH_HZ (12.5e6),
        .SLEW_V_PER_S (10.0e6),
        .OFFSET_V     (5.0e-3),
        .PEDESTAL_V   (0.3e-3)
    ) store_slow (
        .vdd   (vdd),   .vss   (vss),   .vinp  (vinp),  .vinn  (vinn),
        .vcm   (vcm),   .ibias (ibias), .speed (speed),
        .trim0 (1'b0),  .trim1 (1'b0),  .trim2 (1'b1),
        .fb    (fb),    .sin   (sin),   .sout  (sout),  .sel   (sel),
        .voutp (slow_voutp), .voutn (slow_voutn)
    );

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------
    integer failures         = 0;
    integer checks           = 0;
    integer table_checks     = 0;
    integer invariant_checks = 0;
    integer readbacks        = 0;
    bit     started          = 1'b0;

    // kinds of check: tick table, invariants 1 to 5, read-back, completion
    localparam integer TABLE     = 0;
    localparam integer READBACK  = 6;
    localparam integer FINISHED  = 7;
    integer            failed [0:7];

    initial
        for (int i = 0; i < 8; i++)
            failed[i] = 0;

    task automatic check(input integer kind, input bit holds, input string message);
        checks = checks + 1;
        if (!holds) begin
            failures     = failures + 1;
            failed[kind] = failed[kind] + 1;
            if (failures <= MESSAGES)
                $display("FAIL %0.3f ns: %s", $realtime, message);
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected burst
    // ------------------------------------------------------------------------
    // count is the tick of the burst, lead-in included.
    logic   expect_busy  = 1'b0;
    logic   expect_read  = 1'b0;
    logic   expect_fast  = 1'b1;
    integer expect_count = 0;

    real written [0:15];
    bit  known   [0:15];

    function automatic integer scale();
        return expect_fast ? 1 : 4;
    endfunction

    function automatic integer lead_ticks();
        return expect_read ? LEAD_POSITIONS * scale() : 0;
    endfunction

    function automatic integer burst_ticks();
        return lead_ticks() + 128 * scale() + (expect_read ? TAIL_POSITIONS * scale() : 0);
    endfunction

    function automatic bit in_lead();
        return expect_busy && expect_count < lead_ticks();
    endfunction

    function automatic bit in_tail();
        return expect_busy && expect_count >= lead_ticks() + 128 * scale();
    endfunction

    function automatic bit in_slots();
        return expect_busy && !in_lead() && !in_tail();
    endfunction

    function automatic integer lead_position();
        return expect_count / scale();
    endfunction

    function automatic integer slot();
        return (expect_count - lead_ticks()) / (8 * scale());
    endfunction

    function automatic integer position();
        return ((expect_count - lead_ticks()) / scale()) % 8;
    endfunction

    function automatic string where();
        string mode;
        mode = expect_fast ? "fast" : "slow";
        if (!expect_busy)
            return "idle";
        if (in_lead())
            return $sformatf("read lead-in position %0d (%s)", lead_position(), mode);
        if (in_tail())
            return $sformatf("read tail (%s)", mode);
        if (expect_read)
            return $sformatf("read slot %0d position %0d (%s)", slot(), position(), mode);
        return $sformatf("write slot %0d position %0d (%s)", slot(), position(), mode);
    endfunction

    // A cell is known once fb has opened on it in a write. A reset before
    // that leaves it unknown until it is written again.
    always @(posedge clk or negedge rst_n) begin : predict
        integer next;

        if (!rst_n) begin
            if (expect_busy && !expect_read && position() < WRITE_TAKEN)
                known[slot()] = 1'b0;
            expect_busy <= 1'b0;
        end else if (!expect_busy) begin
            if (write || read) begin
                expect_busy  <= 1'b1;
                expect_read  <= !write;
                expect_fast  <= speed;
                expect_count <= 0;
            end
        end else if (expect_count == burst_ticks() - 1) begin
            expect_busy <= 1'b0;
        end else begin
            next = expect_count + 1;
            expect_count <= next;
            if (!expect_read && next % (8 * scale()) == WRITE_TAKEN * scale()) begin
                written[next / (8 * scale())] = vinp - vinn;
                known[next / (8 * scale())]   = 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Tick table
    // ------------------------------------------------------------------------
    task automatic check_table();
        logic        want_fb;
        logic        want_sin;
        logic        want_sout;
        logic        want_valid;
        logic [15:0] want_sel;
        logic [15:0] selected;
        integer      p;

        want_fb    = 1'b1;
        want_sin   = 1'b1;
        want_sout  = 1'b0;
        want_valid = 1'b0;
        want_sel   = 16'd0;

        if (in_slots()) begin
            p        = position();
            selected = 16'd1 << slot();
            if (expect_read) begin
                want_sin   = 1'b0;
                want_sout  = 1'b1;
                want_sel   = READ_SELECT[p] ? selected : 16'd0;
                want_fb    = READ_FB[p];
                want_valid = READ_VALID[p];
            end else begin
                want_sel = WRITE_SELECT[p] ? selected : 16'd0;
                want_fb  = WRITE_FB[p];
            end
        end else if (in_lead()) begin
            want_sin  = 1'b0;
            want_sout = LEAD_SOUT[lead_position()];
        end else if (in_tail()) begin
            want_sin = 1'b0;
        end

        table_checks = table_checks + 6;
        check(TABLE, fb === want_fb, $sformatf("tick table, %s: fb is %b, expected %b", where(), fb, want_fb));
        check(TABLE, sin === want_sin, $sformatf("tick table, %s: sin is %b, expected %b", where(), sin, want_sin));
        check(TABLE, sout === want_sout, $sformatf("tick table, %s: sout is %b, expected %b", where(), sout, want_sout));
        check(TABLE, sel === want_sel, $sformatf("tick table, %s: sel is %h, expected %h", where(), sel, want_sel));
        check(TABLE, busy === expect_busy, $sformatf("tick table, %s: busy is %b, expected %b", where(), busy, expect_busy));
        check(TABLE, valid === want_valid, $sformatf("tick table, %s: valid is %b, expected %b", where(), valid, want_valid));
    endtask

    // ------------------------------------------------------------------------
    // Invariants in every settled state
    // ------------------------------------------------------------------------
    // Precharge, settling and the gaps between the input and output switches
    // are timed rather than counted in ticks, so a stopped clock cannot hide
    // a short run. Their least lengths are given in positions and take four
    // ticks each in slow mode.
    realtime     last_edge         = -1.0;
    realtime     precharged_since  = 0.0;
    realtime     joined_since      = 0.0;
    realtime     sin_open_since    = 0.0;
    realtime     sout_open_since   = 0.0;
    bit          was_precharging   = 1'b0;
    bit          was_joined        = 1'b0;
    bit          was_valid         = 1'b0;
    logic        was_sin           = 1'b1;
    logic        was_sout          = 1'b0;
    logic [15:0] joined_cell       = 16'd0;

    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_edge = $realtime;

    // Bit by bit, because $isunknown of a concatenation misreads in Icarus 13.
    function automatic bit unknown(input logic [20:0] outputs);
        for (int i = 0; i < 21; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic real positions_ns(input integer count);
        return count * scale() * TICK_NS - 0.01;
    endfunction

    always @(fb or sin or sout or sel or busy or valid) begin : settled
        bit      precharging;
        bit      joined;
        realtime now;

        if (started)
            check(TABLE, $realtime == last_edge, "outputs moved with no clock edge and no reset");

        // wait for every output of the step
        #0.001;
        now         = $realtime;
        precharging = fb && sout && !sin && sel == 16'd0;
        joined      = !fb && sout && sel != 16'd0;

        if (started) begin
            invariant_checks = invariant_checks + 5;
            check(TABLE, !unknown({fb, sin, sout, sel, busy, valid}), "an output is unknown");
            check(1, !(fb && sout && sel != 16'd0), $sformatf("invariant 1, %s: fb closed across a joined cell", where()));
            check(2, $onehot0(sel), $sformatf("invariant 2, %s: sel is %h, more than one cell", where(), sel));
            check(2, !(sin && sout), $sformatf("invariant 2, %s: sin and sout closed together", where()));
            check(5, busy || (fb && sin && !sout && sel == 16'd0 && !valid),
                  "invariant 5: not idle between bursts");

            // An asserted reset closes sin as it opens sout, and is left out.
            if (sout && !was_sout) begin
                invariant_checks = invariant_checks + 1;
                check(2, !sin && !was_sin && now - sin_open_since >= positions_ns(SWITCH_GAP),
                      $sformatf("invariant 2, %s: sout closed %0.1f ns after sin opened, at least %0.1f",
                                where(), was_sin ? 0.0 : now - sin_open_since, positions_ns(SWITCH_GAP)));
            end
            if (sin && !was_sin && rst_n) begin
                invariant_checks = invariant_checks + 1;
                check(2, !sout && !was_sout && now - sout_open_since >= positions_ns(SWITCH_GAP),
                      $sformatf("invariant 2, %s: sin closed %0.1f ns after sout opened, at least %0.1f",
                                where(), was_sout ? 0.0 : now - sout_open_since, positions_ns(SWITCH_GAP)));
            end

            if (joined && !(was_joined && sel == joined_cell)) begin
                invariant_checks = invariant_checks + 1;
                check(4, was_precharging && now - precharged_since >= positions_ns(PRECHARGE_POSITIONS),
                      $sformatf("invariant 4, %s: %0.1f ns of reset with sout closed before the join, at least %0.1f",
                                where(), was_precharging ? now - precharged_since : 0.0,
                                positions_ns(PRECHARGE_POSITIONS)));
            end

            if (valid && !was_valid) begin
                invariant_checks = invariant_checks + 1;
                check(4, joined && was_joined && sel == joined_cell
                      && now - joined_since >= positions_ns(SETTLE_POSITIONS),
                      $sformatf("invariant 4, %s: valid after %0.1f ns of settling, at least %0.1f",
                                where(), joined ? now - joined_since : 0.0,
                                positions_ns(SETTLE_POSITIONS)));
            end
        end

        // runs
        if (precharging && !was_precharging)
            precharged_since = now;
        if (joined && !(was_joined && sel == joined_cell))
            joined_since = now;
        if (!sin && was_sin)
            sin_open_since = now;
        if (!sout && was_sout)
            sout_open_since = now;
        was_precharging = precharging;
        was_joined      = joined;
        was_valid       = valid;
        was_sin         = sin;
        was_sout        = sout;
        joined_cell     = sel;
    end

    // ------------------------------------------------------------------------
    // Invariants from tick to tick
    // ------------------------------------------------------------------------
    logic        previous_fb   = 1'b1;
    logic        previous_sin  = 1'b1;
    logic        previous_sout = 1'b0;
    logic [15:0] previous_sel  = 16'd0;
    bit          reset_in_tick = 1'b0;

    always @(negedge rst_n) reset_in_tick = 1'b1;

    // An asserted reset opens sout and closes sin in one step, so the checks
    // of edge order are left out for a tick that held one.
    task automatic check_ticks();
        bit joined;
        bit joins;
        bit released;

        joined   = sout && sel != 16'd0;
        joins    = joined && (!previous_sout || sel != previous_sel);
        released = (previous_sel & ~sel) != 16'd0;

        if (!reset_in_tick) begin
            invariant_checks = invariant_checks + 1;
            check(2, !(sin !== previous_sin && sout !== previous_sout),
                  $sformatf("invariant 2, %s: sin and sout switched in one tick", where()));
            if (previous_sin && sin && released) begin
                invariant_checks = invariant_checks + 1;
                check(3, !fb, $sformatf("invariant 3, %s: write released its cell with fb closed", where()));
            end
        end

        if (joins) begin
            invariant_checks = invariant_checks + 1;
            check(3, !fb, $sformatf("invariant 3, %s: cell joined with fb closed", where()));
        end

        if (!previous_fb && fb) begin
            invariant_checks = invariant_checks + 1;
            check(3, sel == 16'd0,
                  $sformatf("invariant 3, %s: fb closed before the cell was released", where()));
        end

        if (valid) begin
            invariant_checks = invariant_checks + 1;
            check(4, joined && !fb, $sformatf("invariant 4, %s: valid with no cell joined", where()));
        end

        if (!busy) begin
            invariant_checks = invariant_checks + 1;
            check(5, fb && sin && !sout && sel == 16'd0, "invariant 5: idle tick not idle");
        end

        previous_fb   = fb;
        previous_sin  = sin;
        previous_sout = sout;
        previous_sel  = sel;
        reset_in_tick = 1'b0;
    endtask

    always @(negedge clk) begin
        if (started) begin
            check_table();
            check_ticks();
        end
    end

    // ------------------------------------------------------------------------
    // Read-back
    // ------------------------------------------------------------------------
    // Sampled at the clock edge that ends a valid tick.
    always @(posedge clk) begin : readback
        real    output_v;
        integer k;

        if (started && rst_n && expect_read && in_slots() && READ_VALID[position()]) begin
            k        = slot();
            output_v = expect_fast ? fast_voutp - fast_voutn : slow_voutp - slow_voutn;
            if (known[k]) begin
                readbacks = readbacks + 1;
                check(READBACK, output_v - written[k] <= TOLERANCE_V && written[k] - output_v <= TOLERANCE_V,
                      $sformatf("read-back, %s: %0.2f mV, written %0.2f mV", where(),
                                1.0e3 * output_v, 1.0e3 * written[k]));
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    real    level [0:15];
    integer seed = SEED;

    // input steps to the cell's level as its write slot begins
    always @(negedge clk) begin
        if (expect_busy && !expect_read) begin
            vinp = VCM_V + 0.5 * level[slot()];
            vinn = VCM_V - 0.5 * level[slot()];
        end
    end

    task automatic ticks(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic random_levels();
        for (int k = 0; k < 16; k++)
            level[k] = $dist_uniform(seed, -380, 380) / 1000.0;
    endtask

    task automatic alternating_levels();
        for (int k = 0; k < 16; k++)
            level[k] = (k % 2 == 0) ? 0.375 - 0.01 * k : -0.375 + 0.01 * k;
    endtask

    task automatic wait_idle();
        while (expect_busy)
            @(negedge clk);
    endtask

    // one-tick request
    task automatic request(input bit writing, input bit fast);
        @(negedge clk);
        speed = fast;
        write = writing;
        read  = !writing;
        @(negedge clk);
        write = 1'b0;
        read  = 1'b0;
    endtask

    task automatic burst(input bit writing, input bit fast);
        request(writing, fast);
        wait_idle();
    endtask

    task automatic wait_for(input bit reading, input integer at_slot, input integer at_position);
        while (!(in_slots() && expect_read == reading
                 && slot() == at_slot && position() == at_position))
            @(negedge clk);
    endtask

    task automatic wait_lead(input integer at_position);
        while (!(in_lead() && lead_position() == at_position))
            @(negedge clk);
    endtask

    task automatic wait_tail();
        while (!in_tail())
            @(negedge clk);
    endtask

    // Reset falls between clock edges, away from the checks.
    task automatic reset_for(input integer count);
        #(TICK_NS / 4.0);
        rst_n = 1'b0;
        ticks(count);
        rst_n = 1'b1;
    endtask

    task automatic stop_clock(input real hold_ns);
        @(negedge clk);
        clock_on = 1'b0;
        invariant_checks = invariant_checks + 1;
        check(5, !busy && fb && sin && !sout && sel == 16'd0,
              "invariant 5: clock stopped with the store not idle");
        #(hold_ns);
        invariant_checks = invariant_checks + 1;
        check(5, !busy && fb && sin && !sout && sel == 16'd0,
              "invariant 5: store not idle at the end of a clock stop");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin : scenario
        for (int k = 0; k < 16; k++) begin
            known[k]   = 1'b0;
            written[k] = 0.0;
            level[k]   = 0.0;
        end

        // reset with the clock running
        clock_on = 1'b1;
        #1.0;
        rst_n = 1'b0;
        #0.01;
        started = 1'b1;
        ticks(10);
        rst_n = 1'b1;
        ticks(4);

        // fast line, full-scale extremes alternating
        alternating_levels();
        burst(1'b1, 1'b1);
        burst(1'b0, 1'b1);

        // slow line, a write raised in the write, then a read raised in
        // the write and held to the end
        random_levels();
        request(1'b1, 1'b0);
        ticks(40);
        write = 1'b1;
        @(negedge clk);
        write = 1'b0;
        ticks(60);
        read = 1'b1;
        while (!(expect_busy && expect_read))
            @(negedge clk);
        read = 1'b0;
        wait_idle();

        // fast read of the slow line, with requests in the burst
        request(1'b0, 1'b1);
        wait_for(1'b1, 3, 2);
        write = 1'b1;
        @(negedge clk);
        write = 1'b0;
        wait_for(1'b1, 9, 5);
        read = 1'b1;
        @(negedge clk);
        read = 1'b0;
        wait_idle();

        // write and read raised together, both held: write, then read
        random_levels();
        @(negedge clk);
        speed = 1'b1;
        write = 1'b1;
        read  = 1'b1;
        while (!expect_busy)
            @(negedge clk);
        write = 1'b0;
        while (!(expect_busy && expect_read))
            @(negedge clk);
        read = 1'b0;
        wait_idle();

        // clock stopped between bursts, read raised while it is stopped
        stop_clock(2000.0);
        read = 1'b1;
        #(TICK_NS);
        clock_on = 1'b1;
        @(negedge clk);
        read = 1'b0;
        wait_idle();

        // slow write, clock stopped, slow read
        random_levels();
        burst(1'b1, 1'b0);
        stop_clock(1500.0);
        clock_on = 1'b1;
        burst(1'b0, 1'b0);

        // reset in a fast write before fb opens, then the line read back
        random_levels();
        request(1'b1, 1'b1);
        wait_for(1'b0, 9, 3);
        reset_for(3);
        ticks(3);
        burst(1'b0, 1'b1);

        // reset in a slow write while fb is open
        random_levels();
        request(1'b1, 1'b0);
        wait_for(1'b0, 4, 6);
        reset_for(5);
        ticks(2);
        burst(1'b0, 1'b0);

        // reset in a slow read with the cell joined, then a whole read
        request(1'b0, 1'b0);
        wait_for(1'b1, 6, 2);
        reset_for(8);
        burst(1'b0, 1'b0);

        // reset in a fast read lead-in
        request(1'b0, 1'b1);
        reset_for(2);
        ticks(2);

        // reset in a slow read's lead-in with sout closed, then a whole read
        request(1'b0, 1'b0);
        wait_lead(2);
        reset_for(1);
        ticks(2);
        burst(1'b0, 1'b0);

        // reset in a fast read's tail
        request(1'b0, 1'b1);
        wait_tail();
        reset_for(1);
        ticks(2);

        // speed moved within a fast write, then the line read fast
        random_levels();
        request(1'b1, 1'b1);
        wait_for(1'b0, 4, 1);
        speed = 1'b0;
        wait_for(1'b0, 12, 0);
        speed = 1'b1;
        wait_idle();
        burst(1'b0, 1'b1);

        // fast read with a slow read held through it
        @(negedge clk);
        speed = 1'b1;
        read  = 1'b1;
        @(negedge clk);
        wait_for(1'b1, 8, 0);
        speed = 1'b0;
        while (!(expect_busy && !expect_fast))
            @(negedge clk);
        read = 1'b0;
        wait_idle();

        // fast write with a slow read held through it
        random_levels();
        request(1'b1, 1'b1);
        wait_for(1'b0, 8, 0);
        speed = 1'b0;
        read  = 1'b1;
        while (!(expect_busy && expect_read))
            @(negedge clk);
        read = 1'b0;
        wait_idle();

        // reset under a tick in a fast write, with a slow read held through it
        random_levels();
        request(1'b1, 1'b1);
        wait_for(1'b0, 5, 2);
        speed = 1'b0;
        read  = 1'b1;
        reset_for(1);
        while (!(expect_busy && expect_read))
            @(negedge clk);
        read = 1'b0;
        wait_idle();
        ticks(4);

        // every kind of check was reached
        check(FINISHED, table_checks > 0, "no tick-table check was made");
        check(FINISHED, invariant_checks > 0, "no invariant was checked");
        check(FINISHED, readbacks >= 16 * 6, $sformatf("only %0d read-backs compared", readbacks));

        $display("failures by check: table %0d, invariants %0d %0d %0d %0d %0d, read-back %0d, completion %0d",
                 failed[TABLE], failed[1], failed[2], failed[3], failed[4], failed[5],
                 failed[READBACK], failed[FINISHED]);
        $display("sequencer.failures = %0d", failures);
        $display("sequencer.checks = %0d", checks);
        $display("sequencer.table_checks = %0d", table_checks);
        $display("sequencer.invariant_checks = %0d", invariant_checks);
        $display("sequencer.readbacks = %0d", readbacks);
        $finish;
    end

    // Figures are printed only at the end, so a bench that stops here fails.
    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL %0.3f ns: time limit reached", $realtime);
        $finish;
    end

endmodule
