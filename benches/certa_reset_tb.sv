// certa_reset_tb: reset test of the controller inside the real-number model, in Icarus. Row logic_reset:
// figure logic.unknown_outputs, the output bits (Q[15:0], READY) that are x or z, summed over the
// sampling points below (benches/logic.sh runs it).
//
// POR_N is low from time 0, with every input driven to a fixed value from time 0: VDD 0.9 V, VRET 0.7 V,
// PD = 0, CS = 0, WE = 0, A = 0, D = 0, CLK low and then 4 MHz. The outputs are sampled
//   1. 1 ns after time 0 (POR_N resets at once, architecture Section 6),
//   2. after three rising edges in reset, both clock phases,
//   3. just after POR_N is released,
//   4. after each of the next sixteen clock edges (through the wake: READY rises at the falling edge
//      after rising edge 6), CS still 0, so Q has no read to show.

`timescale 1ns / 1ps

module certa_reset_tb;

    localparam real T_CLK = 250.0;

    real vdd  = 0.9;
    real vret = 0.7;
    logic clk = 1'b0, por_n = 1'b0, pd = 1'b0, cs = 1'b0, we = 1'b0;
    logic [3:0]  a = 4'h0;
    logic [15:0] d = 16'h0000;
    wire  [15:0] q;
    wire         ready;

    certa_model dut (
        .vdd(vdd), .vret(vret), .clk(clk), .por_n(por_n), .pd(pd), .cs(cs), .we(we),
        .a(a), .d(d), .q(q), .ready(ready)
    );

    always #(T_CLK / 2) clk = ~clk;

    integer unknown = 0;
    integer points  = 0;

    task automatic sample(input string where);
        int n;
        n = 0;
        for (int i = 0; i < 16; i++) if ($isunknown(q[i])) n++;
        if ($isunknown(ready)) n++;
        if (n > 0) $display("UNKNOWN %0d output bits %s at %0.3f ns: Q = %b, READY = %b", n, where, $realtime, q, ready);
        unknown += n;
        points++;
    endtask

    initial begin
        #1 sample("after reset, 1 ns");
        repeat (3) @(posedge clk);
        #1 sample("in reset, CLK high");
        @(negedge clk);
        #1 sample("in reset, CLK low");
        @(posedge clk);
        #10 por_n = 1'b1;
        #1 sample("after release");
        repeat (16) begin
            @(clk);
            #1 sample("after release, a few cycles");
        end
        if (ready !== 1'b1) $display("note: READY = %b sixteen edges after the release", ready);
        $display("points sampled %0d", points);
        $display("unknown_outputs = %0d", unknown);
        $display("reset test: end");
        $finish;
    end

endmodule
