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
bench at typ, upd rises 235 ps after the first ck0 edge and falls 225 ps after the third. The divider
now holds 46 transistors.
