// model_check: one read of each value through the timed model, timed from CLK and RWL
`timescale 1ns / 1ps

module model_tb;
  real vdd, vref, vss = 0.0;
  logic clk = 0, we = 0;
  logic [3:0] address = 0;
  logic [15:0] data = 0;
  wire [15:0] q;
  realtime clock_edge, wordline, unknown, valid_one, valid_zero;

  jervale_macro dut (.CLK(clk), .WE(we), .A(address), .D(data), .Q(q), .VREF(vref), .VDD(vdd), .VSS(vss));

  always #10 clk = ~clk;

  task automatic launch(input logic write, input logic [3:0] word, input logic [15:0] value);
    @(posedge clk);
    #0.3;
    we = write;
    address = word;
    data = value;
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref))
      $fatal(1, "model_tb: give +vdd= and +vref=");

    // word 1 holds the inverse of word 0, so the second read moves every bit
    launch(1, 0, 16'h00ff);
    launch(1, 1, 16'hff00);
    launch(0, 0, 16'h0000);
    launch(0, 1, 16'h0000);

    @(posedge clk);
    clock_edge = $realtime;
    if (q !== 16'h00ff)
      $fatal(1, "model_tb: word 0 read back as %h", q);
    fork
      begin @(posedge dut.rwl); wordline = $realtime; end
      begin wait (q[0] === 1'bx); unknown = $realtime; end
      begin wait (q[8] === 1'b1); valid_one = $realtime; end
      begin wait (q[0] === 1'b0); valid_zero = $realtime; end
    join
    if (q !== 16'hff00)
      $fatal(1, "model_tb: word 1 read back as %h", q);

    $display("model_access_1_ns = %.4f", valid_one - wordline);
    $display("model_access_0_ns = %.4f", valid_zero - wordline);
    $display("model_clk_to_q_ns = %.4f", (valid_one > valid_zero ? valid_one : valid_zero) - clock_edge);
    $display("model_q_hold_ns = %.4f", unknown - clock_edge);
    $display("model_leak_na_per_bit = %.5g", dut.leak_na_per_bit);
    $finish;
  end

  initial begin
    #200;
    $fatal(1, "model_tb: the reads did not finish");
  end
endmodule
