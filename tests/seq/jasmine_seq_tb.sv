// Self-checking bench of jasmine_seq (Icarus, -g2012).
`timescale 1ns / 1ns

module jasmine_seq_tb;
  parameter int SHORT_CYC = 1000;   // the product's; the channel benches' build uses 20
  localparam int T = 1000;          // clock period, ns (1 MHz); rising edges at T/2 + k*T
  localparam int AZ = 20, PRE = 4, CATH = 100, GAP = 6, ANOD = 100;

  // {azi, azs, drv, p1, p2, n1, n2}
  localparam logic [6:0] C_SAFE  = 7'b00_0_0000;  // reset: everything low
  localparam logic [6:0] C_IDLE  = 7'b11_0_0000;  // short and idle: tops on, nulling loop running
  localparam logic [6:0] C_AZ    = 7'b11_0_0000;
  localparam logic [6:0] C_AZEND = 7'b10_0_0000;
  localparam logic [6:0] C_PREC  = 7'b00_1_0110;
  localparam logic [6:0] C_CATH  = 7'b00_1_1010;
  localparam logic [6:0] C_GAP   = 7'b10_0_1000;
  localparam logic [6:0] C_PREA  = 7'b00_1_1001;
  localparam logic [6:0] C_ANOD  = 7'b00_1_0101;

  logic clk = 1'b0;
  logic rst_n = 1'b0;  // low from time zero, with no falling edge
  logic start = 1'b0;
  logic range_in = 1'b0;
  logic azs, azi, drv, p1, p2, n1, n2, rng, busy;
  logic [6:0] ctl;
  assign ctl = {azi, azs, drv, p1, p2, n1, n2};

  jasmine_seq #(.SHORT_CYC(SHORT_CYC)) dut (.*);

  always #(T / 2) clk = ~clk;

  int checks = 0, failures = 0, unknown_outputs = 0;
  time t_rst_fall = -1, t_rst_rise = 0, t_start = 0, t_busy_rise = 0, t_busy_fall = 0;
  time t_azs_fall = 0, t_azi_fall = 0, t_end = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // Any bit x or z. (Icarus 13 returns 1 from $isunknown of a concatenation that has none.)
  function automatic bit unknown(input logic [8:0] v);
    return (^v) === 1'bx;
  endfunction

  // Rising clock edges in (t0, t1].
  function automatic int edges(input time t0, input time t1);
    return int'((t1 - T / 2) / T) - int'((t0 - T / 2) / T);
  endfunction

  always @(negedge rst_n) t_rst_fall = $time;
  always @(posedge rst_n) t_rst_rise = $time;
  always @(posedge start) t_start = $time;
  always @(posedge busy) t_busy_rise = $time;
  always @(negedge busy) t_busy_fall = $time;
  always @(negedge azs) t_azs_fall = $time;
  always @(negedge azi) t_azi_fall = $time;

  // Outputs move on rising clock edges only (and at once when rst_n falls).
  always @(azs, azi, drv, p1, p2, n1, n2, rng, busy) begin
    if ($time % T != T / 2 && $time != t_rst_fall) fail("an output changed off a rising clock edge");
  end

  // No output unknown once the first clock edge has passed.
  always @(negedge clk) begin
    if ($time > T / 2 && unknown({ctl, rng, busy})) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("UNKNOWN at %0t ns: ctl=%b rng=%b busy=%b", $time, ctl, rng, busy);
    end
  end

  // At a falling clock edge (the middle of a cycle): check n cycles of one state; return at the
  // falling edge of the first cycle of the next state.
  task automatic expect_seg(input string name, input logic [6:0] c, input logic b, input logic r,
                            input int n);
    for (int i = 0; i < n; i++) begin
      checks++;
      if (ctl !== c || busy !== b || rng !== r) begin
        fail($sformatf("%s, cycle %0d of %0d: ctl=%b busy=%b rng=%b, want ctl=%b busy=%b rng=%b",
                       name, i + 1, n, ctl, busy, rng, c, b, r));
      end
      @(negedge clk);
    end
  endtask

  // After a start in idle: wait (checking idle) for busy, at most 6 cycles; then the start must
  // have been taken at the third rising edge after it rose.
  task automatic expect_accept(input logic r_old);
    int k = 0;
    while (busy !== 1'b1 && k < 6) begin
      checks++;
      if (ctl !== C_IDLE || rng !== r_old) fail($sformatf("idle before acceptance: ctl=%b rng=%b", ctl, rng));
      k++;
      @(negedge clk);
    end
    checks++;
    if (busy !== 1'b1) fail("start not accepted within 6 cycles");
    else if (edges(t_start, t_busy_rise) != 3) begin
      fail($sformatf("start taken %0d edges after it rose, want 3", edges(t_start, t_busy_rise)));
    end
  endtask

  // One pulse, from the first auto-zero cycle through the short; returns at the first idle cycle.
  task automatic expect_pulse(input logic r);
    time t_az;
    t_az = $time;
    expect_seg("auto-zero", C_AZ, 1'b1, r, AZ - 1);
    expect_seg("auto-zero, last cycle", C_AZEND, 1'b1, r, 1);
    checks++;
    if (t_azi_fall - t_azs_fall != T || t_azs_fall < t_az) begin
      fail($sformatf("azs fell at %0t, azi at %0t: want azs one period earlier", t_azs_fall, t_azi_fall));
    end
    expect_seg("pre-cathodic", C_PREC, 1'b1, r, PRE);
    expect_seg("cathodic", C_CATH, 1'b1, r, CATH);
    expect_seg("gap", C_GAP, 1'b1, r, GAP);
    expect_seg("pre-anodic", C_PREA, 1'b1, r, PRE);
    expect_seg("anodic", C_ANOD, 1'b1, r, ANOD);
    expect_seg("short", C_IDLE, 1'b1, r, SHORT_CYC);
  endtask

  task automatic pulse_start(input time width);
    start = 1'b1;
    #(width);
    start = 1'b0;
  endtask

  // Busy after a release of rst_n: SHORT_CYC + 2 rising edges (two to release reset, with the
  // outputs at reset's levels), then the short's levels.
  task automatic expect_reset_short();
    int k = 0;
    while (busy === 1'b1 && k < SHORT_CYC + 10) begin
      checks++;
      // two edges release reset (outputs still at reset's levels), then the short's
      if (ctl !== (k < 2 ? C_SAFE : C_IDLE) || rng !== 1'b0) begin
        fail($sformatf("short after reset, cycle %0d: ctl=%b rng=%b", k + 1, ctl, rng));
      end
      k++;
      @(negedge clk);
    end
    checks++;
    if (busy !== 1'b0) fail("busy still high long after the short after reset");
    else if (edges(t_rst_rise, t_busy_fall) != SHORT_CYC + 2) begin
      fail($sformatf("short after reset: busy fell %0d edges after rst_n rose, want %0d",
                     edges(t_rst_rise, t_busy_fall), SHORT_CYC + 2));
    end
  endtask

  // Reset in the middle of a state: wait for the state, go offset ns into it (off any edge),
  // pull rst_n low, check at once, then release and see the short after reset through.
  task automatic reset_during(input string name, input logic [6:0] c, input time offset);
    wait (ctl === c);
    #(offset);
    rst_n = 1'b0;
    #1;
    checks++;
    if (ctl !== C_SAFE || busy !== 1'b1 || rng !== 1'b0 || unknown({ctl, rng, busy})) begin
      fail($sformatf("reset in %s: 1 ns later ctl=%b busy=%b rng=%b", name, ctl, busy, rng));
    end
    if (unknown({ctl, rng, busy})) unknown_outputs++;
    #(T / 3);
    pulse_start(300);  // during reset: ignored
    @(negedge clk);
    expect_seg($sformatf("reset held (from %s)", name), C_SAFE, 1'b1, 1'b0, 2);
    #(T / 5) rst_n = 1'b1;
    @(negedge clk);
    expect_reset_short();
    expect_seg("idle after reset", C_IDLE, 1'b0, 1'b0, 10);
  endtask

  initial begin
    // Case 1: power-up.
    @(negedge clk);
    checks++;
    if (unknown({ctl, rng, busy}) || ctl !== C_SAFE || busy !== 1'b1 || rng !== 1'b0) begin
      fail($sformatf("first clock edge in reset: ctl=%b busy=%b rng=%b", ctl, busy, rng));
    end
    expect_seg("reset at power-up", C_SAFE, 1'b1, 1'b0, 3);
    #(T / 5) rst_n = 1'b1;
    fork
      begin
        @(negedge clk);
        expect_reset_short();
      end
      begin
        // busy falls at the rising edge SHORT_CYC + 2 after rst_n rose: a start mid-short, and
        // one rising 300 ns before that edge.
        t_end = ((t_rst_rise - T / 2) / T + 1) * T + T / 2 + (SHORT_CYC + 1) * T;
        #(SHORT_CYC / 2 * T) pulse_start(300);
        #(t_end - 300 - $time) pulse_start(200);
      end
    join
    expect_seg("idle after the short after reset", C_IDLE, 1'b0, 1'b0, 10);

    // Case 2: range_in = 1, a 300 ns start that no clock edge sees while high.
    range_in = 1'b1;
    #(3 * T);
    @(posedge clk);
    #100 pulse_start(300);
    @(negedge clk);
    expect_accept(1'b0);
    fork
      expect_pulse(1'b1);
      begin
        wait (ctl === C_CATH);
        #37_300 range_in = 1'b0;
        wait (ctl === C_GAP);
        #2_700 range_in = 1'b1;
        wait (ctl === C_ANOD);
        #20_300 range_in = 1'b0;
        #10_000 pulse_start(300);  // during the anodic phase
        wait (ctl === C_IDLE);
        #(SHORT_CYC / 2 * T + 300) pulse_start(300);  // mid-short
      end
      begin
        // 300 ns before busy falls at the end of the short.
        wait (ctl === C_ANOD);
        wait (ctl === C_IDLE);
        #(SHORT_CYC * T - 300) pulse_start(200);
      end
    join
    expect_seg("idle after pulse 1 (range_in now 0)", C_IDLE, 1'b0, 1'b1, 20);

    // Case 3: a long start takes range_in = 0, then a second pulse back to back with range_in = 1.
    @(posedge clk);
    #400 start = 1'b1;
    @(negedge clk);
    expect_accept(1'b1);
    fork
      expect_pulse(1'b0);
      begin
        #(5 * T) start = 1'b0;
        range_in = 1'b1;
        wait (busy === 1'b0);
        #300 pulse_start(300);
      end
    join
    expect_seg("idle between back-to-back pulses", C_IDLE, 1'b0, 1'b0, 3);
    expect_accept(1'b0);
    expect_pulse(1'b1);
    expect_seg("idle after pulse 3", C_IDLE, 1'b0, 1'b1, 10);

    // Case 4: reset mid-cathodic and mid-gap.
    range_in = 1'b1;
    @(posedge clk);
    #250 pulse_start(300);
    reset_during("cathodic", C_CATH, 41_300);
    @(posedge clk);
    #100 pulse_start(300);
    reset_during("gap", C_GAP, 4_600);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "jasmine_seq bench failed");
    if (checks < 3 * (AZ + 2 * PRE + CATH + GAP + ANOD) + 6 * SHORT_CYC) $fatal(1, "jasmine_seq bench ran too few checks: %0d", checks);
    $finish;
  end

  // Limit by simulated time: the cases take about 5 shorts and 4 pulses.
  initial begin
    #((8 * SHORT_CYC + 4000) * T);
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "jasmine_seq bench did not finish");
  end

endmodule
