// Self-checking bench of jacmod_test around the modulator model
`timescale 1ns / 1ps

module jacmod_test_tb;

  localparam real PERIOD = 1953.125;

  // Rising edges of CLK are numbered from the first one after TEST rises.
  // HOLD rises at edge START, after two synchronizer stages and the start state.
  localparam int START = 3;
  localparam int SETTLE = 16;
  localparam int WINDOW = 128;
  localparam int WINDOW_A = START + SETTLE + 1;
  localparam int UNIT_EDGE = WINDOW_A + WINDOW - 1;
  localparam int WINDOW_B = UNIT_EDGE + SETTLE + 1;
  localparam int END_EDGE = WINDOW_B + WINDOW - 1;
  localparam int FRAME_EDGE = END_EDGE + 1;
  localparam int FRAME_BITS = 18;
  localparam int RUN_EDGES = FRAME_EDGE + FRAME_BITS + 16;
  localparam int PASS_MIN = 12;
  localparam int PASS_MAX = 20;
  localparam int TIME_OUT_CLOCKS = 40000;

  logic clk = 1'b0;
  logic test = 1'b0;
  logic hold, unit, so;
  logic model_dout;
  logic pattern_dout = 1'b0;
  logic use_pattern = 1'b0;
  logic dout_unknown = 1'b0;
  logic dout;
  real vin = 0.0;

  event before_rise;
  int edge_number = 0;
  int failures = 0;
  int runs = 0;
  string case_name = "start";
  logic pattern [RUN_EDGES + 2];

  jacmod_model model (.clk, .vin, .hold, .unit, .dout(model_dout));
  jacmod_test dut (.clk, .test, .dout, .hold, .unit, .so);

  assign dout = dout_unknown ? 1'bx : use_pattern ? pattern_dout : model_dout;

  // clock, with an event 1 ns ahead of every rising edge for sampling
  initial forever begin
    #(PERIOD / 2 - 1.0) -> before_rise;
    #1.0 clk = 1'b1;
    edge_number++;
    #(PERIOD / 2) clk = 1'b0;
  end

  // DOUT from the pattern changes on the falling edge, as the modulator's does
  always @(negedge clk)
    if (use_pattern)
      pattern_dout <= (edge_number + 1 <= RUN_EDGES + 1) ? pattern[edge_number + 1] : 1'b0;

  initial begin
    #(PERIOD * TIME_OUT_CLOCKS);
    $display("time-out in %s", case_name);
    $display("failures = %0d", failures + 1);
    $fatal(1, "jacmod_test_tb did not reach its end");
  end

  function automatic void fail(string message);
    failures++;
    $display("FAIL %s: %s", case_name, message);
  endfunction

  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  function automatic logic in_window(int edge_index, int first);
    return edge_index >= first && edge_index < first + WINDOW;
  endfunction

  // Ones at window positions 1 to N, so a window moved by one edge either
  // way takes in a 1 from outside and loses a 0 inside. Full windows get 0
  // outside instead.
  function automatic void make_pattern(int ones_a, int ones_b);
    logic outside;
    outside = (ones_a <= WINDOW - 2 && ones_b <= WINDOW - 2);
    foreach (pattern[k]) pattern[k] = outside;
    for (int position = 0; position < WINDOW; position++) begin
      pattern[WINDOW_A + position] = ones_a > WINDOW - 2 ? position < ones_a : position >= 1 && position <= ones_a;
      pattern[WINDOW_B + position] = ones_b > WINDOW - 2 ? position < ones_b : position >= 1 && position <= ones_b;
    end
  endfunction

  task automatic expect_cleared(string when);
    if ({hold, unit, so} !== 3'b000)
      fail($sformatf("HOLD UNIT SO = %b%b%b %s", hold, unit, so, when));
  endtask

  // One test from the rise of TEST to its fall. The rise comes a quarter
  // period after a falling edge unless raise_now is set.
  task automatic run_test(string name, int expect_pass, int expect_a = -1, int expect_b = -1,
                          bit raise_now = 1'b0);
    logic hold_at [RUN_EDGES + 1];
    logic unit_at [RUN_EDGES + 1];
    logic so_at [RUN_EDGES + 1];
    logic dout_at [RUN_EDGES + 1];
    int ones_a, ones_b, frame_a, frame_b, unknown, wrong_hold, wrong_unit, early_so, wrong_pass_hold;
    logic frame_pass, verdict;

    case_name = name;
    runs++;
    if (!raise_now) begin
      @(negedge clk);
      #(PERIOD / 4);
    end
    edge_number = 0;
    test = 1'b1;

    for (int k = 1; k <= RUN_EDGES; k++) begin
      @(before_rise);
      if (edge_number != k - 1) fail($sformatf("lost count of clock edges at %0d", k));
      hold_at[k] = hold;
      unit_at[k] = unit;
      so_at[k] = so;
      dout_at[k] = dout;
    end

    // TEST falls in the high phase, and clears every output at once
    @(posedge clk);
    #(PERIOD / 4) test = 1'b0;
    #1 expect_cleared("1 ns after TEST fell");

    unknown = 0;
    wrong_hold = 0;
    wrong_unit = 0;
    early_so = 0;
    ones_a = 0;
    ones_b = 0;
    for (int k = 1; k <= RUN_EDGES; k++) begin
      if (!known(hold_at[k]) || !known(unit_at[k]) || !known(so_at[k]) || !known(dout_at[k])) unknown++;
      if (hold_at[k] !== (k > START && k <= END_EDGE)) wrong_hold++;
      if (unit_at[k] !== (k > UNIT_EDGE && k <= END_EDGE)) wrong_unit++;
      if (k < FRAME_EDGE && so_at[k] !== 1'b0) early_so++;
      if (in_window(k, WINDOW_A)) ones_a += (dout_at[k] === 1'b1);
      if (in_window(k, WINDOW_B)) ones_b += (dout_at[k] === 1'b1);
    end
    if (unknown) fail($sformatf("an output or DOUT unknown before %0d edges", unknown));
    if (wrong_hold) fail($sformatf("HOLD wrong before %0d edges", wrong_hold));
    if (wrong_unit) fail($sformatf("UNIT wrong before %0d edges", wrong_unit));
    if (early_so) fail($sformatf("SO high before the frame at %0d edges", early_so));

    // frame: start bit, A and B MSB first, PASS
    if (so_at[FRAME_EDGE] !== 1'b1) fail("no start bit");
    frame_a = 0;
    frame_b = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      frame_a = (frame_a << 1) | (so_at[FRAME_EDGE + 1 + bit_index] === 1'b1);
      frame_b = (frame_b << 1) | (so_at[FRAME_EDGE + 9 + bit_index] === 1'b1);
    end
    frame_pass = so_at[FRAME_EDGE + 17];
    verdict = (ones_b - ones_a >= PASS_MIN && ones_b - ones_a <= PASS_MAX);

    if (frame_a != ones_a) fail($sformatf("count A %0d on SO, %0d ones on DOUT", frame_a, ones_a));
    if (frame_b != ones_b) fail($sformatf("count B %0d on SO, %0d ones on DOUT", frame_b, ones_b));
    if (frame_pass !== verdict) fail($sformatf("PASS %b on SO for B - A = %0d", frame_pass, ones_b - ones_a));
    if (expect_pass >= 0 && frame_pass !== 1'(expect_pass))
      fail($sformatf("PASS %b on SO, %0d expected", frame_pass, expect_pass));
    if (expect_a >= 0 && (ones_a != expect_a || ones_b != expect_b))
      fail($sformatf("DOUT pattern gave %0d and %0d ones, not %0d and %0d", ones_a, ones_b, expect_a, expect_b));

    wrong_pass_hold = 0;
    for (int k = FRAME_EDGE + FRAME_BITS; k <= RUN_EDGES; k++)
      if (so_at[k] !== frame_pass) wrong_pass_hold++;
    if (wrong_pass_hold) fail($sformatf("SO left PASS before %0d edges after the frame", wrong_pass_hold));

    $display("%-34s A = %3d  B = %3d  PASS = %b  (DOUT: %3d, %3d)",
             name, frame_a, frame_b, frame_pass, ones_a, ones_b);
  endtask

  // TEST raised, then dropped at an edge of the run for low_ns
  task automatic interrupt(int drop_edge, real low_ns);
    @(negedge clk);
    #(PERIOD / 4);
    edge_number = 0;
    test = 1'b1;
    repeat (drop_edge) @(before_rise);
    @(posedge clk);
    #100 test = 1'b0;
    #1 expect_cleared($sformatf("1 ns after TEST fell at edge %0d", drop_edge));
    #(low_ns - 1.0);
  endtask

  task automatic model_run(string name, real input_v, int expect_pass);
    use_pattern = 1'b0;
    vin = input_v;
    repeat (64) @(posedge clk);
    run_test(name, expect_pass);
  endtask

  task automatic pattern_run(int ones_a, int ones_b, int expect_pass);
    use_pattern = 1'b1;
    make_pattern(ones_a, ones_b);
    repeat (2) @(posedge clk);
    run_test($sformatf("pattern %0d, %0d", ones_a, ones_b), expect_pass, ones_a, ones_b);
  endtask

  string cases;
  int expect_pass;
  int drop_edges [7] = '{2, 10, 60, 150, 200, 295, 320};

  initial begin
    if (!$value$plusargs("cases=%s", cases)) cases = "all";
    if (!$value$plusargs("expect_pass=%d", expect_pass)) expect_pass = 1;

    if (cases == "all") begin
      // Power-up with TEST already high: every register unknown and DOUT too
      // at first. What the controller does until TEST is pulsed low is not
      // judged, only that the bench goes on.
      case_name = "power-up with TEST high";
      test = 1'b1;
      use_pattern = 1'b1;
      make_pattern(64, 80);
      dout_unknown = 1'b1;
      repeat (3) @(posedge clk);
      dout_unknown = 1'b0;
      repeat (400) @(posedge clk);
      #(PERIOD / 4) test = 1'b0;
      #1 expect_cleared("1 ns after TEST fell at power-up");
      run_test("TEST pulsed low after power-up", 1, 64, 80);

      // the model at several inputs before the test
      model_run("model, VIN -0.45 V", -0.45, 1);
      model_run("model, VIN -0.1 V", -0.1, 1);
      model_run("model, VIN 0 V", 0.0, 1);
      model_run("model, VIN +0.25 V", 0.25, 1);
      model_run("model, VIN +0.45 V", 0.45, 1);

      // exact counts at and beyond both ends of the PASS window
      pattern_run(64, 75, 0);
      pattern_run(64, 76, 1);
      pattern_run(64, 84, 1);
      pattern_run(64, 85, 0);
      pattern_run(85, 101, 1);
      pattern_run(15, 27, 1);
      pattern_run(80, 68, 0);
      pattern_run(0, 16, 1);
      pattern_run(112, 128, 1);
      pattern_run(0, 128, 0);
      pattern_run(128, 0, 0);

      // TEST toggled in every state, then a clean run
      use_pattern = 1'b1;
      make_pattern(70, 86);
      foreach (drop_edges[index]) begin
        interrupt(drop_edges[index], 300.0);
        run_test($sformatf("restart after edge %0d", drop_edges[index]), 1, 70, 86, 1'b1);
      end
      interrupt(100, 2.5 * PERIOD);
      run_test("restart after two clocks low", 1, 70, 86);
    end else if (cases == "weight") begin
      model_run("model, VIN 0 V", 0.0, expect_pass);
      model_run("model, VIN +0.3 V", 0.3, expect_pass);
    end else begin
      fail($sformatf("unknown +cases=%s", cases));
    end

    $display("runs = %0d", runs);
    $display("failures = %0d", failures);
    $display("end of jacmod_test_tb");
    $finish;
  end

endmodule
