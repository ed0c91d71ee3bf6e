dll_ctrl notes
==============

The presets were first loaded on the asynchronous reset branch (``if (rst) acc <= preset_acc``). Yosys
inferred asynchronous-load flip-flops for the integrator and, for the coarse code, which is not clocked
otherwise, latches. The registers now reset to fixed values (coarse 0, integrator 512) and load the presets on
the clock edge that releases ``ring_rst``, the second edge after ``rst`` falls. Yosys then reports no latch.

A co-simulation wrapper with a 34-bit output port hung ngspice with Icarus (``simulation="ivlng"``) at the
first output change. The shim keeps one 32-bit word a port, and its bit mask overflows above 32 bits. The
wrapper now has two output ports, the integrator first, so that their nodes on the ``d_cosim`` instance follow
one 34-bit vector ``dout[33:0]``.

ivlng maps the first node of a port's node list to its most significant bit. A check deck that listed the
nodes least significant bit first left every output at 0. The nodes are listed from ``din[31]`` and
``dout[33]`` down.

Icarus does not accept packed array parameters. The fraction LSB order is a constant assigned to a signal.
Icarus also prints a "constant selects in always_* processes" message for every part select inside
``always_comb``, so those expressions are continuous assignments.
