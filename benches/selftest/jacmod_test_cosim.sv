// jacmod_test for ngspice's d_cosim, with one input and one output vector
// because vlnggen orders the ports of the top module by itself. The first
// d_cosim port of each list is the vector's most significant bit.

module jacmod_test_cosim (
  input  logic [2:0] inputs,   // clk, test, dout
  output logic [2:0] outputs   // hold, unit, so
);

  jacmod_test controller (
    .clk  (inputs[2]),
    .test (inputs[1]),
    .dout (inputs[0]),
    .hold (outputs[2]),
    .unit (outputs[1]),
    .so   (outputs[0])
  );

endmodule
