// Drives the model through a fixed sequence with one fault injected, printing every read
`timescale 1ns / 1ps

module model_fault_tb;
  real vdd = 1.8, vref = 1.44, vss = 0.0;
  logic clk = 0, we = 0;
  logic [3:0] address = 0;
  logic [15:0] data = 0;
  wire [15:0] q;
  string kind, step;
  int file, word, value;

  jervale_macro dut (.CLK(clk), .WE(we), .A(address), .D(data), .Q(q), .VREF(vref), .VDD(vdd), .VSS(vss));

  always #10 clk = ~clk;

  // one operation a line: "w WORD HEX", "r WORD", "vdd VOLTS", "clear" or "fault KIND WORD BIT AGGRESSOR"
  // Steps that are no read or write leave the address unknown, so they touch no word.
  initial begin
    string steps_file, line;
    int bit_index, aggressor, count;
    real volts;
    if (!$value$plusargs("steps=%s", steps_file))
      $fatal(1, "model_fault_tb: give +steps=FILE");
    file = $fopen(steps_file, "r");
    if (file == 0)
      $fatal(1, "model_fault_tb: cannot open %s", steps_file);
    while ($fgets(line, file) != 0) begin
      count = $sscanf(line, "%s", step);
      if (count != 1)
        continue;
      @(posedge clk);
      #0.3;
      if (step == "w") begin
        void'($sscanf(line, "%s %d %h", step, word, value));
        we = 1; address = word; data = value;
      end else if (step == "r") begin
        void'($sscanf(line, "%s %d", step, word));
        we = 0; address = word;
        @(posedge clk);
        #0.3;
        we = 0; address = 4'bx;
        @(negedge clk);
        $display("read %0d = %h", word, q);
      end else if (step == "vdd") begin
        void'($sscanf(line, "%s %f", step, volts));
        vdd = volts;
        we = 0; address = 4'bx;
      end else if (step == "fault") begin
        void'($sscanf(line, "%s %s %d %d %d", step, kind, word, bit_index, aggressor));
        dut.inject_fault(kind, word, bit_index, aggressor);
        we = 0; address = 4'bx;
      end else if (step == "clear") begin
        dut.clear_faults();
        we = 0; address = 4'bx;
      end
    end
    @(posedge clk);
    $finish;
  end
endmodule
