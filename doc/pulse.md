# The pulse

A SystemVerilog sequencer (rtl/jasmine_seq.sv, 1 MHz clock, VDDL) runs one
pulse for each accepted start. p = 1 turns a top switch off and n = 1 turns a
bottom switch on, so all low is safe, and every level shifter's output is low
while VDDL is off.

| state | length | azi azs | drv | p1 p2 n1 n2 | electrode |
|---|---|---|---|---|---|
| short | 1 ms after reset and after every pulse; busy | 1 1 | 0 | 0 0 0 0 | shorted through both tops |
| idle | until start | 1 1 | 0 | 0 0 0 0 | shorted |
| auto-zero | 20 us, azs falls 1 us before azi | 1 1 | 0 | 0 0 0 0 | shorted |
| pre-cathodic | 4 us | 0 0 | 1 | 0 1 1 0 | the driver settles through SP1; E2 floats |
| cathodic | 100 us | 0 0 | 1 | 1 0 1 0 | VDD-SP2-E2-electrode-E1-SN1-driver |
| gap | 6 us | 1 0 | 0 | 1 0 0 0 | E2 held at VDD by SP2; gate parked; correction held |
| pre-anodic | 4 us | 0 0 | 1 | 1 0 0 1 | the driver settles through SP2; E1 floats |
| anodic | 100 us | 0 0 | 1 | 0 1 0 1 | VDD-SP1-E1-electrode-E2-SN2-driver |

The electrode sees 100 us cathodic, 10 us with no current (gap and
pre-anodic state) and 100 us anodic. The pre-phases start each phase with the
driver's current already flowing, so neither terminal is pushed past a rail
and both phases start alike. The bridge's drivers hand over between the tops
make-before-break within a few ns. The nulling loop runs whenever the
amplifier is free (short, idle and auto-zero), and range_in is taken at
start.
