// jasmine_seq4: the pulse sequencers of the four-channel array.
//
// Four jasmine_seq instances share one clock and one reset and nothing else. Bit k of every port
// vector belongs to channel k, whose start, range_in and busy act as those of the one-channel
// sequencer, so any channel may pulse at any time, all four at once included. Reset clears all
// four channels to the safe levels together.
`timescale 1ns / 1ns

module jasmine_seq4 #(
    parameter int AZ_CYC    = 20,
    parameter int PRE_CYC   = 4,
    parameter int CATH_CYC  = 100,
    parameter int GAP_CYC   = 6,
    parameter int ANOD_CYC  = 100,
    parameter int SHORT_CYC = 1000
) (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous, active low, all four channels
    input  logic [3:0] start,      // rising edge starts a pulse (in idle only)
    input  logic [3:0] range_in,   // 1: high range (1 mA); taken at start
    output logic [3:0] azs,
    output logic [3:0] azi,
    output logic [3:0] drv,
    output logic [3:0] p1,
    output logic [3:0] p2,
    output logic [3:0] n1,
    output logic [3:0] n2,
    output logic [3:0] rng,
    output logic [3:0] busy
);

  for (genvar k = 0; k < 4; k++) begin : g_channel
    jasmine_seq #(
        .AZ_CYC   (AZ_CYC),
        .PRE_CYC  (PRE_CYC),
        .CATH_CYC (CATH_CYC),
        .GAP_CYC  (GAP_CYC),
        .ANOD_CYC (ANOD_CYC),
        .SHORT_CYC(SHORT_CYC)
    ) seq (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start[k]),
        .range_in(range_in[k]),
        .azs     (azs[k]),
        .azi     (azi[k]),
        .drv     (drv[k]),
        .p1      (p1[k]),
        .p2      (p2[k]),
        .n1      (n1[k]),
        .n2      (n2[k]),
        .rng     (rng[k]),
        .busy    (busy[k])
    );
  end

endmodule
