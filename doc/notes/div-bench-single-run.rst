Divider bench in one run
========================

The divider bench ran one transient for each N, 49 ns in all under a 2 ps step ceiling, and cost 138 s of CPU at tt and 25 °C. Each run spent 2 ns starting up and up to one output period waiting for its first edge.

A longer step ceiling does not pay here. The chain switches on every clock edge, so the iterations fall far less than the time points, and the delay moves. For N = 10 at tt and 25 °C delay_ps_n10 read 8.03 ps at a 1 ps ceiling, 8.07 ps at 2 ps, 8.19 ps at 3 ps and 8.31 ps at 5 ps, for 21 to 57 s of CPU. Following the truncation error of every charge down to 1e-18 C gave 8.02 ps but needed more time points than the 2 ps ceiling. The bench keeps 2 ps.

The bench now runs N = 10, 12, 14 and 16 in one transient of 28.6 ns, two output periods each. The count reloads at the end of the high half of each output period, and the select lines move between two reloads, half a nanosecond after the last rising edge of each N. The next reload, and with it the whole next period, then takes the new N, and the last edge of one N is the first edge of the next. In ``signoff sim`` at tt and 25 °C and at ss and 125 °C (schematic) ratio_nN and delay_ps_nN equal those of the four separate runs within 0.005 ps, and i_vdd_ua_nN differs by at most 0.4%, because it is now averaged over other periods.

The select times rest on the output phase after the supply ramp. In the separate runs and in this one the first rising edge came (N - 4) clock periods and about 18 ps after the start at every corner and temperature end but ss and -40 °C, where it came one divide-by-2 cycle (0.5 ns) later. A select edge stays between two reloads for a shift of one such cycle either way, and the run ends late enough for the later phase. If a change of the counter moves the phase further, ratio_nN reads the wrong N.

The single run takes 97 to 104 s of CPU at tt, ss and ff against 172 to 188 s for the four runs beside it on the same loaded machine. It is still most of the blocks' budget of 120 s a corner.
