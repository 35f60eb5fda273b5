// Testbench for jacmod_model: DC or sine input, bitstream to a file

`timescale 1ns / 1ps

module jacmod_model_tb;

  localparam real PERIOD_NS = 1953.125;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic hold = 1'b0;
  logic unit = 1'b0;
  logic dout;
  real vin = 0.0;

  real dc_v = 0.0;
  real amplitude_v = 0.0;
  real frequency_hz = 250.0;
  int clocks = 65536;
  int skip = 16;
  string out_name = "dout.txt";

  jacmod_model dut (.clk(clk), .vin(vin), .hold(hold), .unit(unit), .dout(dout));

  initial begin
    int fd;
    void'($value$plusargs("dc=%f", dc_v));
    void'($value$plusargs("amplitude=%f", amplitude_v));
    void'($value$plusargs("frequency=%f", frequency_hz));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("out=%s", out_name));
    if ($test$plusargs("hold")) hold = 1'b1;
    if ($test$plusargs("unit")) unit = 1'b1;
    fd = $fopen(out_name, "w");
    if (fd == 0) $fatal(1, "jacmod_model_tb: cannot write %s", out_name);

    // CLK starts low (P2), so the first P1 follows the first rising edge.
    // The input is set in mid P2 and held through P1, as the bench source
    // is sampled at the end of P1.
    for (int n = 0; n < skip + clocks; n++) begin
      vin = dc_v + amplitude_v * $sin(2.0 * PI * frequency_hz * n * PERIOD_NS * 1e-9);
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
      #0.001;
      if (n >= skip) $fdisplay(fd, "%0d", dout);
    end
    $fclose(fd);
    $display("jacmod_model_tb: %0d clocks written to %s", clocks, out_name);
    $display("undecided = %0d", dut.undecided_count);
    $display("clipped = %0d", dut.clipped_count);
    $finish;
  end

endmodule
