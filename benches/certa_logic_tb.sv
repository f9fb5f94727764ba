// certa_logic_tb: self-checking bench of the controller (rtl/certa_ctrl.sv) inside the real-number
// model (rtl/certa_model.sv), in Icarus. Row logic_bench: figure logic.failures, the number of checks
// that failed, each counted once (benches/logic.sh runs it).
//
// CLK is 4 MHz (250 ns). The tag changes CS, WE, PD, A and D 1 ns after CLK's falling edge
// (architecture, Section 2). The checks, each named in its message:
//   wake_edge       POR_N released at 11 offsets across the clock period (0.1 ns to 249.9 ns after a
//                   rising edge), and after retention: READY is first seen high at rising edge 7 after
//                   the release, counted as architecture Section 6 counts them, and not earlier (design
//                   review R1)
//   ready_on_fall   READY rises only while CLK is low (it changes on the falling edge)
//   readback        16 words written and read back, Q valid t_access_ns after the edge and not before
//   not_ready       no access accepted while READY = 0: writes attempted on every edge of each wake do
//                   not change the memory, and reads attempted then are not counted
//   pd_edge         an access on the PD edge (the edge where PD = 1 is first seen) is not taken, read
//                   or write, and Q holds until READY falls (design review R4)
//   retention       PD, VDD to 0 with VRET at 0.7 V, wake: every word written before reads back
//   por_mid_access  POR_N asserted inside a write (WL up, cell flipping) and inside a read, before sae
//                   and after it: READY and Q at 0 at once, the read never reaches Q, not even after
//                   the wake, and the other words keep their data
//   q_zero          Q = 0 whenever READY = 0
//   vdd_collapse    VDD collapses in READY with POR_N high and PD = 0 (design review R5, the case without
//                   POR_N): READY and Q at 0, the data kept on VRET, and READY first seen at edge 7 after
//                   VDD returns
//   vret_lost       the model's side: VDD cut with VRET at 0 leaves the data unknown (x), not kept
// Every wait is bounded by a count of clock edges. It prints `failures = N` and `logic bench: end`.

