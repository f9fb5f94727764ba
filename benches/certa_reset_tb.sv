// certa_reset_tb: reset test of the controller inside the real-number model, in Icarus. Row logic_reset:
// figure logic.unknown_outputs, the output bits that are x or z, summed over the sampling points below
// (benches/logic.sh runs it). At each point it samples the macro's outputs, Q[15:0] and READY, and every
// output of the controller, pwr_on, arr_on, pre_en and ready, read through the model's instance u_ctrl:
// 21 bits a point (design review D5).
//
// POR_N is low from time 0, with every input driven to a fixed value from time 0: VDD 0.9 V, VRET 0.7 V,
// PD = 0, CS = 0, WE = 0, A = 0, D = 0, CLK low and then 4 MHz. The outputs are sampled
//   1. 1 ns after time 0 (POR_N resets at once, architecture Section 6), and 1 ns before the first
//      falling edge, before any clock edge could have set a register,
//   2. 1 ns after each of the next six clock edges in reset, both phases,
//   3. just after POR_N is released (10 ns after a rising edge),
//   4. 1 ns after each of the next sixteen clock edges (through the wake: READY rises at the falling
//      edge after rising edge 5), CS still 0, so Q has no read to show,
//   5. POR_N asserted again in READY, 1 ns after, and 1 ns after each of the next four clock edges.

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
        logic [3:0] c;
        int n;
        c = {dut.u_ctrl.pwr_on, dut.u_ctrl.arr_on, dut.u_ctrl.pre_en, dut.u_ctrl.ready};
        n = 0;
        for (int i = 0; i < 16; i++) if ($isunknown(q[i])) n++;
        if ($isunknown(ready)) n++;
        for (int i = 0; i < 4; i++) if ($isunknown(c[i])) n++;
        if (n > 0)
            $display("UNKNOWN %0d output bits %s at %0.3f ns: Q = %b, READY = %b; pwr_on %b, arr_on %b, pre_en %b, ready %b",
                     n, where, $realtime, q, ready, c[3], c[2], c[1], c[0]);
        unknown += n;
        points++;
    endtask

    initial begin
        #1 sample("after reset, 1 ns");
        #(T_CLK / 2 - 2.0) sample("in reset, before the first edge");
        repeat (6) begin
            @(clk);
            #1 sample("in reset, after a clock edge");
        end
        @(posedge clk);
        #10 por_n = 1'b1;
        #1 sample("after release");
        repeat (16) begin
            @(clk);
            #1 sample("after release, a few cycles");
        end
        if (ready !== 1'b1) $display("note: READY = %b sixteen edges after the release", ready);
        por_n = 1'b0;
        #1 sample("POR_N asserted in READY");
        repeat (4) begin
            @(clk);
            #1 sample("in reset again, after a clock edge");
        end
        $display("points sampled %0d", points);
        $display("unknown_outputs = %0d", unknown);
        $display("reset test: end");
        $finish;
    end

endmodule
