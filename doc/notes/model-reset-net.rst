Detector stuck by a shared net name
===================================

The first calibration run with the control logic through d_cosim selected band
and code but never locked. After the pump was released, vctrl stayed at the
centre tap to ten digits, with both detector outputs high.

Cause
-----

The analog source that releases the logic's reset and the detector's reset
net were both named reset. The detector's AND gate then drove a net held by a
voltage source, so the flip-flops were never cleared.

Fix
---

The release source and its net are named release. The same run, with a test
oscillator of straight lines, locks 2.49 µs after the release of rst_n.
