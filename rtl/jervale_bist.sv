// March C- self-test controller for the Jervale macro. After reset, a start
// pulse runs the six march elements over the 16 words, first on a solid
// background (all 0s) and then on a checkerboard (0x5555 and 0xAAAA in
// alternate words), issuing one read or write a cycle from flip-flops. Each
// read is compared two edges after it was issued, when the macro has taken it
// and Q has settled, and the first mismatch is kept as address, bit and
// background. done rises once both backgrounds have run and the last read has
// been compared.
module jervale_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit,
    output logic        fail_checkerboard
);

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    // background word of an address, before the inversion of "1"
    function automatic logic [15:0] background(input logic checkerboard, input logic [3:0] addr);
        if (!checkerboard)
            background = 16'h0000;
        else if (addr[0])
            background = 16'hAAAA;
        else
            background = 16'h5555;
    endfunction

    // elements 3 and 4 run from word 15 down to word 0
    function automatic logic descending(input logic [2:0] index);
        descending = (index == 3'd3) || (index == 3'd4);
    endfunction

    // First (lowest) mismatching bit. The compares are written with !== so
    // that an unknown Q counts as a failure in simulation instead of passing.
    function automatic logic [3:0] lowest_bit(input logic [15:0] bits);
        lowest_bit = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i] !== 1'b0)
                lowest_bit = i[3:0];
    endfunction

    // march position
    logic       running;
    logic       checkerboard;
    logic [2:0] element;
    logic [3:0] addr;
    logic       second_op;

    // element table: direction, whether it reads first, and the value it
    // reads and then writes (0 is the background, 1 its inverse)
    logic element_down, element_reads, element_writes, read_value, write_value;

    always_comb begin
        element_down   = descending(element);
        element_reads  = (element != 3'd0);
        element_writes = (element != LAST_ELEMENT);
        read_value     = (element == 3'd2) || (element == 3'd4);
        write_value    = (element == 3'd1) || (element == 3'd3);
    end

    // operation of this cycle
    logic op_read, last_op_of_word, last_word, last_op;

    always_comb begin
        op_read         = element_reads && !second_op;
        last_op_of_word = !element_reads || !element_writes || second_op;
        last_word       = element_down ? (addr == 4'd0) : (addr == 4'd15);
        last_op         = checkerboard && (element == LAST_ELEMENT) && last_word && last_op_of_word;
    end

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            checkerboard <= 1'b0;
            element      <= 3'd0;
            addr         <= 4'd0;
            second_op    <= 1'b0;
        end else if (!running) begin
            if (start && !busy) begin
                running      <= 1'b1;
                checkerboard <= 1'b0;
                element      <= 3'd0;
                addr         <= 4'd0;
                second_op    <= 1'b0;
            end
        end else if (last_op) begin
            running <= 1'b0;
        end else if (!last_op_of_word) begin
            second_op <= 1'b1;
        end else begin
            second_op <= 1'b0;
            if (!last_word) begin
                addr <= element_down ? addr - 4'd1 : addr + 4'd1;
            end else if (element != LAST_ELEMENT) begin
                element <= element + 3'd1;
                addr    <= descending(element + 3'd1) ? 4'd15 : 4'd0;
            end else begin
                checkerboard <= 1'b1;
                element      <= 3'd0;
                addr         <= 4'd0;
            end
        end
    end

    // macro inputs, registered
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            we <= 1'b0;
            a  <= 4'd0;
            d  <= 16'h0000;
        end else if (running) begin
            we <= !op_read;
            a  <= addr;
            d  <= background(checkerboard, addr) ^ {16{write_value}};
        end else begin
            we <= 1'b0;
        end
    end

    // read pipeline: issued, then taken by the macro, then compared
    logic        issued_valid, taken_valid;
    logic [3:0]  issued_addr, taken_addr;
    logic        issued_value, taken_value;
    logic        issued_checkerboard, taken_checkerboard;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            issued_valid        <= 1'b0;
            issued_addr         <= 4'd0;
            issued_value        <= 1'b0;
            issued_checkerboard <= 1'b0;
            taken_valid         <= 1'b0;
            taken_addr          <= 4'd0;
            taken_value         <= 1'b0;
            taken_checkerboard  <= 1'b0;
        end else begin
            issued_valid        <= running && op_read;
            issued_addr         <= addr;
            issued_value        <= read_value;
            issued_checkerboard <= checkerboard;
            taken_valid         <= issued_valid;
            taken_addr          <= issued_addr;
            taken_value         <= issued_value;
            taken_checkerboard  <= issued_checkerboard;
        end
    end

    logic [15:0] mismatch;

    always_comb
        mismatch = q ^ background(taken_checkerboard, taken_addr) ^ {16{taken_value}};

    // status and first failure
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy              <= 1'b0;
            done              <= 1'b0;
            fail              <= 1'b0;
            fail_addr         <= 4'd0;
            fail_bit          <= 4'd0;
            fail_checkerboard <= 1'b0;
        end else begin
            if (!busy && start) begin
                busy              <= 1'b1;
                done              <= 1'b0;
                fail              <= 1'b0;
                fail_addr         <= 4'd0;
                fail_bit          <= 4'd0;
                fail_checkerboard <= 1'b0;
            end

            // done waits for the last read to reach the compare
            if (busy && !running && !issued_valid && !taken_valid) begin
                busy <= 1'b0;
                done <= 1'b1;
            end

            if (taken_valid && !fail && (mismatch !== 16'h0000)) begin
                fail              <= 1'b1;
                fail_addr         <= taken_addr;
                fail_bit          <= lowest_bit(mismatch);
                fail_checkerboard <= taken_checkerboard;
            end
        end
    end

endmodule
