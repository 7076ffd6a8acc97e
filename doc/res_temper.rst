.. =====================================================================
.. res_temper.rst    poly resistor temperature law for studies
.. =====================================================================

==================================
Poly resistor temperature law
==================================

With the kit's combined models that sign-off uses, ngspice drops tc1 and tc2
of the xhigh_po body, because the kit writes that body as a resistor whose
value is an expression of node voltages. high_po keeps its law. A
zero-temperature-coefficient series of the two materials, flat in silicon,
therefore reads about +4e-4/K in simulation. The DDA sizing script prints
every bias current in both views, and the studies outside CI repeat the
binding benches with the law restored by the include below.

1. Include
----------

The include ``char/res_temper.spice`` gives the xhigh_po body the tc1 and
tc2 of its model card, around its tnom of 25 °C, by writing ``temper`` into
the body value. It is meant for studies, and sign-off benches never read it.
The voltage and substrate coefficients, the ends, the parasitic capacitances
and the mismatch and corner parameters are kept as the kit writes them, so the
body equals the kit's at 25 °C in every process section and with the res high
and low parameter files. high_po is not changed, because ngspice already
applies the tc1 and tc2 of its body model card.

The include must be read before the kit's library. In runs of ngspice 45 here,
a later definition of a subcircuit name was ignored with a warning, and a copy
read after the library stopped ngspice with a numparam error. A study deck run
from the project root therefore starts as below.

.. code-block:: spice

   .include "char/res_temper.spice"
   .lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

The resistances of one unit of L = 4 um and W = 0.35 um at tt, with 1 mV
across it, are given below without and with the include.

===============================  =======  ==========  ==========  ==========
Device                           Include  −40 °C      27 °C       125 °C
===============================  =======  ==========  ==========  ==========
sky130_fd_pr__res_xhigh_po_0p35  without  29284.9 Ω   29290.8 Ω   29252.3 Ω
sky130_fd_pr__res_xhigh_po_0p35  with     34283.3 Ω   29147.5 Ω   22857.5 Ω
sky130_fd_pr__res_high_po_0p35   without  4822.59 Ω   4943.08 Ω   5202.81 Ω
sky130_fd_pr__res_high_po_0p35   with     4822.59 Ω   4943.08 Ω   5202.81 Ω
===============================  =======  ==========  ==========  ==========

With the include, every value lies within 0.001 % of the hand value of
``natrim::res_array::unit_resistance`` in its model view, with each body and
end on its tc1 and tc2. At 27 °C xhigh_po reads
0.49 % lower than without the include, because its body tnom is 25 °C.

The figures were printed by ngspice for the decks
``build/tests/res_temper/tt_plain.sp`` and ``build/tests/res_temper/tt_include.sp``,
which ``tclsh tests/all.tcl`` writes and runs through ``tests/res_temper.test``.
They load the tt section in the form sign-off uses, and each can be run again
with ``ngspice -b build/tests/res_temper/tt_include.sp``.
