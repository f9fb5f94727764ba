// certa_model: real-number behavioural model of the certa macro (architecture, Sections 2, 3, 5 and 7).
//
// It has the macro's pins, with the two rails as real voltages, and holds the real controller
// (rtl/certa_ctrl.sv, instance u_ctrl); the rest is the analog part around it, written as its equations:
//
//   t_access_ns = t_accept + t_prewle + t_wl + t_split + t_sae + t_sense + t_q        (Section 5)
//   e_read_pj   = e_accept + e_prewle + e_wl + e_split + e_sae + e_sense + e_q + e_leak (Section 7)
//   e_stage     = VDD * (charge of the stage from its supplies over one whole cycle - i_settled * t_cycle)
//   e_leak      = VDD * i_leak * t_cycle, i_leak the read path's settled static current, t_cycle 250 ns
//   i_ret_na    = i_array + i_power                                                    (Section 7)
//   vdda        = vdd if arr_on and vdd >= v_dead, else vret                           (Section 3)
//   stored data = x once vdda < v_keep                                                 (hold margin)
//   READY       = the controller's ready; Q = 0 while pwr_on = 0 or once READY has fallen (Section 2)
//   bitlines    = precharged from the fall of the PRE cycle's pre_en until the periphery goes off (Section 6)
//
// Each parameter is a real read at time 0 from a plusarg (+t_wl_ns=1.2 and so on); without it the
// default is the architecture's slow budget (Section 5) or its split (Section 7). A bench that sets
// the stage figures from block simulations at a corner gets that corner's access time and energy.
// Simulation model only: real arithmetic and # delays; not synthesised.

