// Reset test of jacmod_test: no output may be unknown once TEST has cleared it
`timescale 1ns / 1ps

module jacmod_test_reset_tb;

  localparam real PERIOD = 1953.125;

  logic clk = 1'b0;
  logic test = 1'b0;
  logic dout = 1'b0;
  logic hold, unit, so;
  logic checking = 1'b0;
  int unknown_outputs = 0;
  int failures = 0;
  int samples = 0;
  string phase_name = "start";
  real rise_offsets [6] = '{100.0, 900.0, 976.0, 977.0, 1500.0, 1952.0};

  jacmod_test dut (.clk, .test, .dout, .hold, .unit, .so);

  always #(PERIOD / 2) clk = ~clk;

  // DOUT as the modulator gives it, changed on the falling edge
  logic [31:0] lfsr = 32'h1;
  always @(negedge clk) begin
    lfsr <= {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    dout <= lfsr[31];
  end

  // every output at both clock edges, and at every change
  task automatic look(string when);
    if (!checking) return;
    samples++;
    if ($isunknown(hold)) begin
      unknown_outputs++;
      $display("%t %s: HOLD is %b (%s)", $realtime, phase_name, hold, when);
    end
    if ($isunknown(unit)) begin
      unknown_outputs++;
      $display("%t %s: UNIT is %b (%s)", $realtime, phase_name, unit, when);
    end
    if ($isunknown(so)) begin
      unknown_outputs++;
      $display("%t %s: SO is %b (%s)", $realtime, phase_name, so, when);
    end
  endtask

  always @(posedge clk) #1 look("after rising edge");
  always @(negedge clk) #1 look("after falling edge");
  always @(hold, unit, so) #0 look("output change");

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  // TEST low must leave every output at zero
  task automatic expect_cleared(string when);
    if ({hold, unit, so} !== 3'b000) begin
      failures++;
      $display("%t %s: HOLD UNIT SO = %b%b%b with TEST low (%s)",
               $realtime, phase_name, hold, unit, so, when);
    end
  endtask

  initial begin
    // TEST low from time zero with the clock running and every register
    // unknown. TEST must stay low for two clocks after power-up, so outputs
    // are judged from the second rising edge on.
    phase_name = "power-up with TEST low";
    clocks(2);
    #1 checking = 1'b1;
    expect_cleared("two clocks after power-up");
    clocks(8);
    expect_cleared("ten clocks after power-up");

    // TEST rising at several phases of the clock, each run to its end
    foreach (rise_offsets[k]) begin
      phase_name = $sformatf("TEST rising %0.1f ns after CLK", rise_offsets[k]);
      @(posedge clk);
      #(rise_offsets[k]) test = 1'b1;
      clocks(340);
      #(PERIOD / 4) test = 1'b0;
      #1 expect_cleared("1 ns after TEST fell");
      clocks(3);
    end

    // TEST dropped for less than a clock in the middle of a run
    phase_name = "TEST pulsed low mid-test";
    @(posedge clk);
    #300 test = 1'b1;
    clocks(150);
    #200 test = 1'b0;
    #1 expect_cleared("1 ns after TEST fell");
    #300 test = 1'b1;
    clocks(340);
    test = 1'b0;
    clocks(2);

    checking = 1'b0;
    if (samples == 0) begin
      $display("no output was sampled");
      unknown_outputs++;
    end
    $display("reset samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $display("end of jacmod_test_reset_tb");
    $finish;
  end

endmodule
