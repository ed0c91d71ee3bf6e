div4 design notes
=================

The first netlist held 41 transistors, one over the budget, with nor gates on both outputs to hold them low
in reset. The logic clock nor was replaced by an inverter, and a single nmos on the first stage output clears
the count as soon as rst rises. In reset the input stage of the first flip-flop sees rst as well, so the output
pmos of that stage is off and the nmos does not fight it after the first half cycle.

The divider also makes the code update strobe upd for the segments. upd is the OR of the second stage
and rst, buffered for the four segments and 200 um of wire. It is high all through reset and, after
reset, from the first to the third rising ck0 edge after each rising edge of clk_logic, so it opens one
input cycle after the logic has changed its codes and closes one cycle before the next change. A window
of two cycles holds at least one whole capture pulse of every segment, whatever its phase. In the div4
bench at typ, upd rises 283 ps after the first ck0 edge and falls 272 ps after the third, and clk_logic
rises 196 ps after its ck0 edge at 400, 500 and 600 MHz (run by hand, schematic).

ck0 reaches the flip-flops through two inverters. The clock gates of the flip-flops present a load that
changes with their state, and segment 1, whose delay follows the slope of its input edge, moved by 1.5 to
2 ps with the count, which the code-step bench counted as bad edges at every corner. The first inverter
presents the old mean load of 7.5 um of gate at every state, and with it the code-step bench at typ
counted no bad edge. The divider now holds 50 transistors.
