// ----------------------------------------------------------------------------
// spuram_sequencer.sv   access sequencer for the sixteen-cell row
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module spuram_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        speed,
    input  logic        write,
    input  logic        read,
    output logic        fb,
    output logic        sin,
    output logic        sout,
    output logic [15:0] sel,
    output logic        busy,
    output logic        valid
);

    // ------------------------------------------------------------------------
    // Slot positions
    // ------------------------------------------------------------------------
    localparam logic [2:0] WRITE_RELEASE = 3'd6;
    localparam logic [2:0] READ_VALID    = 3'd4;
    localparam logic [2:0] READ_RELEASE  = 3'd5;

    // ------------------------------------------------------------------------
    // Burst state
    // ------------------------------------------------------------------------
    // A read burst runs a lead-in, its slots and a tail. The lead-in opens
    // sin, closes sout one position later and holds two positions of reset
    // with sout closed, so the output precharges the bit line before the
    // first join. The tail opens sout one position before idle closes sin.
    localparam logic [1:0] SLOTS = 2'd0;
    localparam logic [1:0] LEAD  = 2'd1;
    localparam logic [1:0] TAIL  = 2'd2;

    localparam logic [4:0] LEAD_END_FAST = 5'd2;
    localparam logic [4:0] LEAD_END_SLOW = 5'd11;
    localparam logic [4:0] TAIL_END_SLOW = 5'd3;

    logic       reading;
    logic       fast;
    logic [1:0] phase;
    logic [3:0] slot;
    logic [4:0] tick;

    logic       busy_next;
    logic       reading_next;
    logic       fast_next;
    logic [1:0] phase_next;
    logic [3:0] slot_next;
    logic [4:0] tick_next;

    logic       lead_end;
    logic       tail_end;
    logic       slot_end;

    assign lead_end = tick == (fast ? LEAD_END_FAST : LEAD_END_SLOW);
    assign tail_end = fast ? 1'b1 : (tick == TAIL_END_SLOW);
    assign slot_end = fast ? (tick[2:0] == 3'd7) : (tick == 5'd31);

    // Write wins when both requests are high in idle. Requests are levels,
    // and one sampled while busy is dropped, so a held request starts its
    // burst one idle tick after the running one ends.
    always_comb begin
        busy_next    = busy;
        reading_next = reading;
        fast_next    = fast;
        phase_next   = phase;
        slot_next    = slot;
        tick_next    = tick + 5'd1;

        if (!busy) begin
            tick_next = 5'd0;
            if (write || read) begin
                busy_next    = 1'b1;
                reading_next = !write;
                fast_next    = speed;
                phase_next   = write ? SLOTS : LEAD;
                slot_next    = 4'd0;
            end
        end else begin
            case (phase)
                LEAD: if (lead_end) begin
                    phase_next = SLOTS;
                    tick_next  = 5'd0;
                end
                TAIL: if (tail_end) begin
                    busy_next  = 1'b0;
                    phase_next = SLOTS;
                    tick_next  = 5'd0;
                end
                default: if (slot_end) begin
                    tick_next = 5'd0;
                    slot_next = slot + 4'd1;
                    if (slot == 4'd15) begin
                        busy_next  = reading;
                        phase_next = reading ? TAIL : SLOTS;
                    end
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Output decode
    // ------------------------------------------------------------------------
    // Outputs are decoded from the next state and registered, so every switch
    // line leaves a flop and edges issued on one tick arrive together.
    logic [2:0]  position_next;
    logic [15:0] cell_next;
    logic        fb_next;
    logic        sin_next;
    logic        sout_next;
    logic [15:0] sel_next;
    logic        valid_next;

    assign position_next = fast_next ? tick_next[2:0] : tick_next[4:2];

    always_comb begin
        cell_next = 16'd0;
        cell_next[slot_next] = 1'b1;
    end

    always_comb begin
        fb_next    = 1'b1;
        sin_next   = 1'b1;
        sout_next  = 1'b0;
        sel_next   = 16'd0;
        valid_next = 1'b0;

        if (busy_next && !reading_next) begin
            if (position_next < WRITE_RELEASE) begin
                sel_next = cell_next;
            end
            fb_next = (position_next != WRITE_RELEASE);
        end else if (busy_next) begin
            sin_next = 1'b0;
            case (phase_next)
                LEAD:    sout_next = (position_next != 3'd0);
                TAIL:    sout_next = 1'b0;
                default: begin
                    sout_next = 1'b1;
                    if (position_next < READ_RELEASE) begin
                        sel_next = cell_next;
                        fb_next  = 1'b0;
                    end
                    valid_next = (position_next == READ_VALID);
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // Reset is asserted asynchronously. Its release needs no synchronizer
    // while write and read are low, because the idle state maps onto itself.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            reading <= 1'b0;
            fast    <= 1'b0;
            phase   <= SLOTS;
            slot    <= 4'd0;
            tick    <= 5'd0;
            fb      <= 1'b1;
            sin     <= 1'b1;
            sout    <= 1'b0;
            sel     <= 16'd0;
            valid   <= 1'b0;
        end else begin
            busy    <= busy_next;
            reading <= reading_next;
            fast    <= fast_next;
            phase   <= phase_next;
            slot    <= slot_next;
            tick    <= tick_next;
            fb      <= fb_next;
            sin     <= sin_next;
            sout    <= sout_next;
            sel     <= sel_next;
            valid   <= valid_next;
        end
    end

endmodule
