// Self-checking bench of jasmine_seq4 driving four channel models (Icarus, -g2012)
`timescale 1ns / 1ps

package jasmine_seq4_tb;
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

  // {azi, azs, drv, p1, p2, n1, n2}
  localparam logic [6:0] C_SAFE  = 7'b00_0_0000;
  localparam logic [6:0] C_SHORT = 7'b11_0_0000;     // short, idle and auto-zero
  localparam logic [6:0] C_AZEND = 7'b10_0_0000;
  localparam logic [6:0] C_PREC  = 7'b00_1_0110;
  localparam logic [6:0] C_CATH  = 7'b00_1_1010;
  localparam logic [6:0] C_GAP   = 7'b10_0_1000;
  localparam logic [6:0] C_PREA  = 7'b00_1_1001;
  localparam logic [6:0] C_ANOD  = 7'b00_1_0101;

  // States as the bench counts them; reset covers the two cycles of its release
  localparam int ST_RESET = 0, ST_SHORT = 1, ST_IDLE = 2, ST_AZ = 3, ST_PREC = 4, ST_CATH = 5,
                 ST_GAP = 6, ST_PREA = 7, ST_ANOD = 8, N_STATES = 9;

  function automatic string state_name(input int s);
    case (s)
      ST_RESET: return "reset";
      ST_SHORT: return "short";
      ST_IDLE:  return "idle";
      ST_AZ:    return "auto-zero";
      ST_PREC:  return "pre-cathodic";
      ST_CATH:  return "cathodic";
      ST_GAP:   return "gap";
      ST_PREA:  return "pre-anodic";
      ST_ANOD:  return "anodic";
      default:  return "none";
    endcase
  endfunction

  // Rising clock edges in (t0, t1]
  function automatic int edges(input realtime t0, input realtime t1);
    return $rtoi($floor((t1 - T / 2) / T)) - $rtoi($floor((t0 - T / 2) / T));
  endfunction

  // The first rising clock edge after t
  function automatic realtime next_edge(input realtime t);
    return ($floor((t - T / 2) / T) + 1) * T + T / 2;
  endfunction
endpackage


// One channel: its model, the levels that its sequencer must show at every cycle, its outputs'
// edges, and the current, interphase and charge balance of each whole pulse on its model.
module jasmine_seq4_channel_check #(
    parameter int    CHANNEL = 0,
    parameter real   ISET = 10.0e-6,
    parameter int    SHORT_CYC = 1000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic range_in,
    input  logic azs, azi, drv, p1, p2, n1, n2, rng, busy,
    output logic ready,          // idle at the bench's count, and no start waiting to be taken
    output int   state,          // the bench's state of the present cycle
    output int   accepts         // starts taken so far
);
  import jasmine_seq4_tb::*;

  // Electrode current
  localparam real R1 = 20e3, R2_HI = 200.0, R2_LO = 2e3;
  localparam real TOL_HI = 0.02, TOL_LO = 0.05;      // share of ISET * R1/R2
  localparam real SETTLED = 10_000.0;                // ns from phase start to the mean's window
  localparam real INTERPHASE = 10_000.0, INTERPHASE_TOL = 100.0;   // ns
  localparam real IMBALANCE_MAX = 0.01;              // share of the cathodic charge

  logic [6:0] ctl;
  real iset = ISET, vdd = 3.3;
  real ie, e1, e2;
  assign ctl = {azi, azs, drv, p1, p2, n1, n2};

  jasmine_channel channel (
      .azs, .azi, .drv, .p1, .p2, .n1, .n2, .rng, .iset, .vdd, .ie, .e1, .e2);

  int checks = 0, failures = 0, unknown_outputs = 0, refused = 0, bench_errors = 0;
  int measured [2] = '{0, 0};
  int cut = 0, unjudged = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL channel %0d at %0.3f us: %s", CHANNEL, $realtime / 1000.0, what);
  endtask

  // A stimulus that the bench cannot judge
  task automatic bench_error(input string what);
    bench_errors++;
    fail({"bench: ", what});
  endtask

  function automatic bit unknown(input logic [8:0] v);
    return (^v) === 1'bx;
  endfunction

  // Events of the expectation
  realtime t_rst_fall = -1, t_release = 0, t_accept = -1, t_range = -1e9;
  logic r_accept = 1'b0;
  bit pending = 0;
  realtime t_pend = 0, t_pend_start = 0;
  logic r_pend = 1'b0;
  int live = 0, launched = 0;

  // A reset that cuts a phase leaves charge on the electrode, which the short after reset
  // of the channel benches' build (22 us) does not remove, so a pulse taken within 1 ms (ten
  // times Rs*Cdl) of such a reset is checked in its states but not in its current.
  realtime t_charged = -1e12;
  always @(negedge rst_n) begin
    if (state == ST_CATH || state == ST_GAP || state == ST_PREA || state == ST_ANOD) t_charged = $realtime;
    t_rst_fall = $realtime;
    pending = 0;
    live++;
  end
  always @(posedge rst_n) t_release = $realtime;
  always @(range_in) t_range = $realtime;

  // A start waiting for its third edge is taken once that edge has passed
  task automatic commit(input realtime t, output bit taken);
    taken = 0;
    if (pending && t > t_pend) begin
      pending = 0;
      if (t_range > t_pend_start - T && t_range <= t_pend - 2 * T) begin
        bench_error("range_in moved within a period of its start");
      end
      t_accept = t_pend;
      r_accept = r_pend;
      accepts++;
      live++;
      taken = 1;
    end
  endtask

  // Levels of the cycle that holds time t
  task automatic expected(input realtime t, output logic [6:0] c, output logic b, output logic r,
                          output int s);
    int n;
    if (rst_n !== 1'b1) begin
      c = C_SAFE; b = 1'b1; r = 1'b0; s = ST_RESET;
    end else if (t_accept > t_release) begin
      n = edges(t_accept, t);
      r = r_accept;
      b = 1'b1;
      if      (n < AZ - 1)             begin c = C_SHORT; s = ST_AZ;   end
      else if (n < AT_PREC)            begin c = C_AZEND; s = ST_AZ;   end
      else if (n < AT_CATH)            begin c = C_PREC;  s = ST_PREC; end
      else if (n < AT_GAP)             begin c = C_CATH;  s = ST_CATH; end
      else if (n < AT_PREA)            begin c = C_GAP;   s = ST_GAP;  end
      else if (n < AT_ANOD)            begin c = C_PREA;  s = ST_PREA; end
      else if (n < AT_SHORT)           begin c = C_ANOD;  s = ST_ANOD; end
      else if (n < PULSE + SHORT_CYC)  begin c = C_SHORT; s = ST_SHORT; end
      else                             begin c = C_SHORT; s = ST_IDLE; b = 1'b0; end
    end else begin
      // Two edges release the internal reset at reset's levels; the short then lasts until
      // busy falls SHORT_CYC + 2 edges after rst_n rose.
      n = edges(t_release, t);
      r = 1'b0;
      b = 1'b1;
      if      (n <= 2)             begin c = C_SAFE;  s = ST_RESET; end
      else if (n < SHORT_CYC + 2)  begin c = C_SHORT; s = ST_SHORT; end
      else                         begin c = C_SHORT; s = ST_IDLE; b = 1'b0; end
    end
  endtask

  task automatic update_ready();
    logic [6:0] c;
    logic b, r;
    int s;
    bit taken;
    commit($realtime, taken);
    expected($realtime, c, b, r, s);
    ready = s == ST_IDLE && !pending;
  endtask

  initial ready = 1'b0;
  always @(posedge clk) #1 update_ready();
  always @(rst_n) update_ready();

  // A start that rises in idle is taken at the third rising edge after it, with range_in as it
  // was when it rose; every other start is refused.
  always @(posedge start) begin : take_start
    logic [6:0] c;
    logic b, r;
    int s;
    bit taken;
    realtime t_edge;
    commit($realtime, taken);
    expected($realtime, c, b, r, s);
    t_edge = next_edge($realtime);
    if (t_edge - $realtime < 50 || $realtime - (t_edge - T) < 50) begin
      bench_error("start rose within 50 ns of a clock edge");
    end
    if (pending) bench_error("a second start rose before the first was taken");
    else if (s == ST_IDLE) begin
      pending = 1;
      t_pend_start = $realtime;
      t_pend = t_edge + 2 * T;
      r_pend = range_in;
    end else refused++;
    ready = 1'b0;
  end

  // Every cycle's levels, judged at its middle
  always @(negedge clk) begin : judge_cycle
    logic [6:0] c;
    logic b, r;
    int s;
    bit taken;
    commit($realtime, taken);
    expected($realtime, c, b, r, s);
    state = s;
    checks++;
    if (ctl !== c || busy !== b || rng !== r) begin
      fail($sformatf("%s: ctl=%b busy=%b rng=%b, want ctl=%b busy=%b rng=%b",
                     state_name(s), ctl, busy, rng, c, b, r));
    end
    if (accepts != launched) begin
      launched = accepts;
      if (s != ST_AZ) fail("a start taken, but the first cycle after it is not auto-zero");
      fork
        measure_pulse(t_accept, r_accept, live);
      join_none
    end
  end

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
      if (unknown_outputs <= 10) $display("UNKNOWN channel %0d at %0.3f us: ctl=%b rng=%b busy=%b",
                                          CHANNEL, $realtime / 1000.0, ctl, rng, busy);
    end
  end

  // Safe levels 1 ns after rst_n falls
  always @(negedge rst_n) begin
    #1;
    checks++;
    if (unknown({ctl, rng, busy})) unknown_outputs++;
    if (ctl !== C_SAFE || busy !== 1'b1 || rng !== 1'b0) begin
      fail($sformatf("1 ns after rst_n fell: ctl=%b busy=%b rng=%b", ctl, busy, rng));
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

  function automatic real nominal(input logic r);
    return iset * R1 / (r ? R2_HI : R2_LO);
  endfunction

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // The model's current through one pulse taken at the edge t_az: each phase's mean from 10 us
  // into the phase to its end, the interphase on the crossings of half the nominal current, and
  // the net charge from the pre-cathodic start to one cycle into the short. A pulse that a reset
  // cuts is not judged.
  task automatic measure_pulse(input realtime t_az, input logic r, input int id);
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
    if (id != live || t_rst_fall > t_az) begin
      cut++;
      return;
    end
    if (t_az - t_charged < 1.0e6) begin
      unjudged++;
      return;
    end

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
    measured[r]++;
    $display("channel %0d pulse at %0.3f us, rng %b: cathodic %0.6g uA, anodic %0.6g uA, nominal %0.6g uA, interphase %0.4f us, imbalance %0.3g%%",
             CHANNEL, t_az / 1000.0, r, i_cath * 1e6, i_anod * 1e6, inom * 1e6, (t_begin - t_end) / 1000.0, imbalance * 100);
  endtask

endmodule


module jasmine_seq4_model_tb;
  import jasmine_seq4_tb::*;
  parameter int SHORT_CYC = 1000;   // the product's; the channel benches' build uses 20
  localparam int BUSY = PULSE + SHORT_CYC;
  localparam int SEED = 4099;

  logic clk = 1'b0;
  logic rst_n;
  logic [3:0] start = 4'b0;
  logic [3:0] range_in = 4'b0;
  logic [3:0] azs, azi, drv, p1, p2, n1, n2, rng, busy;
  logic [3:0] ready;
  int state [4];
  int accepts [4];

  jasmine_seq4 #(.SHORT_CYC(SHORT_CYC)) seq (.*);

  // Each channel sets its own current, so that a channel's outputs on another's model show
  jasmine_seq4_channel_check #(.CHANNEL(0), .ISET(10.0e-6), .SHORT_CYC(SHORT_CYC)) check0 (
      .clk, .rst_n, .start(start[0]), .range_in(range_in[0]),
      .azs(azs[0]), .azi(azi[0]), .drv(drv[0]), .p1(p1[0]), .p2(p2[0]), .n1(n1[0]), .n2(n2[0]),
      .rng(rng[0]), .busy(busy[0]), .ready(ready[0]), .state(state[0]), .accepts(accepts[0]));
  jasmine_seq4_channel_check #(.CHANNEL(1), .ISET(8.0e-6), .SHORT_CYC(SHORT_CYC)) check1 (
      .clk, .rst_n, .start(start[1]), .range_in(range_in[1]),
      .azs(azs[1]), .azi(azi[1]), .drv(drv[1]), .p1(p1[1]), .p2(p2[1]), .n1(n1[1]), .n2(n2[1]),
      .rng(rng[1]), .busy(busy[1]), .ready(ready[1]), .state(state[1]), .accepts(accepts[1]));
  jasmine_seq4_channel_check #(.CHANNEL(2), .ISET(6.0e-6), .SHORT_CYC(SHORT_CYC)) check2 (
      .clk, .rst_n, .start(start[2]), .range_in(range_in[2]),
      .azs(azs[2]), .azi(azi[2]), .drv(drv[2]), .p1(p1[2]), .p2(p2[2]), .n1(n1[2]), .n2(n2[2]),
      .rng(rng[2]), .busy(busy[2]), .ready(ready[2]), .state(state[2]), .accepts(accepts[2]));
  jasmine_seq4_channel_check #(.CHANNEL(3), .ISET(4.0e-6), .SHORT_CYC(SHORT_CYC)) check3 (
      .clk, .rst_n, .start(start[3]), .range_in(range_in[3]),
      .azs(azs[3]), .azi(azi[3]), .drv(drv[3]), .p1(p1[3]), .p2(p2[3]), .n1(n1[3]), .n2(n2[3]),
      .rng(rng[3]), .busy(busy[3]), .ready(ready[3]), .state(state[3]), .accepts(accepts[3]));

  // Each model reads its own parameter file. Icarus 13 does not pass a string parameter on
  // through a parameter of another module, so the plusargs' names are set here.
  defparam check0.channel.PARAMS_PLUSARG = "params0";
  defparam check1.channel.PARAMS_PLUSARG = "params1";
  defparam check2.channel.PARAMS_PLUSARG = "params2";
  defparam check3.channel.PARAMS_PLUSARG = "params3";

  always #(T / 2) clk = ~clk;

  // rst_n falls from x at time zero, once every process waits on its edge, so the flip-flops
  // are cleared at once as a reset held low at power-up clears them.
  initial #0 rst_n = 1'b0;

  int cycles = 0, seed = SEED;
  int checks = 0, failures = 0;
  always @(posedge clk) cycles++;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  function automatic int below(input int n);
    return $unsigned($random(seed)) % n;
  endfunction

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // A time f ns after the rising edge that comes n cycles after the next one
  function automatic realtime off_edge(input int n, input int f);
    return next_edge($realtime) + n * T + f;
  endfunction

  task automatic pulse_start(input int k, input realtime width);
    start[k] = 1'b1;
    #(width);
    start[k] = 1'b0;
  endtask

  task automatic start_at(input int k, input realtime t, input realtime width);
    wait_until(t);
    pulse_start(k, width);
  endtask

  task automatic all_ready();
    wait (ready === 4'b1111);
  endtask

  // Coverage: each channel's state at each edge that takes another channel's start, and the
  // edges that take all four
  int seen [4][N_STATES];
  int together = 0;
  int last_accepts [4] = '{0, 0, 0, 0};
  always @(negedge clk) begin
    bit taken [4];
    int count;
    #1;
    count = 0;
    for (int k = 0; k < 4; k++) begin
      taken[k] = accepts[k] != last_accepts[k];
      last_accepts[k] = accepts[k];
      count += taken[k];
    end
    for (int k = 0; k < 4; k++)
      if (taken[k])
        for (int j = 0; j < 4; j++)
          if (j != k) seen[j][state[j]]++;
    if (count == 4) together++;
  end

  // Refused starts while a channel is busy: up to n at random cycles of the pulse that its
  // edge t_az takes, and range_in moved at random in the same time, at least two cycles before
  // busy falls
  task automatic disturb(input int k, input realtime t_az, input int n);
    realtime t;
    for (int i = 0; i < n; i++) begin
      t = t_az + (1 + below(BUSY - 2)) * T + 100 + below(800);
      if (t > $realtime + 400) begin
        wait_until(t);
        pulse_start(k, 50 + below(250));
      end
    end
    t = t_az + (1 + below(BUSY - 3)) * T + 100 + below(800);
    if (t > $realtime) begin
      wait_until(t);
      range_in[k] = ~range_in[k];
    end
  endtask

  // n pulses on channel k at random times and ranges, each with refused starts in it
  task automatic random_pulses(input int k, input int n);
    realtime t_az;
    for (int i = 0; i < n; i++) begin
      // ready rises 1 ns after the edge where busy falls; a third of the starts follow at once
      wait (ready[k] === 1'b1);
      if (below(3) != 0) begin
        #((1 + below(BUSY / 2)) * T);
        if (below(2) != 0) begin
          range_in[k] = below(2);
          #(2 * T);
        end
      end
      wait_until(off_edge(-1, 100 + below(800)));
      t_az = next_edge($realtime) + 2 * T;
      pulse_start(k, 50 + below(2000));
      disturb(k, t_az, below(4));
    end
  endtask

  int refuse_at [8] = '{5, AZ - 1, AT_PREC + 2, AT_CATH + 47, AT_GAP + 3, AT_PREA + 1,
                        AT_ANOD + 60, AT_SHORT + SHORT_CYC / 2};

  // All four at once: one start edge for all four, two cycles into idle or, with at_once, 300 ns
  // after busy falls (ready rises 1 ns after that edge). Refused starts follow on all four at
  // once in every state of the pulse and in its last busy cycle, and range_in moves to next.
  task automatic together_round(input bit at_once, input logic [3:0] next);
    realtime t_az;
    all_ready();
    if (at_once) wait_until(next_edge($realtime) - T + 300);
    else wait_until(off_edge(2, 300));
    t_az = next_edge($realtime) + 2 * T;
    start = 4'b1111;
    #300 start = 4'b0000;
    foreach (refuse_at[i]) begin
      wait_until(t_az + refuse_at[i] * T + 400);
      start = 4'b1111;
      #200 start = 4'b0000;
    end
    range_in = next;
    wait_until(t_az + (BUSY - 1) * T + 700);
    start = 4'b1111;
    #200 start = 4'b0000;
  endtask

  // Offsets of the staggered rounds: over the five, every channel sees another's start taken
  // in each state of its pulse, several on the very edge where it changes state
  int orders [5][4] = '{'{0, 1, 2, 3}, '{3, 0, 1, 2}, '{2, 0, 1, 3}, '{1, 3, 2, 0}, '{3, 2, 0, 1}};
  int offsets [5][4] = '{'{0, 1, 20, 24}, '{0, 1, 125, 249}, '{0, 20, 150, 234}, '{0, 130, 150, 234},
                         '{0, 1, 130, 134}};
  // Staggered starts: the channel at place p of order is taken offset[p] cycles after the
  // first, so each later start lands in a chosen state of the channels already running
  task automatic stagger_round(input int r);
    realtime t0;
    realtime t [4];
    all_ready();
    for (int p = 0; p < 4; p++) range_in[orders[r][p]] = below(2);
    t0 = off_edge(2, 0);
    for (int p = 0; p < 4; p++) t[p] = t0 + offsets[r][p] * T + 200 + below(600);
    fork
      start_at(orders[r][0], t[0], 300);
      start_at(orders[r][1], t[1], 300);
      start_at(orders[r][2], t[2], 300);
      start_at(orders[r][3], t[3], 300);
    join
  endtask

  // Cycles of the pulse at reset for each channel, rotated over the rounds through auto-zero,
  // its last cycle, each phase, the short and idle
  int reset_at [9] = '{7, AZ - 1, AT_PREC + 2, AT_CATH + 41, AT_GAP + 4, AT_PREA + 1, AT_ANOD + 63,
                       AT_SHORT + 6, -1};

  // Reset while channel k stands at cycle reset_at[(r + 2k) mod 9] of its pulse (-1: never
  // started), a refused start on each while reset is held and one in the short after reset
  task automatic reset_round(input int r);
    realtime t_edge, t_reset, t_rise;
    realtime t [4];
    int at [4];
    int latest = 0;
    all_ready();
    for (int k = 0; k < 4; k++) at[k] = reset_at[(r + 2 * k) % 9];
    foreach (at[k]) if (at[k] > latest) latest = at[k];
    for (int k = 0; k < 4; k++) range_in[k] = below(2);
    // The start of a channel at cycle n of its pulse rises between the edges n + 3 and n + 2
    // before the last edge ahead of the reset.
    t_edge = off_edge(latest + 4, 0);
    t_reset = t_edge + 100 + below(800);
    for (int k = 0; k < 4; k++) t[k] = t_edge - (at[k] + 3) * T + 100 + below(800);
    fork
      if (at[0] >= 0) start_at(0, t[0], 300);
      if (at[1] >= 0) start_at(1, t[1], 300);
      if (at[2] >= 0) start_at(2, t[2], 300);
      if (at[3] >= 0) start_at(3, t[3], 300);
      begin
        wait_until(t_reset);
        rst_n = 1'b0;
        wait_until(off_edge(0, 400));
        start = 4'b1111;
        #300 start = 4'b0000;
        wait_until(off_edge(2, 200 + below(600)));
        rst_n = 1'b1;
        t_rise = $realtime;
        wait_until(t_rise + (below(SHORT_CYC - 2) + 1) * T);
        wait_until(off_edge(0, 300));
        start = 4'b1111;
        #300 start = 4'b0000;
        // just before busy falls
        wait_until(next_edge(t_rise) + (SHORT_CYC + 1) * T - 300);
        start = 4'b1111;
        #200 start = 4'b0000;
      end
    join
  endtask

  // Reset while all four stand in the short after reset or in idle
  task automatic reset_again(input int at);
    realtime t_rise;
    all_ready();
    wait_until(off_edge(0, 300));
    if (at >= 0) begin
      rst_n = 1'b0;
      wait_until(off_edge(1, 400));
      rst_n = 1'b1;
      t_rise = $realtime;
      wait_until(off_edge(at, 300));
    end else begin
      wait_until(off_edge(5, 300));
    end
    rst_n = 1'b0;
    wait_until(off_edge(2, 700));
    rst_n = 1'b1;
  endtask

  function automatic int failures_total();
    return failures + check0.failures + check1.failures + check2.failures + check3.failures;
  endfunction

  task automatic report();
    $display("measured pulses %0d %0d %0d %0d, cut by reset %0d, after a cut %0d, refused starts %0d, edges that took all four %0d",
             check0.measured[0] + check0.measured[1], check1.measured[0] + check1.measured[1],
             check2.measured[0] + check2.measured[1], check3.measured[0] + check3.measured[1],
             check0.cut + check1.cut + check2.cut + check3.cut,
             check0.unjudged + check1.unjudged + check2.unjudged + check3.unjudged,
             check0.refused + check1.refused + check2.refused + check3.refused, together);
    $display("checks = %0d", checks + check0.checks + check1.checks + check2.checks + check3.checks);
    $display("failures = %0d", failures_total());
    $display("unknown_outputs = %0d",
             check0.unknown_outputs + check1.unknown_outputs + check2.unknown_outputs + check3.unknown_outputs);
  endtask

  // A sequencer that fails everywhere ends the bench early, with its figures
  always @(negedge clk) begin
    if (failures_total() >= 200) begin
      $display("stopped after %0d failures", failures_total());
      report();
      $finish;
    end
  end

  initial begin
    // Power-up with rst_n low, then the short after reset with refused starts on all four
    #(3 * T + T / 5);
    fork
      rst_n = 1'b1;
      begin
        #(SHORT_CYC / 2 * T) start = 4'b1111;
        #300 start = 4'b0000;
        range_in = 4'b0101;
        wait_until(next_edge(T * 3 + T / 5) + (SHORT_CYC + 1) * T - 300);
        start = 4'b0101;
        #200 start = 4'b1010;
        #200 start = 4'b0000;
      end
    join

    // All four at once on both ranges
    together_round(1'b0, 4'b0110);
    together_round(1'b1, 4'b1001);

    // Every channel's start taken in every state of the others
    for (int r = 0; r < 5; r++) stagger_round(r);

    // Each channel on its own, at random
    fork
      random_pulses(0, 4);
      random_pulses(1, 4);
      random_pulses(2, 4);
      random_pulses(3, 4);
    join

    // Reset in every state of every channel, four channels in four states each time
    for (int r = 0; r < 9; r++) reset_round(r);
    reset_again(SHORT_CYC / 2);
    reset_again(-1);

    // All four once more after the resets
    together_round(1'b0, 4'b0000);
    all_ready();
    #(10 * T);

    // Coverage of the crossings and of the measured pulses
    for (int j = 0; j < 4; j++)
      for (int s = ST_SHORT; s < N_STATES; s++) begin
        checks++;
        if (seen[j][s] == 0) fail($sformatf("channel %0d never saw another's start taken in %s", j, state_name(s)));
      end
    checks++;
    if (together == 0) fail("no edge took all four starts");
    foreach (state[k]) begin
      checks += 2;
      if (measured_count(k, 0) == 0 || measured_count(k, 1) == 0) begin
        fail($sformatf("channel %0d: %0d low-range and %0d high-range pulses measured, want both",
                       k, measured_count(k, 0), measured_count(k, 1)));
      end
    end

    report();
    $finish;
  end

  function automatic int measured_count(input int k, input int r);
    case (k)
      0: return check0.measured[r];
      1: return check1.measured[r];
      2: return check2.measured[r];
      default: return check3.measured[r];
    endcase
  endfunction

  // Each round is bounded in cycles, so a sequencer that hangs fails its checks and the bench
  // still ends. This limit only catches a bench that loses its way.
  initial begin
    wait (cycles == 40 * (BUSY + 300));
    $fatal(1, "jasmine_seq4_model_tb did not finish in %0d cycles", cycles);
  end

endmodule