`timescale 1ns / 1ps

module certa_model (
    input  real        vdd,      // main rail, V
    input  real        vret,     // retention rail, V
    input  wire        clk, por_n, pd, cs, we,
    input  wire [3:0]  a,
    input  wire [15:0] d,
    output logic [15:0] q,
    output wire        ready
);

    // ---- stage delays of a read, ns (Section 5, slow at 0.9 V, 0 C) ----
    real t_accept_ns;   // edge to accept and registers (certa_timing, certa_io)
    real t_prewle_ns;   // pre_n to rle, the replica row's enable, which leads wle (certa_timing; section 10)
    real t_wl_ns;       // decoder and replica WL (certa_rowdec): rle to rwl, which copies a row's path
    real t_split_ns;    // bitline split (certa_array): rwl to rbl at half VDD, the replica column timing the
                        // split that the SAs see (the data WLs rise after rwl; sae ends them, section 10)
    real t_sae_ns;      // rbl to sae (replica column, certa_timing)
    real t_sense_ns;    // sense (certa_sa)
    real t_q_ns;        // Q into 10 fF (certa_io)

    // ---- read energy per stage, pJ (Section 7's split at typical, 0.9 V) ----
    // Each stage's term is the charge its block simulation draws from its supplies over one whole 250 ns
    // cycle (the edge that starts it, the falling edge, the precharge and the nodes' settling), less the
    // block's settled static current over that cycle, times VDD: a stage's dynamic energy, counted once.
    real e_accept_pj;   // clock, timing and registers (0.15 + 0.1): certa_timing and certa_io over the cycle
                        // but for the two windows below; CLK's fall, wle's and sae's fall and pre_n's included
    real e_prewle_pj;   // pre_n to wle: the charge between the two edges
    real e_wl_pj;       // decoder and WL: certa_rowdec over the cycle, the WL's rise and fall
    real e_split_pj;    // bitlines and their precharge (0.35) and the replica column (0.03): each column's
                        // discharged bitline and rbl, restored by the precharge after the WL falls
    real e_sae_pj;      // sae driver: rbl's detector and the sae chain as sae rises (its fall: e_accept)
    real e_sense_pj;    // SAs: firing, the output latch and the reset when sae falls, 16 columns
    real e_q_pj;        // Q with 10 fF: the Q drivers, every Q changing
    real e_leak_pj;     // leakage: the read path's settled static current over one cycle, times VDD (the
                        // blocks' current at the end of their decks' cycle, once the restore has settled)

    // ---- retention currents, nA (Section 7's split at typical, 27 C) ----
    real i_array_na;    // array and replica column on VRET
    real i_power_na;    // switches, VMAX selector and drivers

    // ---- levels, V ----
    real v_dead;        // VDD under it counts as gone (Section 3: controller registers and outputs at 0)
    // v_keep: the lowest array supply that keeps data, 0.3 V: the lowest rail at which the cell still
    // meets the hold margin row (at least 60 mV, mean - 3 sigma of 50) at fast and at fs (the corner the
    // specification names the weakest for hold). `signoff sim signoff/certa.toml hsnm --corner fast,fs --samples 50 --at vret=V` gave
    // at fs 60.8 mV at 0.3 V (31.8 at 0.25, 2.8 at 0.2) and at fast 90.3 mV at 0.3 V (66.0 at 0.25,
    // 40.0 at 0.2); typical, slow and sf were not run at these rails. The row's margin, not the bare
    // flip point, is the criterion: the model keeps a word only down to a rail measured to meet the row.
    real v_keep;

    // ---- figures (a bench reads them hierarchically) ----
    real    t_access_ns;  // clock edge to Q valid
    real    e_read_pj;    // energy of one read
    real    i_ret_na;     // retention current, both rails
    real    e_total_pj;   // energy of every read accepted so far
    integer reads;        // reads accepted so far

    bit params_read = 1'b0;

    initial begin
        if (!$value$plusargs("t_accept_ns=%f", t_accept_ns)) t_accept_ns = 0.7;
        if (!$value$plusargs("t_prewle_ns=%f", t_prewle_ns)) t_prewle_ns = 0.3;
        if (!$value$plusargs("t_wl_ns=%f",     t_wl_ns))     t_wl_ns     = 1.5;
        if (!$value$plusargs("t_split_ns=%f",  t_split_ns))  t_split_ns  = 1.0;
        if (!$value$plusargs("t_sae_ns=%f",    t_sae_ns))    t_sae_ns    = 0.5;
        if (!$value$plusargs("t_sense_ns=%f",  t_sense_ns))  t_sense_ns  = 0.5;
        if (!$value$plusargs("t_q_ns=%f",      t_q_ns))      t_q_ns      = 1.0;
        if (!$value$plusargs("e_accept_pj=%f", e_accept_pj)) e_accept_pj = 0.25;
        if (!$value$plusargs("e_prewle_pj=%f", e_prewle_pj)) e_prewle_pj = 0.05;
        if (!$value$plusargs("e_wl_pj=%f",     e_wl_pj))     e_wl_pj     = 0.1;
        if (!$value$plusargs("e_split_pj=%f",  e_split_pj))  e_split_pj  = 0.38;
        if (!$value$plusargs("e_sae_pj=%f",    e_sae_pj))    e_sae_pj    = 0.05;
        if (!$value$plusargs("e_sense_pj=%f",  e_sense_pj))  e_sense_pj  = 0.1;
        if (!$value$plusargs("e_q_pj=%f",      e_q_pj))      e_q_pj      = 0.1;
        if (!$value$plusargs("e_leak_pj=%f",   e_leak_pj))   e_leak_pj   = 0.05;
        if (!$value$plusargs("i_array_na=%f",  i_array_na))  i_array_na  = 6.0;
        if (!$value$plusargs("i_power_na=%f",  i_power_na))  i_power_na  = 1.0;
        if (!$value$plusargs("v_dead=%f",      v_dead))      v_dead      = 0.5;
        if (!$value$plusargs("v_keep=%f",      v_keep))      v_keep      = 0.3;

        t_access_ns = t_accept_ns + t_prewle_ns + t_wl_ns + t_split_ns + t_sae_ns + t_sense_ns + t_q_ns;
        e_read_pj   = e_accept_pj + e_prewle_pj + e_wl_pj + e_split_pj + e_sae_pj + e_sense_pj + e_q_pj
                    + e_leak_pj;
        i_ret_na    = i_array_na + i_power_na;
        e_total_pj  = 0.0;
        reads       = 0;
        params_read = 1'b1;
    end

    // ---- main domain: the controller lives on VDD; its registers are lost with its supply ----
    wire vdd_up = params_read && (vdd >= v_dead);
    // The controller is held in reset while VDD is gone. Its reset starts high and takes its value
    // once every process waits (#0), so POR_N low at time 0 is an edge that resets it at once, as
    // the level does on silicon, rather than a time-0 race left to the first clock edge.
    logic ctrl_por_n = 1'b1;
    initial begin
        #0;
        forever begin
            ctrl_por_n = por_n & vdd_up;
            @(por_n or vdd_up);
        end
    end
    wire pwr_on, arr_on, pre_en, ready_c;

    certa_ctrl u_ctrl (
        .clk   (clk),
        .por_n (ctrl_por_n),
        .pd    (pd),
        .pwr_on(pwr_on),
        .arr_on(arr_on),
        .pre_en(pre_en),
        .ready (ready_c)
    );

    // READY is the controller's ready net itself: the macro's READY pin is the controller's ready output,
    // with no gate after it (the macro's netlist, subcircuit certa). With VDD gone the model holds the
    // controller in reset, its registers being lost with their supply, and that is what takes READY to 0.
    assign ready = ready_c;

    // ---- periphery domain (Section 3): VDDP from VDD through the header while pwr_on = 1 ----
    // The timing block, the registers and the SAs sit on VDDP: an access needs it up.
    wire vddp_up = pwr_on & vdd_up;

    // ---- array domain (Section 3): VDDA = VDD through the main switch in ACTIVE, else VRET ----
    real vdda;
    always @* vdda = (arr_on && vdd_up) ? vdd : vret;

    logic [15:0] mem [0:15];   // unknown until written

    task automatic lose_all;
        for (int i = 0; i < 16; i++) mem[i] = 'x;
    endtask

    // below v_keep the cells lose their state, and stay unknown until written again; judged after the
    // time step's other updates (#0), so that a rail's zero-width ordering step loses nothing
    always @(vdda or params_read) begin
        #0;
        if (params_read && vdda < v_keep) lose_all();
    end

    // ---- bitline precharge (Sections 5 and 6) ----
    // pre_en = 1 holds pre_n low: the precharge stays on and the WL cannot rise (wle waits for pre_n).
    // The bitlines count as precharged from the fall of a pre_en pulse run with the periphery up, and
    // stay so while it stays up (every CLK-low phase precharges them again); they are lost when VDDP
    // goes. The model credits no precharge before the PRE cycle: VDDP is still settling in WAIT
    // (Section 6), so the bitlines' level before it is not known to the model.
    logic pre_run = 1'b0;      // pre_en has been high since the periphery came up
    logic bl_pre  = 1'b0;      // the bitlines are precharged (x: not known)
    always @(pre_en or vddp_up) begin
        if (vddp_up === 1'b0) begin
            pre_run = 1'b0;
            bl_pre  = 1'b0;
        end else if (vddp_up !== 1'b1 || pre_en === 1'bx || pre_en === 1'bz) begin
            bl_pre  = 1'bx;
        end else if (pre_en === 1'b1) begin
            pre_run = 1'b1;
        end else if (pre_run) begin                       // pre_en fell after a pulse on the powered periphery
            bl_pre  = 1'b1;
        end
    end

    // ---- access (Section 5) ----
    // accept = cs . ready . !pd on the powered periphery, as seen just before the rising edge (inputs and
    // READY change on the falling edge). aborts counts the falls of READY (PD, POR_N, VDD gone): wle, wen
    // and sae drop at once, and an access in flight is cut. An access accepted while pre_en = 1 raises no
    // WL (PATH_HELD): a write writes nothing, and a read fires no sae, so the SA latches and Q keep what
    // they held. One accepted before the bitlines were precharged, or with pre_en unknown, finds the
    // bitlines at a level the model does not know (PATH_UNKNOWN): a read gives x, a write leaves the word x.
    localparam int PATH_OK = 0, PATH_HELD = 1, PATH_UNKNOWN = 2;
    logic [15:0] q_r = '0;     // the SA output latches: cleared while READY = 0
    integer      aborts = 0;
    integer      writes = 0;   // writes accepted so far

    task automatic do_write(input integer ab, input logic [3:0] addr, input logic [15:0] word, input int path);
        if (path == PATH_HELD) return;                    // pre_n held low: the WL never rises
        #(t_accept_ns + t_prewle_ns + t_wl_ns);           // the WL is up
        if (ab != aborts) return;                         // cut before the WL rose: nothing written
        #(t_split_ns);                                    // the write driver pulls BL under the cell's trip
        if (^addr === 1'bx)          lose_all();
        else if (ab != aborts)       mem[addr] = 'x;      // cut while the cell flipped
        else if (path != PATH_OK)    mem[addr] = 'x;      // the other bitline at an unknown level
        else                         mem[addr] = word;
    endtask

    task automatic do_read(input integer ab, input logic [3:0] addr, input int path);
        logic [15:0] word;
        if (path == PATH_HELD) return;                    // no WL, rbl stays high: sae never fires
        #(t_accept_ns + t_prewle_ns + t_wl_ns + t_split_ns + t_sae_ns);   // sae: the SAs take the split
        if (ab != aborts) return;
        word = (path == PATH_OK) ? mem[addr] : 'x;        // x for an unknown address too
        #(t_sense_ns + t_q_ns);                           // SA latch, then Q into 10 fF
        if (ab == aborts) q_r = word;
    endtask

    always @(posedge clk) begin : accept
        logic acc;
        int   path;
        acc  = cs & ready & ~pd & vddp_up;
        path = (pre_en === 1'b1) ? PATH_HELD : (pre_en === 1'b0 && bl_pre === 1'b1) ? PATH_OK : PATH_UNKNOWN;
        if (acc === 1'b1) begin
            if (we === 1'b1) begin
                writes = writes + 1;
                fork do_write(aborts, a, d, path); join_none
            end else if (we === 1'b0) begin
                reads      = reads + 1;
                e_total_pj = e_total_pj + e_read_pj;
                fork do_read(aborts, a, path); join_none
            end else begin                                // unknown WE: the word and Q are unknown
                if (^a === 1'bx) lose_all(); else mem[a] = 'x;
                q_r = 'x;
            end
        end else if (acc === 1'bx && we !== 1'b0) begin  // an access that may have been a write
            if (^a === 1'bx) lose_all(); else mem[a] = 'x;
        end
    end

    always @(ready)
        if (ready !== 1'b1) begin
            aborts = aborts + 1;
            q_r    = '0;
        end

    // Q holds the last read until READY falls (the SA latches are cleared while READY = 0), and the Q
    // drivers' clamp on the VDD side holds it at 0 while pwr_on = 0
    assign q = pwr_on ? q_r : 16'h0000;

endmodule
