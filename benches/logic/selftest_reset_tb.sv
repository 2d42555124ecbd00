// Reset test of selftest: unknown output bits, in reset and after it
`timescale 1ns / 1ps
module selftest_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic [15:0] n_slots, d_slots;
  logic [1:0]  latency;
  logic        hit, shift;
  logic        test_en, inj_level, sout, done;

  int unknown = 0;
  int samples = 0;

  selftest dut (.*);

  always #2.5 clk = ~clk;

  task automatic sample(string when);
    logic [3:0] outputs = {test_en, inj_level, sout, done};
    samples++;
    for (int i = 0; i < 4; i++)
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("unknown output bit %0d (%b) %s at %0t", i, outputs, when, $time);
      end
  endtask

  initial begin
    // from power-up with every input unknown, rst_n falls between edges
    rst_n   = 1'bx;
    start   = 1'bx;
    n_slots = 'x;
    d_slots = 'x;
    latency = 'x;
    hit     = 1'bx;
    shift   = 1'bx;
    #11.3 rst_n = 1'b0;
    #0.1 sample("as rst_n falls");
    repeat (4) begin
      @(negedge clk);
      sample("in reset");
      @(posedge clk);
      #0.2 sample("in reset");
    end

    // release between edges with the inputs idle
    start   = 1'b0;
    hit     = 1'b0;
    shift   = 1'b0;
    n_slots = 16'd64;
    d_slots = 16'd16;
    latency = 2'd1;
    #1.1 rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #0.2 sample("after release");
      @(negedge clk);
      #0.2 sample("after release");
    end

    // one count of every unknown bit at every sample
    $display("reset samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