`timescale 1ns / 1ps

module certa_logic_tb;

    localparam real T_CLK = 250.0;             // 4 MHz
    localparam int  MAX_WAKE_EDGES = 20;       // a wake that has not raised READY by then has failed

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
    localparam int N_CHECKS = 10;
    localparam int WAKE_EDGE = 0, READY_ON_FALL = 1, READBACK = 2, NOT_READY = 3, PD_EDGE = 4,
                   RETENTION = 5, POR_MID = 6, Q_ZERO = 7, VDD_COLLAPSE = 8, VRET_LOST = 9;
    bit     failed [0:N_CHECKS-1];
    integer messages = 0;

    function automatic string check_name(input int k);
        case (k)
            WAKE_EDGE:     return "wake_edge";
            READY_ON_FALL: return "ready_on_fall";
            READBACK:      return "readback";
            NOT_READY:     return "not_ready";
            PD_EDGE:       return "pd_edge";
            RETENTION:     return "retention";
            POR_MID:       return "por_mid_access";
            Q_ZERO:        return "q_zero";
            VDD_COLLAPSE:  return "vdd_collapse";
            VRET_LOST:     return "vret_lost";
            default:       return "unknown";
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

    // While READY is 0 the tag tries an access on every edge (writes of a wrong word to address 5, or
    // reads); a write taken would change the word, a read taken would count in dut.reads.
    bit try_while_off = 1'b0;
    bit try_reads     = 1'b0;
    always @(negedge clk) begin
        #1;
        if (try_while_off) begin
            if (ready === 1'b0) begin
                cs = 1'b1; we = !try_reads; a = 4'd5; d = ~expected[5];
            end else begin
                cs = 1'b0; we = 1'b0;
            end
        end
    end

    // POR_N released `offset` ns after a rising edge; returns the rising edge after the release at
    // which READY is first seen other than 0 (0 if none within MAX_WAKE_EDGES)
    task automatic wake(input real offset, output int first_edge);
        int reads0;
        @(posedge clk);
        #(offset);
        por_n = 1'b1;
        reads0 = dut.reads;
        first_edge = 0;
        for (int n = 1; n <= MAX_WAKE_EDGES && first_edge == 0; n++) begin
            @(posedge clk);
            if (ready !== 1'b0) first_edge = n;      // READY as seen by this edge (it moves on falls)
        end
        if (try_while_off) begin
            try_while_off = 1'b0;
            if (dut.reads != reads0)
                fail(NOT_READY, $sformatf("%0d reads accepted while READY = 0", dut.reads - reads0));
        end
        to_fall();
        cs = 1'b0; we = 1'b0;
    endtask

    task automatic check_wake(input real offset, input string what);
        int e;
        wake(offset, e);
        if (e != 7)
            fail(WAKE_EDGE, $sformatf("%s, POR_N released %0.2f ns after an edge: READY first seen at edge %0d, not 7",
                                      what, offset, e));
    endtask

    task automatic reset_cycles(input int n);     // POR_N low for n cycles, asserted after a falling edge
        to_fall();
        por_n = 1'b0;
        repeat (n) @(posedge clk);
        if (ready !== 1'b0 || q !== 16'h0000)
            fail(Q_ZERO, $sformatf("in reset: READY = %b, Q = %h", ready, q));
    endtask

    real offsets [0:10] = '{0.1, 1.0, 31.25, 62.5, 93.75, 125.5, 156.25, 187.5, 218.75, 249.0, 249.9};

    initial begin : main
        logic [15:0] got, held;
        int          reads0, e, nfail;
        real         t_sae, cuts [0:1];

        for (int i = 0; i < 16; i++) expected[i] = 'x;

        // POR_N low from time 0, every input driven
        repeat (3) @(posedge clk);
        monitors_on = 1'b1;

        // first wake, then the 16-word pattern
        check_wake(0.1, "first wake");
        for (int i = 0; i < 16; i++) write_word(i[3:0], pattern(i));
        check_all(READBACK, "after writing", -1);

        // wake-up at offsets across the period; while READY = 0 the tag tries writes (even offsets in the
        // list) or reads (odd ones) on every edge
        foreach (offsets[j]) begin
            reset_cycles(2);
            try_while_off = 1'b1;
            try_reads     = (j % 2 == 1);
            check_wake(offsets[j], "POR_N wake");
        end
        check_word(4'd5, NOT_READY, "after writes attempted while READY = 0");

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
        vdd = 0.3;
        #10 vdd = 0.6;
        #10 vdd = 0.9;
        to_fall();
        pd = 1'b0;
        repeat (2) @(posedge clk);
        check_wake(0.1, "after retention");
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
        check_wake(0.1, "after PD");
        check_word(4'd9, PD_EDGE, "after a write on the PD edge");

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
        to_fall();
        cs = 1'b0; we = 1'b0;
        repeat (2) @(posedge clk);
        check_wake(0.1, "after POR_N inside a write");
        check_all(POR_MID, "after POR_N inside a write", 7);
        write_word(4'd7, pattern(7));

        // reads cut before sae and after it (before Q), at the model's own stage times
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
            check_wake(0.1, "after POR_N inside a read");
            if (q !== 16'h0000)
                fail(POR_MID, $sformatf("Q = %h after the wake, before any read: the read cut at %0.2f ns reached Q",
                                        q, cuts[c]));
            check_all(POR_MID, "after POR_N inside a read", -1);
        end

        // VDD collapses in READY with POR_N high and PD = 0 (design review R5, the case without POR_N):
        // the controller's registers go with its supply, READY and Q are 0, VDDA falls back to VRET and
        // keeps the data; VDD's return is a reset release, READY first seen at edge 7 after it
        check_word(4'd6, READBACK, "before the collapse");
        to_fall();
        vdd = 0.6;
        #10 vdd = 0.3;
        #1;
        if (ready !== 1'b0 || q !== 16'h0000)
            fail(VDD_COLLAPSE, $sformatf("VDD at 0.3 V: READY = %b, Q = %h", ready, q));
        #9 vdd = 0.0;
        repeat (4) @(posedge clk);
        vdd = 0.3;                                       // still under v_dead
        @(posedge clk);
        #0.1 vdd = 0.9;                                  // VDD back over v_dead just after a rising edge
        e = 0;
        for (int n = 1; n <= MAX_WAKE_EDGES && e == 0; n++) begin
            @(posedge clk);
            if (ready !== 1'b0) e = n;
        end
        if (e != 7) fail(VDD_COLLAPSE, $sformatf("after VDD's return READY first seen at edge %0d, not 7", e));
        check_all(VDD_COLLAPSE, "after the collapse", -1);

        // the model's side: VDD cut while VRET is 0 loses the data
        to_fall();
        por_n = 1'b0;
        vret = 0.0;
        #10 vdd = 0.0;
        repeat (4) @(posedge clk);
        vdd = 0.9;
        vret = 0.7;
        repeat (2) @(posedge clk);
        check_wake(0.1, "after VDD cut with VRET at 0");
        read_word(4'd0, got, VRET_LOST);
        if (!$isunknown(got)) fail(VRET_LOST, $sformatf("word 0 read %h, known, after VDDA fell to 0", got));

        nfail = 0;
        for (int k = 0; k < N_CHECKS; k++) begin
            $display("check %-15s %s", check_name(k), failed[k] ? "FAILED" : "passed");
            nfail += failed[k];
        end
        $display("reads accepted %0d, e_total_pj %0.3f, t_access_ns %0.3f, e_read_pj %0.3f, i_ret_na %0.3f",
                 dut.reads, dut.e_total_pj, dut.t_access_ns, dut.e_read_pj, dut.i_ret_na);
        $display("failures = %0d", nfail);
        $display("logic bench: end");
        $finish;
    end

endmodule
