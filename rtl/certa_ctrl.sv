// certa_ctrl: wake-up and power-down controller of the certa macro
// (architecture, Section 6 "Controller and wake-up"; design review, findings R1, R2 and R4).
//
// States: OFF -> WAIT -> PRE -> READY -> DOWN -> OFF.
//   OFF    switches open (pwr_on = arr_on = 0): reset, and power-down with VDD up.
//   WAIT   switches closed, W cycles for VDDP and VDDA to settle.
//   PRE    one cycle of bitline precharge (pre_en).
//   READY  accesses accepted (ready).
//   DOWN   ready has fallen; the switches open on the next rising edge.
// POR_N low resets every register at once; its release passes a two-flip-flop synchroniser.
// The state register moves on CLK's rising edge. pre_en and ready are retimed on CLK's falling
// edge, so the periphery, which samples them on the rising edge, never sees them change there.
// Every output is 0 in reset, and 0 is the retention state.

`timescale 1ns / 10ps

module certa_ctrl (
    input  wire clk,     // 4 MHz; accesses start on the rising edge
    input  wire por_n,   // power-on reset, active low, asynchronous assertion
    input  wire pd,      // power-down request, changes on CLK's falling edge
    output wire pwr_on,  // closes the periphery header
    output wire arr_on,  // moves the array from VRET to VDD
    output wire pre_en,  // holds the bitlines in precharge
    output wire ready    // accesses are accepted
);

    // Wait cycles between closing the switches and precharge. Rising edges counted from a POR_N
    // release just after an edge, CLK at 4 MHz (architecture, Section 6; second cut, W = 1):
    //   edge 1, 2   0.25, 0.50 us  synchroniser
    //   edge 3      0.75 us        OFF -> WAIT: pwr_on = arr_on = 1, counter = W = 1
    //   edge 4      1.00 us        WAIT -> PRE: pre_en rises at the next falling edge
    //   edge 5      1.25 us        PRE -> READY: pre_en falls, ready rises at the next falling edge
    //   edge 6      1.50 us        first access accepted
    // VDDA and VDDP settle within the one WAIT cycle at slow with room (the wakeup bench), so the
    // 2 us row holds with a clock up to 25 % slow. W = 2 puts the first access on edge 7 (1.75 us).
    localparam int W = 1;

    typedef enum logic [2:0] {
        OFF   = 3'd0,
        WAIT  = 3'd1,
        PRE   = 3'd2,
        READY = 3'd3,
        DOWN  = 3'd4
    } state_t;

    state_t     state;
    logic [1:0] count;   // wait cycles left in WAIT
    logic [1:0] sync;    // POR_N release synchroniser; sync[1] = released
    logic       on_q;    // its own register, so that pwr_on and arr_on never glitch on a state change
    logic       pre_q;   // falling-edge retimed (state == PRE)
    logic       ready_q; // falling-edge retimed (state == READY)

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            state <= OFF;
            count <= '0;
            on_q  <= 1'b0;
        end else begin
            case (state)
                OFF:
                    if (sync[1] && !pd) begin
                        state <= WAIT;
                        count <= 2'(W);
                        on_q  <= 1'b1;
                    end
                WAIT:
                    if (count == 2'd1) state <= PRE;
                    else               count <= count - 2'd1;
                PRE:
                    state <= READY;
                READY:
                    if (pd) state <= DOWN;
                DOWN: begin
                    state <= OFF;
                    on_q  <= 1'b0;
                end
                default: begin
                    state <= OFF;
                    on_q  <= 1'b0;
                end
            endcase
        end
    end

    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) begin
            pre_q   <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            pre_q   <= (state == PRE);
            ready_q <= (state == READY);
        end
    end

    assign pwr_on = on_q;
    assign arr_on = on_q;
    assign pre_en = pre_q;
    assign ready  = ready_q;

endmodule
