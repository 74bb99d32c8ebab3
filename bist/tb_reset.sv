// Reset test of jervale_bist: outputs known during reset, after it, and after a reset in mid-run
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic we, busy, done, fail, fail_checkerboard;
    logic [3:0] a, fail_addr, fail_bit;
    logic [15:0] d;

    // the macro's Q is unknown until its first read
    logic [15:0] q = 'x;

    jervale_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .we(we), .a(a), .d(d), .q(q),
        .busy(busy), .done(done), .fail(fail),
        .fail_addr(fail_addr), .fail_bit(fail_bit), .fail_checkerboard(fail_checkerboard)
    );

    task automatic check(input string point);
        string unknown;
        unknown = "";
        if ($isunknown(we)) unknown = {unknown, ",we"};
        for (int i = 0; i < 4; i++) if ($isunknown(a[i])) unknown = {unknown, $sformatf(",a[%0d]", i)};
        for (int i = 0; i < 16; i++) if ($isunknown(d[i])) unknown = {unknown, $sformatf(",d[%0d]", i)};
        if ($isunknown(busy)) unknown = {unknown, ",busy"};
        if ($isunknown(done)) unknown = {unknown, ",done"};
        if ($isunknown(fail)) unknown = {unknown, ",fail"};
        for (int i = 0; i < 4; i++) if ($isunknown(fail_addr[i])) unknown = {unknown, $sformatf(",fail_addr[%0d]", i)};
        for (int i = 0; i < 4; i++) if ($isunknown(fail_bit[i])) unknown = {unknown, $sformatf(",fail_bit[%0d]", i)};
        if ($isunknown(fail_checkerboard)) unknown = {unknown, ",fail_checkerboard"};
        if (unknown.len() == 0)
            $display("bist_reset point=%s unknown=none", point);
        else
            $display("bist_reset point=%s unknown=%s", point, unknown.substr(1, unknown.len() - 1));
    endtask

    initial begin
        // reset from power-up, clock running
        #(2.5 * PERIOD + 3.0);
        check("asserted");

        // released, idle for a few cycles with Q still unknown
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check("released");

        // a run cut short by a reset between clock edges
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        q = 16'h0000;
        repeat (37) @(negedge clk);
        q = 'x;
        #(3.0) rst_n = 1'b0;
        #(1.0);
        check("again");
        $finish;
    end

endmodule
