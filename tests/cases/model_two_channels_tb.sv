// model_two_channels_tb: hand-written input of tests/test_model_channel.py. Two channels, each
// with its own parameter file (+params_a=FILE, +params_b=FILE), share the controls and ISET; the
// electrode currents are printed at the end of one cathodic phase after an auto-zero.
`timescale 1ns / 1ps

module model_two_channels_tb;

  logic azs = 1, azi = 1, drv = 0, p1 = 0, p2 = 0, n1 = 0, n2 = 0, rng = 1;
  real  iset = 10.0e-6, vdd = 3.3, ie_a, ie_b, e1_a, e2_a, e1_b, e2_b;

  jasmine_channel #(.PARAMS_PLUSARG("params_a")) channel_a (
    .azs, .azi, .drv, .p1, .p2, .n1, .n2, .rng, .iset, .vdd, .ie(ie_a), .e1(e1_a), .e2(e2_a));
  jasmine_channel #(.PARAMS_PLUSARG("params_b")) channel_b (
    .azs, .azi, .drv, .p1, .p2, .n1, .n2, .rng, .iset, .vdd, .ie(ie_b), .e1(e1_b), .e2(e2_b));

  initial begin
    #20_000 azs = 0;
    #1000 azi = 0;
    {drv, p1, p2, n1, n2} = 5'b11010;
    #50_000;
    $display("i_a_ua = %.6g", -ie_a * 1.0e6);
    $display("i_b_ua = %.6g", -ie_b * 1.0e6);
    $finish;
  end

endmodule
