Divider delay from the retiming edge
====================================

The counter's bit 2 is retimed on the ring clock by a C2MOS flip-flop whose master is open while clk is low and whose slave is open while clk is high, and div_out drives the detector. The loop budget allows 0.3 ns from that retime to the pump.

Cause
-----

The divider bench took its delay from the first rising clk edge after a point 240 ps before the div_out edge. At 4 GHz that window holds exactly one rising edge, so the figure could never exceed 240 ps, and a slow output would have been read against a later clock edge. A row at 0.3 ns on it could not fail.

Fix
---

The bench now finds the edge that launches each div_out edge. The master's output (xdiv58.m) takes the new count while clk is low, and the first rising clk edge after it crosses VDD/2 is the launching edge. The delay runs from that clk edge to the div_out edge at VDD/2 at the detector's input, and can be longer than a clock period. The bench also prints setup_ps, the least time from the master's crossing to its launching edge. clk and div_out now carry the wire loads that they have in the top cell.

The measure was checked at tt and 25 °C with ngspice on a deck that ``signoff sim`` wrote from an earlier version of the bench (two periods at each N, 5 ps step ceiling), with the load on div_out rewritten. With 60 fF the delay read 151 to 210 ps, and with 150 fF 435 to 486 ps at N = 12 to 16, where the old measure could not read more than 240 ps. With 150 fF the ratios also read 17.5, 13.3, 14.3 and 16.1, because the slow output no longer crosses VDD/2 at every period, and the delay at N = 10 read 5.8 ns.

The bench runs one output period at each N in place of two, 15.6 ns in all. Each select moves half a nanosecond after the edge that ends the last period of the N before, ahead of the next reload, so the next period takes the new N, as in ``doc/notes/div-bench-single-run.rst``. ratio_spread, which compared two periods, is no longer printed. A 5 ps step ceiling stopped with "timestep too small" at four of the six corner and temperature ends, and 3 ps ran at those four with the delay 0.1 to 0.2 ps longer, so the bench keeps 2 ps. Run alone at tt and 125 °C, the 15.6 ns deck took 22.9 s of CPU and the 28.6 ns deck 42.1 s, and side by side on a machine at a load of about 9, 35.7 and 67.1 s. Under ``signoff sim`` at the six corner and temperature ends, two at a time on that machine, the bench took 30 to 45 s a run.

Results
-------

From ``signoff sim signoff/sislok.toml div --corner X --at temp=T`` at each corner and temperature end (schematic, two runs at a time).

=================  =======  =======  =======  =======  =======  =======
figure             tt -40   tt 125   ss -40   ss 125   ff -40   ff 125
=================  =======  =======  =======  =======  =======  =======
delay_ps, N = 10   8.59     9.66     10.51    11.80    7.23     8.19
delay_ps, N = 16   8.51     9.66     10.46    11.80    7.22     8.19
delay_ns, worst    0.0086   0.0097   0.0105   0.0118   0.0072   0.0082
setup_ps           121.1    120.2    120.3    119.0    121.6    120.9
=================  =======  =======  =======  =======  =======  =======

ratio_n10 to ratio_n16 read 10.001 to 16.001 in every run. The worst delay is 11.8 ps at ss and 125 °C, against 0.3 ns. The delay runs from clk at the divider, so the divider's phase buffer in front of it is not included. That buffer is measured by the buffer bench. The project row divider_delay holds delay_ns at both temperature ends of every corner.
