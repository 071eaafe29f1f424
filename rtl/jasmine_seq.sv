// jasmine_seq: the pulse sequencer of the jasmine-stim channel.
//
// Each accepted start runs one biphasic pulse through the states auto-zero, pre-cathodic,
// cathodic, gap, pre-anodic and anodic, then shorts the electrode for SHORT_CYC cycles, as
// after reset. Every output is a flip-flop loaded from the next state, so all bits of a state
// change on one clock edge, and reset clears them at once to all low, the safe levels. start is
// caught by its rising edge and synchronised; range_in is taken into rng only when a start is
// accepted.
`timescale 1ns / 1ns

module jasmine_seq #(
    parameter int AZ_CYC    = 20,    // auto-zero, including the last cycle with azs low
    parameter int PRE_CYC   = 4,     // each pre-phase
    parameter int CATH_CYC  = 100,
    parameter int GAP_CYC   = 6,     // gap plus pre-anodic give the 10 us interphase
    parameter int ANOD_CYC  = 100,
    parameter int SHORT_CYC = 1000   // electrode short after reset and after every pulse
) (
    input  logic clk,
    input  logic rst_n,      // asynchronous, active low
    input  logic start,      // rising edge starts a pulse (in idle only)
    input  logic range_in,   // 1: high range (1 mA); taken at start
    output logic azs,
    output logic azi,
    output logic drv,
    output logic p1,
    output logic p2,
    output logic n1,
    output logic n2,
    output logic rng,
    output logic busy
);

  // Lengths are counted down to zero: a state of N cycles is loaded with N - 1.
  if (AZ_CYC < 2) begin : g_az_check
    $error("AZ_CYC must be at least 2: azs falls one cycle before azi");
  end
  if (PRE_CYC < 1 || CATH_CYC < 1 || GAP_CYC < 1 || ANOD_CYC < 1 || SHORT_CYC < 1) begin : g_len_check
    $error("every state lasts at least one cycle");
  end

  function automatic int max2(int a, int b);
    return a > b ? a : b;
  endfunction

  localparam int MAX_CYC = max2(max2(max2(AZ_CYC, PRE_CYC), max2(CATH_CYC, GAP_CYC)),
                                max2(max2(ANOD_CYC, SHORT_CYC), 3));
  localparam int CW = $clog2(MAX_CYC + 1);

  localparam logic [CW-1:0] AZ_LAST    = CW'(AZ_CYC - 1);
  localparam logic [CW-1:0] PRE_LAST   = CW'(PRE_CYC - 1);
  localparam logic [CW-1:0] CATH_LAST  = CW'(CATH_CYC - 1);
  localparam logic [CW-1:0] GAP_LAST   = CW'(GAP_CYC - 1);
  localparam logic [CW-1:0] ANOD_LAST  = CW'(ANOD_CYC - 1);
  localparam logic [CW-1:0] SHORT_LAST = CW'(SHORT_CYC - 1);
  // A start is acted on at the third clock edge after it rises (two synchroniser stages, then the
  // state machine). One met at idle's first two edges rose while busy was still high, so idle
  // counts those two edges down before it accepts a start.
  localparam logic [CW-1:0] SYNC_LAST  = CW'(2);

  typedef enum logic [2:0] {
    S_SHORT = 3'd0,
    S_IDLE  = 3'd1,
    S_AZ    = 3'd2,
    S_PREC  = 3'd3,
    S_CATH  = 3'd4,
    S_GAP   = 3'd5,
    S_PREA  = 3'd6,
    S_ANOD  = 3'd7
  } state_t;

  // Reset: asserted at once, released on the second clock edge after rst_n rises.
  logic [1:0] rst_sync;
  logic       rst_i_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // start: edge flag, two synchroniser stages, then the previous value for the change detector.
  logic       start_flag;
  logic [2:0] start_sync;
  logic       start_seen;
  always_ff @(posedge start or negedge rst_i_n) begin
    if (!rst_i_n) start_flag <= 1'b0;
    else          start_flag <= ~start_flag;
  end
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) start_sync <= 3'b000;
    else          start_sync <= {start_sync[1:0], start_flag};
  end
  assign start_seen = start_sync[2] ^ start_sync[1];

  logic [1:0] range_sync;
  logic       range_s;
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) range_sync <= 2'b00;
    else          range_sync <= {range_sync[0], range_in};
  end
  assign range_s = range_sync[1];

  // Next state and count.
  state_t          state, state_d;
  logic [CW-1:0]   cnt, cnt_d;
  logic            rng_d;

  always_comb begin
    state_d = state;
    cnt_d   = cnt;
    rng_d   = rng;
    if (state == S_IDLE && cnt == '0) begin
      if (start_seen) begin
        state_d = S_AZ;
        cnt_d   = AZ_LAST;
        rng_d   = range_s;
      end
    end else if (cnt != '0) begin
      cnt_d = cnt - 1'b1;
    end else begin
      case (state)
        S_SHORT: begin state_d = S_IDLE; cnt_d = SYNC_LAST;  end
        S_AZ:    begin state_d = S_PREC; cnt_d = PRE_LAST;   end
        S_PREC:  begin state_d = S_CATH; cnt_d = CATH_LAST;  end
        S_CATH:  begin state_d = S_GAP;  cnt_d = GAP_LAST;   end
        S_GAP:   begin state_d = S_PREA; cnt_d = PRE_LAST;   end
        S_PREA:  begin state_d = S_ANOD; cnt_d = ANOD_LAST;  end
        S_ANOD:  begin state_d = S_SHORT; cnt_d = SHORT_LAST; end
        default: begin state_d = S_SHORT; cnt_d = SHORT_LAST; end
      endcase
    end
  end

  // The outputs of the next state, registered with it.
  logic azs_d, azi_d, drv_d, p1_d, p2_d, n1_d, n2_d, busy_d;
  always_comb begin
    {azs_d, azi_d, drv_d, p1_d, p2_d, n1_d, n2_d} = 7'b0;
    busy_d = 1'b1;
    case (state_d)
      S_SHORT: begin azi_d = 1'b1; azs_d = 1'b1; end
      S_IDLE:  begin azi_d = 1'b1; azs_d = 1'b1; busy_d = 1'b0; end
      S_AZ:    begin azi_d = 1'b1; azs_d = (cnt_d != '0); end
      S_PREC:  begin drv_d = 1'b1; p2_d = 1'b1; n1_d = 1'b1; end
      S_CATH:  begin drv_d = 1'b1; p1_d = 1'b1; n1_d = 1'b1; end
      // SP2 stays on from the cathodic phase through the gap, so at the pre-anodic entry only
      // SN2 closes and no current crosses the floating electrode.
      S_GAP:   begin azi_d = 1'b1; p1_d = 1'b1; end
      S_PREA:  begin drv_d = 1'b1; p1_d = 1'b1; n2_d = 1'b1; end
      S_ANOD:  begin drv_d = 1'b1; p2_d = 1'b1; n2_d = 1'b1; end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      state <= S_SHORT;
      cnt   <= SHORT_LAST;
      {azs, azi, drv, p1, p2, n1, n2, rng} <= 8'b0;
      busy  <= 1'b1;
    end else begin
      state <= state_d;
      cnt   <= cnt_d;
      {azs, azi, drv, p1, p2, n1, n2, rng} <= {azs_d, azi_d, drv_d, p1_d, p2_d, n1_d, n2_d, rng_d};
      busy  <= busy_d;
    end
  end

endmodule
