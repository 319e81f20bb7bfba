Phase buffer dummy load
=======================

The first phase buffer balanced the load on its unused internal node (xa) with a gate-only dummy, an nmos_lvt and a pmos_lvt whose drain and source were both tied to their rail.
In the first run of the divider testbench at typical, the operating point failed and ngspice reported a singular matrix at the internal drain node of that dummy.
With the buffer alone the same warning appeared and gmin stepping recovered, but together with the floating divider nodes it did not.
The dummy is now an inverter of the same size as the first driver on xb, with its own output node and wire capacitor.
This also copies the Miller load of the real driver, so both halves of the latch see the same load.
