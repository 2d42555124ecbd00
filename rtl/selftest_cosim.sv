// selftest for ngspice's d_cosim (Icarus, simulation="ivlng"), with the channel bench's frames
`timescale 1ns / 1ps

// d_cosim lists each vector's bits MSB first, so its instance reads [shift hit start rst_n clk]
// [done sout inj_level test_en]. Its model needs delay=10p, or the outputs lag the clock by 1 ns.
module selftest_cosim (
  input  logic [4:0] in,   // {shift, hit, start, rst_n, clk}
  output logic [3:0] out   // {done, sout, inj_level, test_en}
);

  selftest dut (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .start     (in[2]),
    .n_slots   (16'd64),
    .d_slots   (16'd16),
    .latency   (2'd1),
    .hit       (in[3]),
    .shift     (in[4]),
    .test_en   (out[0]),
    .inj_level (out[1]),
    .sout      (out[2]),
    .done      (out[3])
  );

endmodule
