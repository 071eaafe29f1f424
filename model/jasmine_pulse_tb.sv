// jasmine_pulse_tb: the sequencer plays pulses into the channel model
`timescale 1ns / 1ps

module jasmine_pulse_tb #(
  parameter bit RANGE_HI = 1,
  parameter int PULSES   = 1
);

  logic clk = 0, rst_n = 0, start = 0;
  logic azs, azi, drv, p1, p2, n1, n2, rng, busy;
  real  iset, vdd, ie, e1, e2;

  jasmine_seq #(.SHORT_CYC(20)) seq (
    .clk, .rst_n, .start, .range_in(RANGE_HI), .azs, .azi, .drv, .p1, .p2, .n1, .n2, .rng, .busy);

  jasmine_channel channel (.azs, .azi, .drv, .p1, .p2, .n1, .n2, .rng, .iset, .vdd, .ie, .e1, .e2);

  always #500 clk = ~clk;

  initial begin
    if (!$value$plusargs("iset=%f", iset) || !(iset > 0.0))
      $fatal(1, "jasmine_pulse_tb: give +iset=A, the set current");
    if (!$value$plusargs("vdd=%f", vdd) || !(vdd > 0.0))
      $fatal(1, "jasmine_pulse_tb: give +vdd=V, the supply");
    #2000 rst_n = 1;
    repeat (PULSES) begin
      wait (!busy);
      #3000 start = 1;
      #3000 start = 0;
      wait (busy);
      wait (!busy);
    end
    #10000 $finish;
  end

endmodule
