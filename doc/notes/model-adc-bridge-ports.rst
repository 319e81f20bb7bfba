Scalar ports on the analog-to-digital bridge
============================================

The first behavioural deck connected adc_bridge with plain node names, and
ngspice stopped at parsing with "Missing [, an array connection was expected".
The bridge ports are vectors, so every adc_bridge and dac_bridge instance is
connected with bracketed node lists (for example ``aref [ref] [ref_d]``).
