=====================
HOLIS design failures
=====================

Each failure met while building HOLIS is kept here with its cause and fix,
and each limit still missed is kept with every attempt made on it.

1. Bias tree
============

1.1 bias_n left floating
------------------------

The first bias tree took bias_n from the reference diode at the IBIAS pin,
but a subcircuit cannot join two of its ports without an element, so the
bias_n port was left unconnected and the bias bench stopped on a missing
node. The tree now regenerates bias_n in a second diode fed from bias_p,
which is the fourth 10 uA branch of the plan.
