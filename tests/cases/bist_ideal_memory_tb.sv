// jervale_bist against an ideal memory with optional stuck bits and an
// intra-word AND bridge, tracing every operation the controller issues
`timescale 1ns / 1ps

module bist_ideal_memory_tb;

    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic we, busy, done, fail, fail_checkerboard;
    logic [3:0] a, fail_addr, fail_bit;
    logic [15:0] d;
    logic [15:0] q = 'x;

    jervale_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .we(we), .a(a), .d(d), .q(q),
        .busy(busy), .done(done), .fail(fail),
        .fail_addr(fail_addr), .fail_bit(fail_bit), .fail_checkerboard(fail_checkerboard)
    );

    // faults: +stuck=WORD,BIT,VALUE (up to two), +bridge=WORD,BIT (bits BIT and
    // BIT+1) and +floating=WORD,BIT (reads as unknown)
    int stuck_word [2] = '{-1, -1};
    int stuck_bit [2];
    int stuck_value [2];
    int bridge_word = -1;
    int bridge_bit;
    int floating_word = -1;
    int floating_bit;

    logic [15:0] mem [0:15];

    function automatic logic [15:0] faulty(input int word, input logic [15:0] data);
        logic both;
        for (int i = 0; i < 2; i++)
            if (word == stuck_word[i])
                data[stuck_bit[i]] = stuck_value[i][0];
        if (word == bridge_word) begin
            both = data[bridge_bit] & data[bridge_bit + 1];
            data[bridge_bit] = both;
            data[bridge_bit + 1] = both;
        end
        return data;
    endfunction

    function automatic logic [15:0] floating(input int word, input logic [15:0] data);
        if (word == floating_word)
            data[floating_bit] = 1'bx;
        return data;
    endfunction

    // one operation a cycle; Q settles 3 ns after the edge that took the read
    always @(posedge clk) begin
        if (we === 1'b1)
            mem[a] = faulty(a, d);
        else if (we === 1'b0)
            q <= #3 floating(a, mem[a]);
    end

    // trace of what the macro takes, for operations issued while the march ran
    int cycle = 0;
    int start_cycle = -1;
    logic issued_running = 1'b0;

    always @(posedge clk) begin
        cycle++;
        if (issued_running)
            $display("op %s %0d %04h", we ? "W" : "R", a, we ? d : 16'h0000);
        issued_running = bist.running;
        if (start === 1'b1 && start_cycle < 0)
            start_cycle = cycle;
    end

    string text;

    initial begin
        if ($value$plusargs("stuck=%s", text))
            void'($sscanf(text, "%d,%d,%d", stuck_word[0], stuck_bit[0], stuck_value[0]));
        if ($value$plusargs("stuck2=%s", text))
            void'($sscanf(text, "%d,%d,%d", stuck_word[1], stuck_bit[1], stuck_value[1]));
        if ($value$plusargs("bridge=%s", text))
            void'($sscanf(text, "%d,%d", bridge_word, bridge_bit));
        if ($value$plusargs("floating=%s", text))
            void'($sscanf(text, "%d,%d", floating_word, floating_bit));

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (done !== 1'b1 && cycle < 1000) begin
            @(posedge clk);
            #1;
        end
        $display("result cycles=%0d done=%b busy=%b fail=%b addr=%0d bit=%0d checkerboard=%b",
                 cycle - start_cycle, done, busy, fail, fail_addr, fail_bit, fail_checkerboard);
        $finish;
    end

endmodule
