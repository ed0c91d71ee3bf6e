div4 design notes
=================

The first netlist held 41 transistors, one over the budget, with nor gates on both outputs to hold them low
in reset. The logic clock nor was replaced by an inverter, and a single nmos on the first stage output clears
the count as soon as rst rises. In reset the input stage of the first flip-flop sees rst as well, so the output
pmos of that stage is off and the nmos does not fight it after the first half cycle.
