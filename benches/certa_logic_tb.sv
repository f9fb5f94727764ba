// certa_logic_tb: self-checking bench of the controller (rtl/certa_ctrl.sv) inside the real-number
// model (rtl/certa_model.sv), in Icarus. Row logic_bench: figure logic.failures, the number of checks
// that failed, each counted once (benches/logic.sh runs it).
//
// CLK is 4 MHz (250 ns). The tag changes CS, WE, PD, A and D 1 ns after CLK's falling edge
// (architecture, Section 2). Rising edges of a wake are counted as architecture Section 6 counts them,
// from the release: with W = 1 READY rises at the falling edge after edge 5 and the first access is
// taken on edge 6. The checks, each named in its message:
//   wake_edge       POR_N released at 11 offsets across the clock period (0.1 ns to 249.9 ns after a
//                   rising edge), and after retention, PD and the POR_N cuts: READY is first seen high at
//                   rising edge 6 after the release, and not earlier (design review R1); a wake by PD's
//                   fall with POR_N high, which has no synchroniser to pass, at edge 4
//   first_access    every wake offers an access on every edge up to its first access edge (6; 4 for the
//                   wake by PD), and the access on that edge is taken there and only there: the model's
//                   count of accepted accesses moves by one at that edge; a read's Q is 0 until
//                   t_access_ns after it and then the word, a write's word reads back (design review D5)
//   ready_on_fall   READY rises only while CLK is low (it changes on the falling edge)
//   readback        16 words written and read back, Q valid t_access_ns after the edge and not before
//   not_ready       no access accepted while READY = 0: the accesses a wake offers before its first
//                   access edge (writes of a wrong word to address 5, or reads) are not counted by the
//                   model and do not change the memory
//   pd_edge         an access on the PD edge (the edge where PD = 1 is first seen) is not taken, read
//                   or write, and Q holds until READY falls (design review R4)
//   retention       PD, VDD to 0 with VRET at 0.7 V, wake: every word written before reads back
//   por_mid_access  POR_N asserted inside a write (WL up, cell flipping) and inside a read, before sae
//                   and after it: READY and Q at 0 at once, the read never reaches Q, not even after
//                   the wake, and the other words keep their data
//   q_zero          Q = 0 whenever READY = 0
//   vdd_collapse    VDD collapses in READY with POR_N high and PD = 0 (design review R5, the case without
//                   POR_N): READY and Q at 0, the data kept on VRET, and READY first seen at edge 6 after
//                   VDD returns, with the first access taken there
//   vret_lost       the model's side: VDD cut with VRET at 0 leaves the data unknown (x), not kept
//   reset_outputs   while the controller is in reset (POR_N low, or VDD gone) every controller output,
//                   pwr_on, arr_on, pre_en and ready, read through the model's instance u_ctrl, is 0, and
//                   so are READY and Q (architecture Section 3: every controller output is 0 in reset)
//   reset_registers in reset every register of the controller (sync, state, count, on_q, pre_q, ready_q)
//                   holds its reset value, 0 (the controller's own rule: POR_N low resets every register)
//   pre_ready       pre_en and READY are never 1 together (Section 6: pre_en falls where ready rises)
// Every wait is bounded by a count of clock edges. It prints `failures = N` and `logic bench: end`.

