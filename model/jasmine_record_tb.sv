// jasmine_record_tb: pulses into the channel model with the auto-zero run once
//
// The states and lengths are the sequencer's, played here directly because the sequencer
// auto-zeroes before every pulse. The first pulse follows an auto-zero; each later one starts
// +period_us after the previous start with azs held low, so the correction held at the first
// hold is all the channel has. Each pulse ends in a 1 ms short that discharges the electrode.
`timescale 1ns / 1ps

module jasmine_record_tb #(
  parameter bit RANGE_HI = 1
);

  logic azs = 1, azi = 1, drv = 0, p1 = 0, p2 = 0, n1 = 0, n2 = 0, rng = RANGE_HI;
  real  iset, vdd, ie, e1, e2;

  jasmine_channel channel (.azs, .azi, .drv, .p1, .p2, .n1, .n2, .rng, .iset, .vdd, .ie, .e1, .e2);

  task automatic state(input logic [6:0] bits, input int us);
    {azs, azi, drv, p1, p2, n1, n2} = bits;
    #(us * 1000.0);
  endtask

  // The pulse from the pre-cathodic state to the short
  task automatic pulse();
    state(7'b0010110, 4);     // pre-cathodic
    state(7'b0011010, 100);   // cathodic
    state(7'b0101000, 6);     // gap
    state(7'b0011001, 4);     // pre-anodic
    state(7'b0010101, 100);   // anodic
    state(7'b0100000, 1000);  // short, azs low
  endtask

  initial begin
    real period_us, hold_us;
    int pulses;
    if (!$value$plusargs("iset=%f", iset) || !(iset > 0.0))
      $fatal(1, "jasmine_record_tb: give +iset=A, the set current");
    if (!$value$plusargs("vdd=%f", vdd) || !(vdd > 0.0))
      $fatal(1, "jasmine_record_tb: give +vdd=V, the supply");
    if (!$value$plusargs("period_us=%f", period_us) || period_us < 1300.0)
      $fatal(1, "jasmine_record_tb: give +period_us=P, at least 1300");
    if (!$value$plusargs("pulses=%d", pulses) || pulses < 1)
      $fatal(1, "jasmine_record_tb: give +pulses=N, at least 1");

    state(7'b1100000, 20);    // short with the nulling loop running
    state(7'b1100000, 19);    // auto-zero
    hold_us = $realtime / 1000.0;
    state(7'b0100000, 1);     // azs low one cycle before azi
    for (int k = 0; k < pulses; k++) begin
      $display("since_hold_us = %.6g", $realtime / 1000.0 - hold_us);
      pulse();
      if (k < pulses - 1) #((period_us - 1214.0) * 1000.0);
    end
    $finish;
  end

endmodule
