// certa_model_tb: the model bench's run of the real-number model (scripts/model_bench.py).
// The bench passes the corner's stage figures as plusargs (rtl/certa_model.sv reads them) and the rails
// as +vdd= and +vret=. The model wakes from POR_N, writes the farthest word (address 15) and its
// complement at address 14, then reads them alternately (as the energy bench does), and the bench
// measures each read's access from the rising CLK edge to the last Q bit's change. It prints
// (name = number): t_access_ns (the longest access seen), e_read_pj (the model's energy over the reads,
// per read), i_ret_na (the model's retention current) and model_errors (wrong words read).

`timescale 1ns / 1ps

module certa_model_tb;

    localparam real T = 250.0;   // CLK period, ns (4 MHz)

    real vdd, vret;
    logic clk = 1'b0, por_n = 1'b0, pd = 1'b0, cs = 1'b0, we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    wire  [15:0] q;
    wire         ready;

    certa_model u_model (.vdd(vdd), .vret(vret), .clk(clk), .por_n(por_n), .pd(pd), .cs(cs), .we(we),
                         .a(a), .d(d), .q(q), .ready(ready));

    always #(T / 2) clk = ~clk;

    real    t_edge, t_q, t_access_ns;
    integer errors = 0;

    // the tag moves its inputs on CLK's falling edge (architecture, section 2)
    task automatic access(input logic w, input logic [3:0] addr, input logic [15:0] word);
        @(negedge clk);
        cs = 1'b1; we = w; a = addr; d = word;
    endtask

    task automatic read_check(input logic [3:0] addr, input logic [15:0] expect_word);
        access(1'b0, addr, '0);
        @(posedge clk);
        t_edge = $realtime;
        @(q);                                     // the first Q bit to move
        t_q = $realtime;
        #(T / 4);                                 // Q changes once, all bits at the model's access time
        if (q !== expect_word) begin
            errors = errors + 1;
            $display("model: read %0d gave %h, expected %h", addr, q, expect_word);
        end
        if (t_q - t_edge > t_access_ns) t_access_ns = t_q - t_edge;
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 0.9;
        if (!$value$plusargs("vret=%f", vret)) vret = 0.7;
        t_access_ns = 0.0;
        #(T / 2 + 10.0) por_n = 1'b1;             // released just after a falling edge
        wait (ready === 1'b1);
        access(1'b1, 4'd15, 16'hA5A5);
        access(1'b1, 4'd14, 16'h5A5A);
        read_check(4'd15, 16'hA5A5);
        read_check(4'd14, 16'h5A5A);
        read_check(4'd15, 16'hA5A5);
        read_check(4'd14, 16'h5A5A);
        @(negedge clk);
        cs = 1'b0;
        $display("t_access_ns = %0.6f", t_access_ns);
        $display("e_read_pj = %0.6f", u_model.e_total_pj / u_model.reads);
        $display("i_ret_na = %0.6f", u_model.i_ret_na);
        $display("model_errors = %0d", errors);
        $finish;
    end

    initial begin
        #(100 * T);
        $display("model: the model never became ready or never read");
        $fatal(1);
    end

endmodule
