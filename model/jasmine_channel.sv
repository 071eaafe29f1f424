// jasmine_channel: the stimulator channel as real numbers, for benches of the sequencer and
// for records too long for the transistors.
//
// The loop forces vset + Vos across R2, so the driver carries I = (ISET*M*R1 + Vos)/R2, less the
// loop's finite gain, and reaches it first order at the loop's crossover. Vos is the residual
// offset of the cathodic or the anodic phase, whose difference makes the pulse's charge
// imbalance. The correction held on Ch drifts at the droop rate from the moment azs falls. The
// bridge routes the driver's current through the electrode (Rs in series with Cdl, shunted by
// Rshunt), which is integrated with a fixed step, and the current falls when VDD less the
// electrode's voltage cannot carry it.
// Each instance reads its fitted parameters at time 0 from the file given as +PARAMS_PLUSARG=FILE.
`timescale 1ns / 1ps

module jasmine_channel #(
  parameter string PARAMS_PLUSARG = "params"
) (
  input  logic azs, azi, drv, p1, p2, n1, n2, rng,   // the sequencer's outputs (p = 1: top off; n = 1: bottom on)
  input  real  iset,      // A, set current sunk at the ISET pin
  input  real  vdd,       // V, analog supply
  output real  ie,        // A, electrode current from E1 to E2, negative when cathodic
  output real  e1, e2     // V, electrode terminals
);

  // Nominal values of the current's definition
  localparam real R1_NOM   = 20.0e3;
  localparam real R2HI_NOM = 200.0;
  localparam real R2LO_NOM = 2.0e3;
  localparam real ISET_FS  = 10.0e-6;
  localparam real SETTLED  = 10.0e-6;   // error window starts 10 us into a phase

  localparam int NPARAM = 17;

  // Parameters, read at time 0
  real mirror_1u, mirror_10u, r1, r2hi, r2lo, vos_cath, vos_anod, vos_raw, loop_gain, crossover, droop;
  real headroom_hi, headroom_lo, rs, cdl, rshunt, step_ns;
  bit  given [NPARAM];

  function automatic int set_param(string name, real value);
    if      (name == "mirror_1u")     begin mirror_1u = value;   return 0; end
    else if (name == "mirror_10u")    begin mirror_10u = value;  return 1; end
    else if (name == "r1_ohm")        begin r1 = value;          return 2; end
    else if (name == "r2hi_ohm")      begin r2hi = value;        return 3; end
    else if (name == "r2lo_ohm")      begin r2lo = value;        return 4; end
    else if (name == "vos_cath_v")    begin vos_cath = value;    return 5; end
    else if (name == "vos_anod_v")    begin vos_anod = value;    return 6; end
    else if (name == "vos_raw_v")     begin vos_raw = value;     return 7; end
    else if (name == "loop_gain")     begin loop_gain = value;   return 8; end
    else if (name == "crossover_hz")  begin crossover = value;   return 9; end
    else if (name == "droop_v_s")     begin droop = value;       return 10; end
    else if (name == "headroom_hi_v") begin headroom_hi = value; return 11; end
    else if (name == "headroom_lo_v") begin headroom_lo = value; return 12; end
    else if (name == "rs_ohm")        begin rs = value;          return 13; end
    else if (name == "cdl_f")         begin cdl = value;         return 14; end
    else if (name == "rshunt_ohm")    begin rshunt = value;      return 15; end
    else if (name == "step_ns")       begin step_ns = value;     return 16; end
    return -1;
  endfunction

  function automatic string param_name(int index);
    string names [NPARAM] = '{
      "mirror_1u", "mirror_10u", "r1_ohm", "r2hi_ohm", "r2lo_ohm", "vos_cath_v",
      "vos_anod_v", "vos_raw_v", "loop_gain", "crossover_hz", "droop_v_s",
      "headroom_hi_v", "headroom_lo_v", "rs_ohm", "cdl_f", "rshunt_ohm", "step_ns"};
    return names[index];
  endfunction

  task automatic read_params();
    string file, line, text, name, value, extra;
    int fd, number, fields, index;
    real v;
    if (!$value$plusargs({PARAMS_PLUSARG, "=%s"}, file))
      $fatal(1, "%m: no parameter file (give +%s=FILE)", PARAMS_PLUSARG);
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "%m: cannot open parameter file %s", file);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      text = line;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          text = "";
          if (k > 0) text = line.substr(0, k - 1);
          break;
        end
      name = ""; value = ""; extra = "";
      fields = $sscanf(text, "%s %s %s", name, value, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "%m: %s line %0d: want 'name value', got '%s'", file, number, text);
      if ($sscanf(value, "%f%s", v, extra) != 1 || v != v)
        $fatal(1, "%m: %s line %0d: '%s' is not a number for %s", file, number, value, name);
      index = set_param(name, v);
      if (index < 0)
        $fatal(1, "%m: %s line %0d: unknown parameter '%s'", file, number, name);
      if (given[index])
        $fatal(1, "%m: %s line %0d: '%s' given twice", file, number, name);
      given[index] = 1;
    end
    $fclose(fd);
    for (int k = 0; k < NPARAM; k++)
      if (!given[k]) $fatal(1, "%m: %s: parameter '%s' is missing", file, param_name(k));
    if (mirror_1u <= 0.0 || mirror_10u <= 0.0 || r1 <= 0.0 ||
        r2hi <= 0.0 || r2lo <= 0.0 || loop_gain <= 0.0 || crossover <= 0.0 || headroom_hi <= 0.0 ||
        headroom_lo <= 0.0 || rs <= 0.0 || cdl <= 0.0 || rshunt <= 0.0 || step_ns <= 0.0)
      $fatal(1, "%m: %s: every parameter but the offsets and the droop must be positive", file);
  endtask

  // Held correction. Only a fall from 1 holds one: azs leaves x at reset before any auto-zero.
  // A level that the bench gives azs at its declaration counts as the level before.
  bit   nulled = 0;
  real  t_hold = 0.0;
  logic azs_last;
  initial azs_last = azs;
  always @(azs) begin
    if (azs_last === 1'b1 && azs === 1'b0) begin
      nulled = 1;
      t_hold = $realtime * 1.0e-9;
    end
    azs_last = azs;
  end

  // Channel state
  real i_drv = 0.0;   // driver current, A
  bit  anodic = 0;    // side of the last phase, whose residual offset applies
  real v_c = 0.0;     // Cdl, V from its Rs side to E2
  real dt, t;

  typedef enum int {OPEN, SHORTED, PRE, CATHODIC, ANODIC} route_t;
  route_t route, route_last = OPEN;

  // Figures of one pulse
  real t_phase, t_cath, t_anod, sum_cath, sum_anod, time_cath, time_anod, q_cath, q_net;
  bit  in_pulse = 0, cath_done = 0, anod_done = 0;
  real i_nom;

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Mirror: a ratio and a constant current at its input (the ISET pin's shunt and
  // leakage), M(i) = ratio + i_offset / i, through M at 1 and 10 uA
  function automatic real mirror(real i);
    real i_offset, ratio;
    i_offset = (mirror_1u - mirror_10u) / (1.0 / 1.0e-6 - 1.0 / 10.0e-6);
    ratio = mirror_10u - i_offset / 10.0e-6;
    return ratio + i_offset / i;
  endfunction

  function automatic real offset(real time_s);
    real residual;
    residual = anodic ? vos_anod : vos_cath;
    if (azs === 1'b1) return residual;
    if (!nulled) return vos_raw;
    return residual + droop * (time_s - t_hold);
  endfunction

  task automatic step();
    real r2, vset, gain, i_set, tau, i_target, headroom, r_limit, i_limit, sign, i_s, v_el;

    // Current set by the loop
    if (n1 && !n2) anodic = 0;
    if (n2 && !n1) anodic = 1;
    r2   = rng ? r2hi : r2lo;
    vset = iset > 0.0 ? iset * mirror(iset) * r1 : 0.0;
    gain = loop_gain / (1.0 + loop_gain);
    i_set = (vset + offset(t)) / r2 * gain;
    if (i_set < 0.0) i_set = 0.0;

    // Bridge route
    if (n1 && !n2 && !p1)              route = PRE;
    else if (n2 && !n1 && !p2)         route = PRE;
    else if (n1 && !n2 && p1 && !p2)   route = CATHODIC;
    else if (n2 && !n1 && p2 && !p1)   route = ANODIC;
    else if (!n1 && !n2 && !p1 && !p2) route = SHORTED;
    else                               route = OPEN;
    sign = route == ANODIC ? 1.0 : -1.0;

    // Compliance: the path needs headroom at full scale, in proportion below it
    headroom = rng ? headroom_hi : headroom_lo;
    r_limit  = headroom / (ISET_FS * R1_NOM / (rng ? R2HI_NOM : R2LO_NOM));
    i_target = 0.0;
    if (drv && route == PRE) i_target = i_set;
    if (drv && (route == CATHODIC || route == ANODIC)) begin
      i_limit = (vdd - sign * v_c) / (rs + r_limit);
      i_target = i_set < i_limit ? i_set : (i_limit > 0.0 ? i_limit : 0.0);
    end

    // Loop settling, first order at the crossover
    tau = 1.0 / (2.0 * 3.141592653589793 * crossover);
    if (!drv) i_drv = 0.0;
    else      i_drv = i_drv + (i_target - i_drv) * (1.0 - $exp(-dt / tau));

    // Electrode
    case (route)
      CATHODIC, ANODIC: begin
        ie  = sign * i_drv;
        i_s = (ie - v_c / rshunt) / (1.0 + rs / rshunt);
      end
      SHORTED: begin
        i_s = -v_c / rs;
        ie  = i_s;
      end
      default: begin
        i_s = -v_c / (rs + rshunt);
        ie  = 0.0;
      end
    endcase
    v_el = i_s * rs + v_c;
    v_c  = v_c + i_s * dt / cdl;

    // Terminals: a top that is on holds its side at VDD
    if (route == SHORTED) begin
      e1 = vdd;
      e2 = vdd;
    end else if (!p1) begin
      e1 = vdd;
      e2 = e1 - v_el;
    end else if (!p2) begin
      e2 = vdd;
      e1 = e2 + v_el;
    end else begin
      e1 = e2 + v_el;
    end
  endtask

  // Pulse figures
  task automatic measure();
    if (route != route_last) begin
      if (route == PRE && n1 && !in_pulse) begin
        in_pulse = 1; cath_done = 0; anod_done = 0;
        sum_cath = 0.0; sum_anod = 0.0; time_cath = 0.0; time_anod = 0.0;
        q_cath = 0.0; q_net = 0.0;
        i_nom = iset * R1_NOM / (rng ? R2HI_NOM : R2LO_NOM);
      end
      if (route_last == CATHODIC) begin
        cath_done = 1;
        t_cath = t - t_phase;
      end
      if (route_last == ANODIC) begin
        anod_done = 1;
        t_anod = t - t_phase;
      end
      if (route == CATHODIC || route == ANODIC) t_phase = t;

      // A reset shorts the electrode too: a pulse is reported only when its
      // anodic phase lasted as long as its cathodic one
      if (route == SHORTED && in_pulse) begin
        if (cath_done && anod_done && t_anod >= 0.99 * t_cath) report();
        else $display("%m: pulse cut short at %0.3f us, no figures", t * 1.0e6);
        in_pulse = 0;
      end
    end
    route_last = route;
    if (!in_pulse) return;

    q_net += ie * dt;
    if (route == CATHODIC) q_cath += magnitude(ie) * dt;
    if (route == CATHODIC && t - t_phase >= SETTLED) begin
      sum_cath  += magnitude(ie) * dt;
      time_cath += dt;
    end
    if (route == ANODIC && t - t_phase >= SETTLED) begin
      sum_anod  += magnitude(ie) * dt;
      time_anod += dt;
    end
  endtask

  task automatic report();
    real i_cath, i_anod, err_cath, err_anod;
    if (!cath_done || time_cath <= 0.0 || time_anod <= 0.0 || q_cath <= 0.0)
      $fatal(1, "%m: a pulse ended without both phases longer than 10 us");
    i_cath = sum_cath / time_cath;
    i_anod = sum_anod / time_anod;
    err_cath = magnitude(i_cath - i_nom) / i_nom * 100.0;
    err_anod = magnitude(i_anod - i_nom) / i_nom * 100.0;
    $display("i_cath_ua = %.6g", i_cath * 1.0e6);
    $display("i_anod_ua = %.6g", i_anod * 1.0e6);
    $display("err_pct = %.6g", err_cath > err_anod ? err_cath : err_anod);
    $display("imbalance_pct = %.6g", magnitude(q_net) / q_cath * 100.0);
    $display("droop_uv_1ms = %.6g", magnitude(droop) * 1.0e-3 * 1.0e6);
    $display("vos_end_uv = %.6g", offset(t) * 1.0e6);
  endtask

  initial begin
    ie = 0.0;
    e1 = 0.0;
    e2 = 0.0;
    read_params();
    e1 = vdd;
    e2 = vdd;
    dt = step_ns * 1.0e-9;
    forever begin
      #(step_ns);
      t = $realtime * 1.0e-9;
      step();
      measure();
    end
  end

endmodule
