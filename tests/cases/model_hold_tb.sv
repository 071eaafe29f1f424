// model_hold_tb: hand-written input of tests/test_model_channel.py. azs leaves x for 0 as at a
// reset, a cathodic phase runs on the raw offset, then one auto-zero holds the correction and a
// second cathodic phase runs on it. The electrode current is printed at each phase's end.
`timescale 1ns / 1ps

module model_hold_tb;

  logic azs, azi = 1, drv = 0, p1 = 0, p2 = 0, n1 = 0, n2 = 0, rng = 1;
  real  iset = 10.0e-6, vdd = 3.3, ie, e1, e2;

  jasmine_channel channel (.azs, .azi, .drv, .p1, .p2, .n1, .n2, .rng, .iset, .vdd, .ie, .e1, .e2);

  task automatic cathodic(input string name);
    {drv, p1, p2, n1, n2} = 5'b11010;
    #50_000;
    $display("%s = %.6g", name, -ie * 1.0e6);
    {drv, p1, p2, n1, n2} = 5'b00000;
    #1_000_000;
  endtask

  initial begin
    #1000 azs = 0;
    azi = 0;
    cathodic("before_autozero_ua");

    azs = 1;
    azi = 1;
    #20_000 azs = 0;
    #1000 azi = 0;
    cathodic("after_autozero_ua");
    $finish;
  end

endmodule
