// Self-checking testbench of jervale_bist around the timed model of the macro
`timescale 1ns / 1ps

module tb_bench;

    localparam real PERIOD = 20.0;
    localparam int CYCLE_LIMIT = 400;

    // macro clock: free-running for the controller, stepped by the reference
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic use_reference = 1'b1;
    logic reference_clk = 1'b0;
    logic reference_we = 1'b0;
    logic [3:0] reference_a = 4'd0;
    logic [15:0] reference_d = 16'h0000;

    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic bist_we;
    logic [3:0] bist_a;
    logic [15:0] bist_d;
    logic busy, done, fail, fail_checkerboard;
    logic [3:0] fail_addr, fail_bit;

    wire macro_clk = use_reference ? reference_clk : clk;
    wire macro_we = use_reference ? reference_we : bist_we;
    wire [3:0] macro_a = use_reference ? reference_a : bist_a;
    wire [15:0] macro_d = use_reference ? reference_d : bist_d;
    logic [15:0] q;

    real vdd = 1.8;
    real vss = 0.0;
    real vref = 0.8 * 1.8;

    jervale_macro dut (
        .CLK(macro_clk), .WE(macro_we), .A(macro_a), .D(macro_d), .Q(q),
        .VREF(vref), .VDD(vdd), .VSS(vss)
    );

    jervale_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .we(bist_we), .a(bist_a), .d(bist_d), .q(q),
        .busy(busy), .done(done), .fail(fail),
        .fail_addr(fail_addr), .fail_bit(fail_bit), .fail_checkerboard(fail_checkerboard)
    );

    function automatic logic [15:0] background(input bit checkerboard, input int addr);
        if (!checkerboard)
            return 16'h0000;
        return (addr % 2) ? 16'hAAAA : 16'h5555;
    endfunction

    function automatic string verdict(input bit failed, input int addr, input int bit_index, input bit checkerboard);
        if (!failed)
            return "pass";
        if (checkerboard)
            return $sformatf("fail,%0d,%0d,checkerboard", addr, bit_index);
        return $sformatf("fail,%0d,%0d,solid", addr, bit_index);
    endfunction

    // Reference march, behavioural. It clocks the macro once per operation and
    // takes Q 1 ns before the next edge, so it shares no timing with the
    // controller; only the operation order is the same.
    bit reference_failed;
    int reference_addr, reference_bit;
    bit reference_checkerboard;

    task automatic reference_op(input bit write, input int addr, input logic [15:0] data, input bit checkerboard);
        logic [15:0] mismatch;
        reference_we = write;
        reference_a = addr[3:0];
        reference_d = data;
        #(2.0) reference_clk = 1'b1;
        #(PERIOD / 2) reference_clk = 1'b0;
        #(PERIOD / 2 - 1.0);
        if (!write) begin
            mismatch = q ^ data;
            if (!reference_failed && mismatch !== 16'h0000) begin
                reference_failed = 1'b1;
                reference_addr = addr;
                reference_checkerboard = checkerboard;
                reference_bit = 0;
                for (int b = 15; b >= 0; b--)
                    if (mismatch[b] !== 1'b0)
                        reference_bit = b;
            end
        end
        #(1.0);
    endtask

    task automatic reference_element(input bit down, input bit reads, input bit read_value,
                                     input bit writes, input bit write_value, input bit checkerboard);
        int addr;
        for (int step = 0; step < 16; step++) begin
            addr = down ? 15 - step : step;
            if (reads)
                reference_op(1'b0, addr, background(checkerboard, addr) ^ {16{read_value}}, checkerboard);
            if (writes)
                reference_op(1'b1, addr, background(checkerboard, addr) ^ {16{write_value}}, checkerboard);
        end
    endtask

    task automatic reference_march();
        reference_failed = 1'b0;
        reference_addr = 0;
        reference_bit = 0;
        reference_checkerboard = 1'b0;
        use_reference = 1'b1;
        for (int checkerboard = 0; checkerboard < 2; checkerboard++) begin
            reference_element(0, 0, 0, 1, 0, checkerboard);
            reference_element(0, 1, 0, 1, 1, checkerboard);
            reference_element(0, 1, 1, 1, 0, checkerboard);
            reference_element(1, 1, 0, 1, 1, checkerboard);
            reference_element(1, 1, 1, 1, 0, checkerboard);
            reference_element(0, 1, 0, 0, 0, checkerboard);
        end
    endtask

    // controller run, from reset to done
    int cycles;
    bit timed_out;

    task automatic controller_march();
        use_reference = 1'b0;
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 1;
        timed_out = 1'b0;
        while (done !== 1'b1 && !timed_out) begin
            @(negedge clk);
            cycles++;
            if (cycles > CYCLE_LIMIT)
                timed_out = 1'b1;
        end
    endtask

    // fault list
    string fault_file, line, name, kind, intent;
    int file, fields, word, bit_index, aggressor, runs;

    initial begin
        if (!$value$plusargs("faults=%s", fault_file))
            $fatal(1, "tb_bench: no fault list, give +faults=FILE");
        file = $fopen(fault_file, "r");
        if (file == 0)
            $fatal(1, "tb_bench: cannot open %s", fault_file);

        if ($value$plusargs("vdd=%f", vdd))
            vref = 0.8 * vdd;
        #(1.0);
        $display("bist_model vdd=%0.3f t_q_hold_ns=%0.4f t_clk_to_q_ns=%0.4f", vdd, dut.t_q_hold_ns, dut.t_clk_to_q_ns);

        runs = 0;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            fields = $sscanf(line, "%s %s %d %d %d %s", name, kind, word, bit_index, aggressor, intent);
            if (fields != 6)
                $fatal(1, "tb_bench: %s has a malformed line: %s", fault_file, line);

            dut.clear_faults();
            if (kind != "none")
                dut.inject_fault(kind, word, bit_index, aggressor);
            reference_march();

            dut.clear_faults();
            if (kind != "none")
                dut.inject_fault(kind, word, bit_index, aggressor);
            controller_march();

            if (timed_out) begin
                $display("bist_timeout fault=%s cycles=%0d", name, cycles);
                $finish;
            end
            $display("bist_run fault=%s kind=%s victim=%0d bit=%0d aggressor=%0d intent=%s reference=%s controller=%s cycles=%0d",
                     name, kind, word, bit_index, aggressor, intent,
                     verdict(reference_failed, reference_addr, reference_bit, reference_checkerboard),
                     verdict(fail, fail_addr, fail_bit, fail_checkerboard), cycles);
            runs++;
        end
        $fclose(file);
        $display("bist_end runs=%0d", runs);
        $finish;
    end

endmodule
