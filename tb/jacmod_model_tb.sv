// Testbench for jacmod_model: DC, sine or burst input, bitstream to a file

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
  int burst_start = 0;
  int burst_clocks = 0;
  real burst_v = 0.0;
  string out_name = "dout.txt";
  string trace_name = "";

  jacmod_model dut (.clk(clk), .vin(vin), .hold(hold), .unit(unit), .dout(dout));

  initial begin
    int fd, trace_fd;
    void'($value$plusargs("dc=%f", dc_v));
    void'($value$plusargs("amplitude=%f", amplitude_v));
    void'($value$plusargs("frequency=%f", frequency_hz));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("burst_start=%d", burst_start));
    void'($value$plusargs("burst_clocks=%d", burst_clocks));
    void'($value$plusargs("burst=%f", burst_v));
    void'($value$plusargs("out=%s", out_name));
    void'($value$plusargs("trace=%s", trace_name));
    if ($test$plusargs("hold")) hold = 1'b1;
    if ($test$plusargs("unit")) unit = 1'b1;
    fd = $fopen(out_name, "w");
    if (fd == 0) $fatal(1, "jacmod_model_tb: cannot write %s", out_name);
    trace_fd = 0;
    if (trace_name.len() > 0) begin
      trace_fd = $fopen(trace_name, "w");
      if (trace_fd == 0) $fatal(1, "jacmod_model_tb: cannot write %s", trace_name);
    end

    // CLK starts low (P2), so the first P1 follows the first rising edge.
    // Decision n is taken at rising edge n (from 0) and reaches DOUT as CLK
    // falls, so line k of the file is decision skip + k. The input is set in
    // mid P2 and held through P1, as the bench source is sampled at the end
    // of P1. The trace lists every decision as the comparator took it.
    for (int n = 0; n < skip + clocks; n++) begin
      if (n >= burst_start && n < burst_start + burst_clocks)
        vin = burst_v;
      else
        vin = dc_v + amplitude_v * $sin(2.0 * PI * frequency_hz * n * PERIOD_NS * 1e-9);
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #0.001;
      if (trace_fd != 0) $fdisplay(trace_fd, "%0d %0d", n, dut.bit_q);
      #(PERIOD_NS / 2.0 - 0.001) clk = 1'b0;
      #0.001;
      if (n >= skip) $fdisplay(fd, "%0d", dout);
    end
    $fclose(fd);
    if (trace_fd != 0) $fclose(trace_fd);
    $display("jacmod_model_tb: %0d clocks written to %s", clocks, out_name);
    $display("undecided = %0d", dut.undecided_count);
    $display("clipped = %0d", dut.clipped_count);
    $finish;
  end

endmodule
