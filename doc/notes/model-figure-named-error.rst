Figure named like a simulator error
===================================

The preset bench, run inside the model bench at -40 °C, was reported as a
failed simulation although ngspice had finished.

Cause
-----

The log check treats any line that contains the word error as a failure, and
the preset bench prints the figure vc1_error_mv.

Fix
---

Lines of the form name = number are figures and are skipped by the failure
check. A test keeps both cases: such a figure passes and a deck with an
unknown subcircuit still fails.
