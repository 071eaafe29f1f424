// Self-checking bench of jasmine_seq driving the channel model (Icarus, -g2012)
`timescale 1ns / 1ps

module jasmine_seq_model_tb;
  parameter int SHORT_CYC = 1000;   // the product's; the channel benches' build uses 20
  localparam int T = 1000;          // clock period, ns (1 MHz); rising edges at T/2 + k*T
  localparam int AZ = 20, PRE = 4, CATH = 100, GAP = 6, ANOD = 100;
  localparam int PULSE = AZ + PRE + CATH + GAP + PRE + ANOD;

  // Start of each state, cycles after the edge that takes the start
  localparam int AT_PREC = AZ;
  localparam int AT_CATH = AT_PREC + PRE;
  localparam int AT_GAP  = AT_CATH + CATH;
  localparam int AT_PREA = AT_GAP + GAP;
  localparam int AT_ANOD = AT_PREA + PRE;
  localparam int AT_SHORT = AT_ANOD + ANOD;

  // Electrode current
  localparam real R1 = 20e3, R2_HI = 200.0, R2_LO = 2e3;
  localparam real TOL_HI = 0.02, TOL_LO = 0.05;      // share of ISET * R1/R2
  localparam real SETTLED = 10_000.0;                // ns from phase start to the mean's window
  localparam real INTERPHASE = 10_000.0, INTERPHASE_TOL = 100.0;   // ns
  localparam real IMBALANCE_MAX = 0.01;              // share of the cathodic charge

  // {azi, azs, drv, p1, p2, n1, n2}
  localparam logic [6:0] C_SAFE  = 7'b00_0_0000;
  localparam logic [6:0] C_SHORT = 7'b11_0_0000;     // short, idle and auto-zero
  localparam logic [6:0] C_AZEND = 7'b10_0_0000;
  localparam logic [6:0] C_PREC  = 7'b00_1_0110;
  localparam logic [6:0] C_CATH  = 7'b00_1_1010;
  localparam logic [6:0] C_GAP   = 7'b10_0_1000;
  localparam logic [6:0] C_PREA  = 7'b00_1_1001;
  localparam logic [6:0] C_ANOD  = 7'b00_1_0101;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic range_in = 1'b0;
  logic azs, azi, drv, p1, p2, n1, n2, rng, busy;
  logic [6:0] ctl;
  real ie, e1, e2;
  assign ctl = {azi, azs, drv, p1, p2, n1, n2};

  jasmine_seq #(.SHORT_CYC(SHORT_CYC)) seq (.*);
  jasmine_channel channel (.*);

  always #(T / 2) clk = ~clk;

  // rst_n falls from x at time zero, once every process waits on its edge, so the flip-flops
  // are cleared at once as a reset held low at power-up clears them.
  initial #0 rst_n = 1'b0;

  int checks = 0, failures = 0, unknown_outputs = 0, cycles = 0;
  real iset = 10.0e-6, vdd = 3.3;                   // full scale at the typical corner's supply
  realtime t_rst_fall = -1, t_rst_rise = 0, t_start = 0, t_busy_rise = 0, t_busy_fall = 0;
  realtime t_azs_fall = 0, t_azi_fall = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // Any bit x or z. (Icarus 13 returns 1 from $isunknown of a concatenation that has none.)
  function automatic bit unknown(input logic [8:0] v);
    return (^v) === 1'bx;
  endfunction

  // Rising clock edges in (t0, t1]
  function automatic int edges(input realtime t0, input realtime t1);
    return $rtoi((t1 - T / 2) / T) - $rtoi((t0 - T / 2) / T);
  endfunction

  function automatic real nominal(input logic r);
    return iset * R1 / (r ? R2_HI : R2_LO);
  endfunction

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // The first rising clock edge after t
  function automatic realtime next_edge(input realtime t);
    return ($floor((t - T / 2) / T) + 1) * T + T / 2;
  endfunction

  always @(posedge clk) cycles++;
  always @(negedge rst_n) t_rst_fall = $realtime;
  always @(posedge rst_n) t_rst_rise = $realtime;
  always @(posedge start) t_start = $realtime;
  always @(posedge busy) t_busy_rise = $realtime;
  always @(negedge busy) t_busy_fall = $realtime;
  always @(negedge azs) t_azs_fall = $realtime;
  always @(negedge azi) t_azi_fall = $realtime;

  // Outputs move on rising clock edges only, and at once when rst_n falls
  always @(azs, azi, drv, p1, p2, n1, n2, rng, busy) begin
    if ($rtoi($realtime) % T != T / 2 && $realtime != t_rst_fall) begin
      fail("an output changed off a rising clock edge");
    end
  end

  // Reset test: every output known at every clock edge, as the edge finds it
  always @(clk) begin
    checks++;
    if (unknown({ctl, rng, busy})) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("UNKNOWN at %0.3f us: ctl=%b rng=%b busy=%b",
                                          $realtime / 1000.0, ctl, rng, busy);
    end
  end

  // Electrode current: charge integrals and crossings of half the nominal current.
  // The model holds ie between its changes, so each value is integrated up to the next.
  real q_net = 0.0, q_abs = 0.0;   // C, from time zero
  real ie_held = 0.0;
  realtime t_held = 0.0;
  real half = 0.0;
  realtime neg_rises[$], pos_rises[$];

  always @(ie) begin
    q_net += ie_held * ($realtime - t_held) * 1e-9;
    q_abs += (ie_held < 0.0 ? -ie_held : ie_held) * ($realtime - t_held) * 1e-9;
    if (half > 0.0 && ie_held < -half && ie >= -half) neg_rises.push_back($realtime);
    if (half > 0.0 && ie_held < half && ie >= half) pos_rises.push_back($realtime);
    if (ie != ie) fail("the model's ie is not a number");
    ie_held = ie;
    t_held = $realtime;
  end

  function automatic real charge_net();
    return q_net + ie_held * ($realtime - t_held) * 1e-9;
  endfunction

  function automatic real charge_abs();
    return q_abs + (ie_held < 0.0 ? -ie_held : ie_held) * ($realtime - t_held) * 1e-9;
  endfunction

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

  // After a start in idle: wait (checking idle) for busy, at most 6 cycles; the start must have
  // been taken at the third rising edge after it rose.
  task automatic expect_accept(input logic r_old);
    int k = 0;
    while (busy !== 1'b1 && k < 6) begin
      checks++;
      if (ctl !== C_SHORT || rng !== r_old) fail($sformatf("idle before acceptance: ctl=%b rng=%b", ctl, rng));
      k++;
      @(negedge clk);
    end
    checks++;
    if (busy !== 1'b1) fail("start not accepted within 6 cycles");
    else if (edges(t_start, t_busy_rise) != 3) begin
      fail($sformatf("start taken %0d edges after it rose, want 3", edges(t_start, t_busy_rise)));
    end
  endtask

  // The model's current through one pulse whose auto-zero began at t_az: each phase's mean from
  // 10 us into the phase to its end, the interphase on the crossings of half the nominal
  // current, and the net charge from the pre-cathodic start to one cycle into the short. The
  // model takes a clock edge's outputs at its next time step, so the net charge runs on past the
  // short's first edge to take the anodic current's last step.
  task automatic measure_pulse(input realtime t_az, input logic r);
    realtime t_prec, t_cath, t_gap, t_anod, t_short, t_end, t_begin;
    real inom, tol, q_prec, q_cath, q_cath_abs, q_cath_end, q_cath_end_abs, q_anod, q_short, q_after;
    real i_cath, i_anod, imbalance;
    t_prec = t_az + AT_PREC * T;
    t_cath = t_az + AT_CATH * T;
    t_gap = t_az + AT_GAP * T;
    t_anod = t_az + AT_ANOD * T;
    t_short = t_az + AT_SHORT * T;
    inom = nominal(r);
    tol = r ? TOL_HI : TOL_LO;
    half = 0.5 * inom;
    neg_rises.delete();
    pos_rises.delete();

    wait_until(t_prec);
    q_prec = charge_net();
    wait_until(t_cath);
    q_cath_abs = charge_abs();
    wait_until(t_cath + SETTLED);
    q_cath = charge_net();
    wait_until(t_gap);
    q_cath_end = charge_net();
    q_cath_end_abs = charge_abs();
    wait_until(t_anod + SETTLED);
    q_anod = charge_net();
    wait_until(t_short);
    q_short = charge_net();
    wait_until(t_short + T);
    q_after = charge_net();

    i_cath = (q_cath_end - q_cath) / ((t_gap - t_cath - SETTLED) * 1e-9);
    i_anod = (q_short - q_anod) / ((t_short - t_anod - SETTLED) * 1e-9);
    checks += 2;
    if (!(i_cath < 0.0)) fail($sformatf("cathodic current %g uA: want it negative", i_cath * 1e6));
    else if (-i_cath < inom * (1.0 - tol) || -i_cath > inom * (1.0 + tol)) begin
      fail($sformatf("cathodic current %g uA: want %g uA within %0.0f%%", i_cath * 1e6, -inom * 1e6, tol * 100));
    end
    if (!(i_anod > 0.0)) fail($sformatf("anodic current %g uA: want it positive", i_anod * 1e6));
    else if (i_anod < inom * (1.0 - tol) || i_anod > inom * (1.0 + tol)) begin
      fail($sformatf("anodic current %g uA: want %g uA within %0.0f%%", i_anod * 1e6, inom * 1e6, tol * 100));
    end

    checks++;
    imbalance = (q_after - q_prec) / (q_cath_end_abs - q_cath_abs);
    if (!(imbalance <= IMBALANCE_MAX && imbalance >= -IMBALANCE_MAX)) begin
      fail($sformatf("charge imbalance %g%% of the cathodic charge: want at most %g%%",
                     imbalance * 100, IMBALANCE_MAX * 100));
    end

    // The cathodic current ends at the first rise through -inom/2 after its settling window
    // opens, and the anodic current starts at the last rise through +inom/2 before its own.
    checks++;
    t_end = -1;
    t_begin = -1;
    foreach (neg_rises[i]) if (t_end < 0 && neg_rises[i] > t_cath + SETTLED) t_end = neg_rises[i];
    foreach (pos_rises[i]) if (pos_rises[i] < t_anod + SETTLED) t_begin = pos_rises[i];
    if (t_end < 0 || t_begin < 0) begin
      fail($sformatf("interphase: no cathodic end (%0d rises through -inom/2) or no anodic start (%0d through +inom/2)",
                     neg_rises.size(), pos_rises.size()));
    end else if (t_begin - t_end < INTERPHASE - INTERPHASE_TOL || t_begin - t_end > INTERPHASE + INTERPHASE_TOL) begin
      fail($sformatf("interphase %0.3f us (cathodic current ends at %0.3f us, anodic starts at %0.3f us): want 10 us",
                     (t_begin - t_end) / 1000.0, t_end / 1000.0, t_begin / 1000.0));
    end
    half = 0.0;
    $display("pulse at %0.3f us, rng %b: cathodic %0.6g uA, anodic %0.6g uA, nominal %0.6g uA, interphase %0.4f us, imbalance %0.3g%%",
             t_az / 1000.0, r, i_cath * 1e6, i_anod * 1e6, inom * 1e6, (t_begin - t_end) / 1000.0, imbalance * 100);
  endtask

  // One pulse, from the first auto-zero cycle through the short; returns at the first idle cycle
  task automatic expect_pulse(input logic r);
    realtime t_az;
    t_az = $realtime - T / 2;
    fork
      measure_pulse(t_az, r);
      begin
        expect_seg("auto-zero", C_SHORT, 1'b1, r, AZ - 1);
        expect_seg("auto-zero, last cycle", C_AZEND, 1'b1, r, 1);
        checks++;
        if (t_azi_fall - t_azs_fall != T || t_azs_fall < t_az) begin
          fail($sformatf("azs fell at %0.3f us, azi at %0.3f us: want azs one period earlier",
                         t_azs_fall / 1000.0, t_azi_fall / 1000.0));
        end
        expect_seg("pre-cathodic", C_PREC, 1'b1, r, PRE);
        expect_seg("cathodic", C_CATH, 1'b1, r, CATH);
        expect_seg("gap", C_GAP, 1'b1, r, GAP);
        expect_seg("pre-anodic", C_PREA, 1'b1, r, PRE);
        expect_seg("anodic", C_ANOD, 1'b1, r, ANOD);
        expect_seg("short", C_SHORT, 1'b1, r, SHORT_CYC);
      end
    join
  endtask

  task automatic pulse_start(input realtime width);
    start = 1'b1;
    #(width);
    start = 1'b0;
  endtask

  // A start in idle, off the clock edges; returns at the first falling edge of its auto-zero
  task automatic start_pulse();
    logic r_old;
    r_old = rng;
    @(posedge clk);
    #250 pulse_start(300);
    @(negedge clk);
    expect_accept(r_old);
  endtask

  // Busy after a release of rst_n: SHORT_CYC + 2 rising edges (two to release reset, with the
  // outputs at reset's levels), then the short's levels. With n > 0, stop after n cycles.
  task automatic expect_reset_short(input int n = 0);
    int k = 0;
    while (busy === 1'b1 && k < SHORT_CYC + 10 && (n == 0 || k < n)) begin
      checks++;
      if (ctl !== (k < 2 ? C_SAFE : C_SHORT) || rng !== 1'b0) begin
        fail($sformatf("short after reset, cycle %0d: ctl=%b rng=%b", k + 1, ctl, rng));
      end
      k++;
      @(negedge clk);
    end
    if (n != 0) return;
    checks++;
    if (busy !== 1'b0) fail("busy still high long after the short after reset");
    else if (edges(t_rst_rise, t_busy_fall) != SHORT_CYC + 2) begin
      fail($sformatf("short after reset: busy fell %0d edges after rst_n rose, want %0d",
                     edges(t_rst_rise, t_busy_fall), SHORT_CYC + 2));
    end
  endtask

  // Reset asserted at time t, off the clock edges: outputs safe 1 ns later, a start during
  // reset ignored, then the release
  task automatic assert_reset(input string name, input realtime t);
    wait_until(t);
    rst_n = 1'b0;
    #1;
    checks++;
    if (unknown({ctl, rng, busy})) unknown_outputs++;
    if (ctl !== C_SAFE || busy !== 1'b1 || rng !== 1'b0) begin
      fail($sformatf("reset in %s: 1 ns later ctl=%b busy=%b rng=%b", name, ctl, busy, rng));
    end
    #(T / 3);
    pulse_start(300);
    @(negedge clk);
    expect_seg($sformatf("reset held (from %s)", name), C_SAFE, 1'b1, 1'b0, 2);
    #(T / 5) rst_n = 1'b1;
    @(negedge clk);
  endtask

  // Reset in a state of a pulse, at offset ns after the state's start (cycles after the start
  // is taken), then the whole short after reset, a refused start in it, and idle
  task automatic reset_in_pulse(input string name, input logic r, input int at, input realtime offset);
    realtime t_az;
    range_in = r;
    start_pulse();
    t_az = t_busy_rise;
    assert_reset(name, t_az + at * T + offset);
    fork
      expect_reset_short();
      begin
        wait_until(next_edge(t_rst_rise) + (SHORT_CYC + 1) * T - 300);
        pulse_start(200);
      end
    join
    expect_seg($sformatf("idle after reset in %s", name), C_SHORT, 1'b0, 1'b0, 10);
  endtask

  initial begin
    // Power-up with rst_n low, then the short after reset with refused starts
    @(negedge clk);
    expect_seg("reset at power-up", C_SAFE, 1'b1, 1'b0, 3);
    #(T / 5) rst_n = 1'b1;
    fork
      begin
        @(negedge clk);
        expect_reset_short();
      end
      begin
        #(SHORT_CYC / 2 * T) pulse_start(300);
        wait_until(next_edge(t_rst_rise) + (SHORT_CYC + 1) * T - 300);
        pulse_start(200);
      end
    join
    expect_seg("idle after the short after reset", C_SHORT, 1'b0, 1'b0, 10);

    // High range; range_in moves in the pulse and starts are refused in every busy state
    range_in = 1'b1;
    #(3 * T);
    start_pulse();
    fork
      expect_pulse(1'b1);
      begin : disturb
        realtime t_az;
        t_az = t_busy_rise;
        wait_until(t_az + 5_300);
        pulse_start(300);
        wait_until(t_az + AT_PREC * T + 1_300);
        pulse_start(300);
        wait_until(t_az + AT_CATH * T + 37_300);
        range_in = 1'b0;
        wait_until(t_az + AT_CATH * T + 50_300);
        pulse_start(300);
        wait_until(t_az + AT_GAP * T + 2_700);
        range_in = 1'b1;
        wait_until(t_az + AT_GAP * T + 3_300);
        pulse_start(300);
        wait_until(t_az + AT_PREA * T + 1_300);
        pulse_start(300);
        wait_until(t_az + AT_ANOD * T + 20_300);
        range_in = 1'b0;
        wait_until(t_az + AT_ANOD * T + 30_300);
        pulse_start(300);
        wait_until(t_az + AT_SHORT * T + SHORT_CYC / 2 * T + 300);
        pulse_start(300);
        wait_until(t_az + (AT_SHORT + SHORT_CYC) * T - 300);
        pulse_start(200);
      end
    join
    expect_seg("idle after the high-range pulse, range_in now low", C_SHORT, 1'b0, 1'b1, 20);

    // Low range, taken from a start held for 5 cycles; range_in rises in the pulse, and the next
    // start, just after busy falls, takes it
    @(posedge clk);
    #400 start = 1'b1;
    @(negedge clk);
    expect_accept(1'b1);
    fork
      expect_pulse(1'b0);
      begin : next_start
        realtime t_az;
        t_az = t_busy_rise;
        #(5 * T) start = 1'b0;
        wait_until(t_az + AT_CATH * T + 2_300);
        range_in = 1'b1;
        wait_until(t_az + (AT_SHORT + SHORT_CYC) * T + 300);
        pulse_start(300);
      end
    join
    expect_seg("idle between back-to-back pulses", C_SHORT, 1'b0, 1'b0, 2);
    expect_accept(1'b0);
    expect_pulse(1'b1);
    expect_seg("idle after the back-to-back pulse", C_SHORT, 1'b0, 1'b1, 10);

    // Reset in every state
    reset_in_pulse("auto-zero", 1'b1, 0, 7_300);
    reset_in_pulse("auto-zero, last cycle", 1'b0, AZ - 1, 600);
    reset_in_pulse("pre-cathodic", 1'b1, AT_PREC, 2_300);
    reset_in_pulse("cathodic", 1'b0, AT_CATH, 41_300);
    reset_in_pulse("gap", 1'b1, AT_GAP, 4_600);
    reset_in_pulse("pre-anodic", 1'b0, AT_PREA, 1_300);
    reset_in_pulse("anodic", 1'b1, AT_ANOD, 63_300);

    reset_in_pulse("short after a pulse", 1'b0, AT_SHORT, 400_300);
    assert_reset("idle", $realtime + 300);
    expect_reset_short(400);
    assert_reset("short after reset", $realtime + 300);
    expect_reset_short();
    expect_seg("idle after reset in the short after reset", C_SHORT, 1'b0, 1'b0, 20);

    // Both ranges once more after the resets
    range_in = 1'b1;
    start_pulse();
    expect_pulse(1'b1);
    range_in = 1'b0;
    start_pulse();
    expect_pulse(1'b0);
    expect_seg("idle at the end", C_SHORT, 1'b0, 1'b0, 10);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Each case is bounded in cycles, so a sequencer that hangs fails its checks and the bench
  // still ends. This limit only catches a bench that loses its way.
  initial begin
    wait (cycles == 20 * (PULSE + SHORT_CYC));
    $fatal(1, "jasmine_seq_model_tb did not finish in %0d cycles", cycles);
  end

endmodule