`timescale 1ns / 1ps

module certa_logic_tb;

    localparam real T_CLK = 250.0;             // 4 MHz
    localparam int  MAX_WAKE_EDGES = 20;       // a wake that has not raised READY by then has failed
    localparam int  FIRST_EDGE = 6;            // edge of the first access after a POR_N release or VDD's return
    localparam int  FIRST_EDGE_PD = 4;         // the same after PD's fall with POR_N high (no synchroniser)

    real vdd  = 0.9;
    real vret = 0.7;
    logic clk = 1'b0, por_n = 1'b0, pd = 1'b0, cs = 1'b0, we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    wire  [15:0] q;
    wire         ready;

    certa_model dut (
        .vdd(vdd), .vret(vret), .clk(clk), .por_n(por_n), .pd(pd), .cs(cs), .we(we),
        .a(a), .d(d), .q(q), .ready(ready)
    );

    always #(T_CLK / 2) clk = ~clk;

    // ---- check bookkeeping: each check counts once ----
    localparam int N_CHECKS = 14;
    localparam int WAKE_EDGE = 0, FIRST_ACCESS = 1, READY_ON_FALL = 2, READBACK = 3, NOT_READY = 4,
                   PD_EDGE = 5, RETENTION = 6, POR_MID = 7, Q_ZERO = 8, VDD_COLLAPSE = 9, VRET_LOST = 10,
                   RESET_OUTPUTS = 11, RESET_REGISTERS = 12, PRE_READY = 13;
    bit     failed [0:N_CHECKS-1];
    integer messages = 0;

    function automatic string check_name(input int k);
        case (k)
            WAKE_EDGE:       return "wake_edge";
            FIRST_ACCESS:    return "first_access";
            READY_ON_FALL:   return "ready_on_fall";
            READBACK:        return "readback";
            NOT_READY:       return "not_ready";
            PD_EDGE:         return "pd_edge";
            RETENTION:       return "retention";
            POR_MID:         return "por_mid_access";
            Q_ZERO:          return "q_zero";
            VDD_COLLAPSE:    return "vdd_collapse";
            VRET_LOST:       return "vret_lost";
            RESET_OUTPUTS:   return "reset_outputs";
            RESET_REGISTERS: return "reset_registers";
            PRE_READY:       return "pre_ready";
            default:         return "unknown";
        endcase
    endfunction

    task automatic fail(input int k, input string msg);
        if (messages < 200) $display("FAIL %s at %0.3f ns: %s", check_name(k), $realtime, msg);
        messages++;
        failed[k] = 1'b1;
    endtask

    // ---- monitors ----
    bit monitors_on = 1'b0;   // from the end of the first reset

    always @(q or ready) begin
        #0;                  // after the time step's other updates: no zero-width ordering glitch
        if (monitors_on && ready !== 1'b1 && q !== 16'h0000)
            fail(Q_ZERO, $sformatf("READY = %b, Q = %h", ready, q));
    end

    always @(posedge ready)
        if (monitors_on && clk !== 1'b0)
            fail(READY_ON_FALL, "READY rose while CLK was high");

    always @(dut.u_ctrl.pre_en or ready) begin
        #0;
        if (monitors_on && dut.u_ctrl.pre_en === 1'b1 && ready === 1'b1)
            fail(PRE_READY, "pre_en and READY both 1");
    end

    // ---- the controller in reset ----
    task automatic check_in_reset(input string what);
        if (dut.u_ctrl.pwr_on !== 1'b0 || dut.u_ctrl.arr_on !== 1'b0 || dut.u_ctrl.pre_en !== 1'b0 ||
            dut.u_ctrl.ready !== 1'b0 || ready !== 1'b0 || q !== 16'h0000)
            fail(RESET_OUTPUTS, $sformatf("%s: pwr_on %b, arr_on %b, pre_en %b, ready %b; READY %b, Q %h", what,
                 dut.u_ctrl.pwr_on, dut.u_ctrl.arr_on, dut.u_ctrl.pre_en, dut.u_ctrl.ready, ready, q));
        if (dut.u_ctrl.sync !== 2'b00 || dut.u_ctrl.state !== 3'd0 || dut.u_ctrl.count !== 2'd0 ||
            dut.u_ctrl.on_q !== 1'b0 || dut.u_ctrl.pre_q !== 1'b0 || dut.u_ctrl.ready_q !== 1'b0)
            fail(RESET_REGISTERS, $sformatf("%s: sync %b, state %b, count %b, on_q %b, pre_q %b, ready_q %b", what,
                 dut.u_ctrl.sync, dut.u_ctrl.state, dut.u_ctrl.count, dut.u_ctrl.on_q, dut.u_ctrl.pre_q,
                 dut.u_ctrl.ready_q));
    endtask

    // ---- the tag's side ----
    function automatic logic [15:0] pattern(input int i);
        return 16'hA5C3 ^ (16'h1111 * i[3:0]) ^ {i[3:0], 12'h000};
    endfunction

    logic [15:0] expected [0:15];

    task automatic to_fall;              // 1 ns after the next falling edge: the tag's launch point
        @(negedge clk);
        #1;
    endtask

    task automatic write_word(input logic [3:0] addr, input logic [15:0] data);
        to_fall();
        cs = 1'b1; we = 1'b1; a = addr; d = data;
        to_fall();
        cs = 1'b0; we = 1'b0;
        expected[addr] = data;
    endtask

    // a read: Q checked just before and just after t_access_ns from the accepting edge; returns Q
    task automatic read_word(input logic [3:0] addr, output logic [15:0] data, input int k);
        logic [15:0] q_before;
        to_fall();
        cs = 1'b1; we = 1'b0; a = addr;
        @(posedge clk);
        q_before = q;
        #(dut.t_access_ns - 0.05);
        if (q !== q_before)
            fail(k, $sformatf("read of word %0d: Q moved to %h before t_access_ns", addr, q));
        #0.1;
        data = q;
        to_fall();
        cs = 1'b0;
    endtask

    task automatic check_word(input logic [3:0] addr, input int k, input string what);
        logic [15:0] got;
        read_word(addr, got, k);
        if (got !== expected[addr])
            fail(k, $sformatf("%s: word %0d read %h, wrote %h", what, addr, got, expected[addr]));
    endtask

    task automatic check_all(input int k, input string what, input int skip);
        for (int i = 0; i < 16; i++)
            if (i != skip) check_word(i[3:0], k, what);
    endtask

    // ---- a wake ----
    // Called in reset (POR_N low, or VDD under v_dead, or PD = 1 in OFF). The release comes `offset` ns
    // after a rising edge: POR_N rises (REL_POR), VDD returns from under v_dead to 0.9 V with POR_N high
    // (REL_VDD), or PD falls with POR_N high (REL_PD; offset 126 ns, the tag's launch point). The tag
    // offers an access on every edge from the release to the wake's first access edge (6, or 4 for
    // REL_PD) and none after it:
    //   rd = 1: a read of word a6 on every edge; the edges before the first take none, the first takes
    //           it, and Q is 0 until t_access_ns after that edge and then shows the word
    //   rd = 0: a write of a wrong word to address 5 on the edges before the first (none taken), then of
    //           w6 to word a6 on the first, which then reads back
    // READY must be first seen at the first access edge (check k_edge: wake_edge or vdd_collapse).
    localparam int REL_POR = 0, REL_VDD = 1, REL_PD = 2;

    task automatic wake(input string what, input int rel, input real offset, input bit rd,
                        input logic [3:0] a6, input logic [15:0] w6, input int k_edge);
        int          first, first_edge, reads0, writes0, taken, n_last;
        logic [15:0] wrong, got;
        first = (rel == REL_PD) ? FIRST_EDGE_PD : FIRST_EDGE;
        wrong = $isunknown(expected[5]) ? 16'h3C3C : ~expected[5];
        if (rd && (expected[a6] === 16'h0000 || $isunknown(expected[a6])))
            $fatal(1, "logic bench: %s offers a read of word %0d, whose word %h shows nothing on Q", what, a6,
                   expected[a6]);
        // the access of the edges before the first, set up while still in reset
        to_fall();
        cs = 1'b1;
        if (rd) begin we = 1'b0; a = a6; end
        else    begin we = 1'b1; a = 4'd5; d = wrong; end
        reads0  = dut.reads;
        writes0 = dut.writes;
        @(posedge clk);
        #(offset);
        case (rel)
            REL_POR: por_n = 1'b1;
            REL_VDD: vdd = 0.9;
            default: pd = 1'b0;
        endcase
        first_edge = 0;
        n_last     = 0;
        for (int n = 1; n <= MAX_WAKE_EDGES && n_last == 0; n++) begin
            @(posedge clk);
            if (first_edge == 0 && ready !== 1'b0) first_edge = n;   // READY as seen by this edge
            #0.01;                                                   // the model's accept has run
            taken = rd ? dut.reads - reads0 : dut.writes - writes0;
            if (n < first && taken != 0)
                fail(NOT_READY, $sformatf("%s: %0d %s taken by edge %0d, before the first access edge %0d",
                                          what, taken, rd ? "reads" : "writes", n, first));
            if (n == first) begin
                if (taken != 1)
                    fail(FIRST_ACCESS, $sformatf("%s: %0d %s taken by edge %0d, the first access edge, not 1",
                                                 what, taken, rd ? "reads" : "writes", n));
                if (rd) begin
                    if (q !== 16'h0000)
                        fail(FIRST_ACCESS, $sformatf("%s: Q = %h at edge %0d, before its read", what, q, n));
                    #(dut.t_access_ns - 0.06);
                    if (q !== 16'h0000)
                        fail(FIRST_ACCESS, $sformatf("%s: Q = %h before t_access_ns after edge %0d", what, q, n));
                    #0.1;
                    got = q;
                    if (got !== expected[a6])
                        fail(FIRST_ACCESS, $sformatf("%s: the read of word %0d on edge %0d gave %h, not %h",
                                                     what, a6, n, got, expected[a6]));
                end
            end
            if (n > first && taken != 1)
                fail(FIRST_ACCESS, $sformatf("%s: %0d accesses taken by edge %0d", what, taken, n));
            if (n > first && first_edge != 0) n_last = n;
            // the tag's inputs for the next edge
            to_fall();
            if (n == first - 1 && !rd) begin a = a6; d = w6; end
            if (n == first) begin cs = 1'b0; we = 1'b0; end
        end
        cs = 1'b0; we = 1'b0;
        if (first_edge != first)
            fail(k_edge, $sformatf("%s, released %0.2f ns after an edge: READY first seen at edge %0d, not %0d",
                                   what, offset, first_edge, first));
        if (!rd) begin
            expected[a6] = w6;
            check_word(a6, FIRST_ACCESS, {what, ": the write on the first access edge"});
            if (!$isunknown(expected[5]))
                check_word(4'd5, NOT_READY, {what, ": after writes offered before the first access edge"});
        end
    endtask

    task automatic reset_cycles(input int n);     // POR_N low for n cycles, asserted after a falling edge
        to_fall();
        por_n = 1'b0;
        repeat (n) @(posedge clk);
        #1 check_in_reset($sformatf("POR_N low for %0d cycles", n));
    endtask

    real offsets [0:10] = '{0.1, 1.0, 31.25, 62.5, 93.75, 125.5, 156.25, 187.5, 218.75, 249.0, 249.9};

    initial begin : main
        logic [15:0] got, held;
        int          reads0, nfail;
        real         t_sae, cuts [0:1];

        for (int i = 0; i < 16; i++) expected[i] = 'x;

        // POR_N low from time 0, every input driven
        #1 check_in_reset("POR_N low from time 0, at 1 ns");
        repeat (3) @(posedge clk);
        #1 check_in_reset("POR_N low, three edges");
        monitors_on = 1'b1;

        // first wake, with a write of word 0 on its first access edge, then the rest of the pattern
        wake("first wake", REL_POR, 0.1, 1'b0, 4'd0, pattern(0), WAKE_EDGE);
        for (int i = 1; i < 16; i++) write_word(i[3:0], pattern(i));
        check_all(READBACK, "after writing", -1);

        // wake-up at offsets across the period; the tag offers writes (even offsets in the list, to word 10
        // on the first access edge) or reads (odd ones, of word j) on every edge up to the first access edge
        foreach (offsets[j]) begin
            reset_cycles(2);
            if (j % 2 == 1) wake("POR_N wake", REL_POR, offsets[j], 1'b1, j[3:0], '0, WAKE_EDGE);
            else            wake("POR_N wake", REL_POR, offsets[j], 1'b0, 4'd10, pattern(10) ^ (16'h0101 * j[3:0]),
                                 WAKE_EDGE);
        end

        // PD with a read on the PD edge: not taken, Q holds the last read until READY falls
        check_word(4'd3, READBACK, "before PD");
        held = q;
        to_fall();
        pd = 1'b1; cs = 1'b1; we = 1'b0; a = 4'd9;           // the PD edge, with a read of another word
        reads0 = dut.reads;
        @(posedge clk);
        #(dut.t_access_ns + 1.0);
        if (dut.reads != reads0) fail(PD_EDGE, "the read on the PD edge was taken");
        if (q !== held)          fail(PD_EDGE, $sformatf("Q = %h after the PD edge, held %h", q, held));
        @(negedge clk);
        #(0.5);
        cs = 1'b0;
        if (ready !== 1'b0) fail(PD_EDGE, "READY did not fall at the falling edge after the PD edge");
        repeat (3) @(posedge clk);

        // retention: POR_N low (pin rule), VDD to 0 with VRET at 0.7 V, then back and wake
        to_fall();
        por_n = 1'b0;
        #10 vdd = 0.6;
        #10 vdd = 0.3;
        #10 vdd = 0.0;
        repeat (10) @(posedge clk);
        if (ready !== 1'b0) fail(RETENTION, "READY not 0 with VDD at 0");
        #1 check_in_reset("VDD at 0, POR_N low");
        vdd = 0.3;
        #10 vdd = 0.6;
        #10 vdd = 0.9;
        to_fall();
        pd = 1'b0;
        repeat (2) @(posedge clk);
        #1 check_in_reset("VDD back, POR_N low");
        wake("after retention", REL_POR, 0.1, 1'b1, 4'd11, '0, WAKE_EDGE);
        check_all(RETENTION, "after retention", -1);

        // PD once more, a write on the PD edge
        to_fall();
        pd = 1'b1; cs = 1'b1; we = 1'b1; a = 4'd9; d = ~expected[9];
        to_fall();
        cs = 1'b0; we = 1'b0;
        repeat (2) @(posedge clk);
        reset_cycles(1);
        to_fall();
        pd = 1'b0;
        wake("after PD", REL_POR, 0.1, 1'b1, 4'd4, '0, WAKE_EDGE);
        check_word(4'd9, PD_EDGE, "after a write on the PD edge");

        // PD, then PD's fall with POR_N high wakes along the same path without the synchroniser
        // (architecture Section 6): READY first seen at edge 4 after it, the first access there
        to_fall();
        pd = 1'b1;
        repeat (4) @(posedge clk);
        if (ready !== 1'b0 || dut.u_ctrl.pwr_on !== 1'b0)
            fail(PD_EDGE, $sformatf("PD held 4 edges: READY = %b, pwr_on = %b", ready, dut.u_ctrl.pwr_on));
        wake("PD's fall, POR_N high", REL_PD, 126.0, 1'b1, 4'd1, '0, WAKE_EDGE);
        check_all(READBACK, "after the wake by PD", -1);

        // POR_N inside a write, halfway between the WL's rise and the cell's flip in the model's stages
        // (3.0 ns with the defaults: WL up at 2.5 ns, the cell flipped at 3.5 ns)
        to_fall();
        cs = 1'b1; we = 1'b1; a = 4'd7; d = ~expected[7];
        @(posedge clk);
        #(dut.t_accept_ns + dut.t_prewle_ns + dut.t_wl_ns + dut.t_split_ns / 2.0);
        por_n = 1'b0;
        #0.01;
        if (ready !== 1'b0 || q !== 16'h0000)
            fail(POR_MID, $sformatf("write cut: READY = %b, Q = %h", ready, q));
        check_in_reset("POR_N inside a write, 10 ps after");
        to_fall();
        cs = 1'b0; we = 1'b0;
        repeat (2) @(posedge clk);
        wake("after POR_N inside a write", REL_POR, 0.1, 1'b1, 4'd2, '0, WAKE_EDGE);
        check_all(POR_MID, "after POR_N inside a write", 7);
        write_word(4'd7, pattern(7));

        // reads cut before sae and after it (before Q), at the model's own stage times; the wake after each
        // offers a write, so Q shows no read until the check below
        t_sae = dut.t_accept_ns + dut.t_prewle_ns + dut.t_wl_ns + dut.t_split_ns + dut.t_sae_ns;
        cuts[0] = t_sae / 2.0;
        cuts[1] = (t_sae + dut.t_access_ns) / 2.0;
        foreach (cuts[c]) begin
            check_word(4'd2, READBACK, "before the cut read");
            to_fall();
            cs = 1'b1; we = 1'b0; a = 4'd12;
            @(posedge clk);
            #(cuts[c]);
            por_n = 1'b0;
            #0.01;
            if (ready !== 1'b0 || q !== 16'h0000)
                fail(POR_MID, $sformatf("read cut at %0.2f ns: READY = %b, Q = %h", cuts[c], ready, q));
            #(dut.t_access_ns);
            if (q !== 16'h0000) fail(POR_MID, $sformatf("the read cut at %0.2f ns reached Q: %h", cuts[c], q));
            to_fall();
            cs = 1'b0;
            repeat (2) @(posedge clk);
            wake("after POR_N inside a read", REL_POR, 0.1, 1'b0, 4'd14, pattern(14) ^ (16'h00FF << (8 * c)),
                 WAKE_EDGE);
            check_all(POR_MID, "after POR_N inside a read", -1);
        end

        // VDD collapses in READY with POR_N high and PD = 0 (design review R5, the case without POR_N):
        // the controller's registers go with its supply, READY and Q are 0, VDDA falls back to VRET and
        // keeps the data; VDD's return is a reset release, READY first seen at edge 6 after it
        check_word(4'd6, READBACK, "before the collapse");
        to_fall();
        vdd = 0.6;
        #10 vdd = 0.3;
        #1;
        if (ready !== 1'b0 || q !== 16'h0000)
            fail(VDD_COLLAPSE, $sformatf("VDD at 0.3 V: READY = %b, Q = %h", ready, q));
        check_in_reset("VDD collapsed to 0.3 V, POR_N high");
        #9 vdd = 0.0;
        repeat (4) @(posedge clk);
        vdd = 0.3;                                       // still under v_dead
        // VDD back over v_dead just after a rising edge
        wake("after VDD's return", REL_VDD, 0.1, 1'b1, 4'd8, '0, VDD_COLLAPSE);
        check_all(VDD_COLLAPSE, "after the collapse", -1);

        // the model's side: VDD cut while VRET is 0 loses the data
        to_fall();
        por_n = 1'b0;
        vret = 0.0;
        #10 vdd = 0.0;
        repeat (4) @(posedge clk);
        vdd = 0.9;
        vret = 0.7;
        for (int i = 0; i < 16; i++) expected[i] = 'x;     // lost with VDDA
        repeat (2) @(posedge clk);
        wake("after VDD cut with VRET at 0", REL_POR, 0.1, 1'b0, 4'd1, pattern(1), WAKE_EDGE);
        read_word(4'd0, got, VRET_LOST);
        if (!$isunknown(got)) fail(VRET_LOST, $sformatf("word 0 read %h, known, after VDDA fell to 0", got));

        nfail = 0;
        for (int k = 0; k < N_CHECKS; k++) begin
            $display("check %-15s %s", check_name(k), failed[k] ? "FAILED" : "passed");
            nfail += failed[k];
        end
        $display("reads accepted %0d, writes accepted %0d, e_total_pj %0.3f, t_access_ns %0.3f, e_read_pj %0.3f, i_ret_na %0.3f",
                 dut.reads, dut.writes, dut.e_total_pj, dut.t_access_ns, dut.e_read_pj, dut.i_ret_na);
        $display("failures = %0d", nfail);
        $display("logic bench: end");
        $finish;
    end

endmodule
