// array_seq: four jasmine_seq instances on one clock, as one d_cosim model for the array benches.
// Icarus's libvvp runs one simulation per process, so the four sequencers share one VVP run;
// each keeps its own start, range_in and outputs.
`timescale 1ns / 1ns

module array_seq #(
    parameter int SHORT_CYC = 1000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start0, range_in0,
    input  logic start1, range_in1,
    input  logic start2, range_in2,
    input  logic start3, range_in3,
    output logic azs0, azi0, drv0, p1_0, p2_0, n1_0, n2_0, rng0, busy0,
    output logic azs1, azi1, drv1, p1_1, p2_1, n1_1, n2_1, rng1, busy1,
    output logic azs2, azi2, drv2, p1_2, p2_2, n1_2, n2_2, rng2, busy2,
    output logic azs3, azi3, drv3, p1_3, p2_3, n1_3, n2_3, rng3, busy3
);

  jasmine_seq #(.SHORT_CYC(SHORT_CYC)) seq0 (
      .clk, .rst_n, .start(start0), .range_in(range_in0), .azs(azs0), .azi(azi0), .drv(drv0),
      .p1(p1_0), .p2(p2_0), .n1(n1_0), .n2(n2_0), .rng(rng0), .busy(busy0));
  jasmine_seq #(.SHORT_CYC(SHORT_CYC)) seq1 (
      .clk, .rst_n, .start(start1), .range_in(range_in1), .azs(azs1), .azi(azi1), .drv(drv1),
      .p1(p1_1), .p2(p2_1), .n1(n1_1), .n2(n2_1), .rng(rng1), .busy(busy1));
  jasmine_seq #(.SHORT_CYC(SHORT_CYC)) seq2 (
      .clk, .rst_n, .start(start2), .range_in(range_in2), .azs(azs2), .azi(azi2), .drv(drv2),
      .p1(p1_2), .p2(p2_2), .n1(n1_2), .n2(n2_2), .rng(rng2), .busy(busy2));
  jasmine_seq #(.SHORT_CYC(SHORT_CYC)) seq3 (
      .clk, .rst_n, .start(start3), .range_in(range_in3), .azs(azs3), .azi(azi3), .drv(drv3),
      .p1(p1_3), .p2(p2_3), .n1(n1_3), .n2(n2_3), .rng(rng3), .busy(busy3));

endmodule
