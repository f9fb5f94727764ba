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
// The registers run on gclk, CLK through a latch-and-AND clock gate that stops it while no register
// can change: in READY with PD = 0, and in OFF with PD = 1 once the synchroniser has passed (the
// macro's standby states). The gate changes no edge: every register changes on the same CLK edge as
// on the raw clock.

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

    // Binary states (fsm_encoding none: 3 registers, not one-hot's 5). state[2] is 1 in WAIT, PRE,
    // READY and DOWN, where the switches are closed: it is pwr_on and arr_on itself, a register's
    // output that never glitches on a state change, so no register of its own (on_q is its name).
    typedef enum logic [2:0] {
        OFF   = 3'b000,
        WAIT  = 3'b100,
        PRE   = 3'b101,
        READY = 3'b111,
        DOWN  = 3'b110
    } state_t;

    (* fsm_encoding = "none" *)
    state_t     state;
    logic [1:0] count;   // wait cycles left in WAIT; with W = 1 never read (below), and the flow drops it
    logic [1:0] sync;    // POR_N release synchroniser; sync[1] = released
    logic       on_q;    // switches closed: state[2]
    logic       pre_q;   // falling-edge retimed (state == PRE)
    logic       ready_q; // falling-edge retimed (state == READY)

    assign on_q = state[2];

    // Clock gate (architecture, section 10; design review, D13). On the raw CLK the routed controller
    // cost about 240 fJ a cycle at typical (0.9 V) with nothing to do, every flip-flop's clock
    // inverters and the clock tree toggling on both edges (wakeup bench: 362.7 fJ an idle cycle against
    // 121.2 with the ideal controller), more than the macro's whole idle-cycle limit of 151 fJ. idle is
    // 1 when no register can change on the next rising edge, nor pre_q or ready_q on the falling edge
    // after it: READY with PD = 0 once ready is up, and OFF with PD = 1 once the synchroniser has
    // passed. In READY with ready up, pre_q is already 0; in OFF, ready_q and pre_q are always 0 (OFF
    // follows DOWN, whose falling edge cleared ready_q, or reset), so neither needs a term.
    // The enable is latched while CLK is low (transparent low) and ANDed with CLK, so gclk is CLK's own
    // pulse or stays low, with no glitch: the latch's output changes only while CLK is low, when the
    // AND's output is 0 whatever it is. A change of PD (on CLK's falling edge, half a cycle before the
    // rising edge that samples it) passes the open latch in time for that edge, so PD acts on the same
    // edge as on the raw clock. pre_q and ready_q take gclk's falling edge, which follows every rising
    // edge it passes: they are sampled after every change of state, exactly as on CLK. The latch holds
    // no state of the controller and needs no reset: POR_N clears every register at once with or without
    // gclk, and with sync at 0 the enable is 1, so the first low phase of CLK opens the gate.
    // The flow (SYNTHESIS, defined by its front end) takes the kit's integrated clock gate cell,
    // sg13g2_lgcp_1: this latch and AND drawn as one cell, whose Liberty gives the timer a clock gating
    // check on its enable (flow/sta.tcl times PD to it). Icarus cannot compile the kit's Verilog models
    // ("ifnone with an edge-sensitive path"), so a simulation takes the cell's function as the kit's model
    // writes it: a latch open while CLK is low, then an AND with CLK.
    logic idle;    // nothing can change on the next edges
    logic gclk;    // the registers' clock

    assign idle = (state == READY && !pd && ready_q) || (state == OFF && pd && sync[1]);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_gate (.GCLK(gclk), .CLK(clk), .GATE(!idle));
`else
    logic en_l;    // !idle, latched while CLK is low

    always_latch
        if (!clk) en_l <= !idle;

    assign gclk = clk & en_l;
`endif

    always_ff @(posedge gclk or negedge por_n) begin
        if (!por_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // WAIT lasts W cycles. With W = 1 it lasts its one cycle whatever the counter, which then drives
    // nothing and the flow drops (two registers and their gates); W = 2 counts.
    always_ff @(posedge gclk or negedge por_n) begin
        if (!por_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            case (state)
                OFF:
                    if (sync[1] && !pd) begin
                        state <= WAIT;
                        count <= 2'(W);
                    end
                WAIT:
                    if (W == 1 || count == 2'd1) state <= PRE;
                    else                         count <= count - 2'd1;
                PRE:
                    state <= READY;
                READY:
                    if (pd) state <= DOWN;
                DOWN:
                    state <= OFF;
                default:
                    state <= OFF;
            endcase
        end
    end

    always_ff @(negedge gclk or negedge por_n) begin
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
