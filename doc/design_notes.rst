Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix that the design now carries.

Sense divider with switched bottom legs
---------------------------------------

The first divider switched extra bottom legs in parallel to change the ratio. Adding a leg can only lower a tap, but count 3 needs the lowest ratio of all, so the count-3 ratio could not be the bare string as the plan wanted, and shorting segments above the tap would put 2.6 V across a switch. The first fix tried, a leg held on through a 30 MOhm pull-up, also settled too slowly (5.1 us against 0.1 us). The divider was redrawn as one string that is never switched, with a tap at each threshold ratio and NMOS multiplexers choosing the comparator inputs. No tap then exceeds a third of the output, and the compensation capacitors see a fixed string.

Comparator trip points lost to kickback
---------------------------------------

The first trip-point measurement judged the ramp direction from neighbouring samples. Charge kicked back through the input gate makes the input dip as the output flips, so 6 of 30 samples showed no rising trip. The record is now split at the top of the ramp, and a test covers a kicked waveform.

Comparator start-up branch
--------------------------

A long PMOS pull-up on the start-up node drew 130 to 290 nA, a quarter of the comparator budget. The start-up node is now kicked by a 54 fF cap_cmim to the rail and cleared by a bias mirror, so it draws no static current.

Controller reset missed at time zero
------------------------------------

Under d_cosim the controller showed count 1 for the first 125 ns. The reset was already low before Icarus started its processes, so the `negedge rst_n` event never came. The reset now reaches the flip-flops through a net `reset = ~rst_n` with `posedge reset`, and the up latch is held set during reset. Count 3 appears 1.7 ns into the run.
