Control logic through the stock flow
====================================

The control logic (top ``sislok_ctrl``, every file of ``rtl/`` but the co-simulation wrapper) goes through the ASAP7 platform of the stock OpenROAD flow scripts, from synthesis to the final report. The flow bench, ``python3 -m flow.run``, runs ``make finish`` from the flow's own tree with ``flow/config.mk`` and its outputs in the bench's run folder (``orfs`` under ``$SIGNOFF_DIR``, or ``build/flow`` by hand), which it empties first. It then times the routed block in an OpenROAD session of its own (``flow/timing.tcl``) and prints the figures of the rows flow_setup_slack, flow_hold_slack, flow_derate and flow_route_violations. The flow runs on one thread, as the architecture's CPU budget counts it.

Clocks and crossing
-------------------

The SDC (``flow/sislok_ctrl.sdc``) is in ps and fF.

.. list-table::
   :header-rows: 1

   * - clock
     - port
     - period
     - reason
   * - ref_clk
     - ref_clk
     - 4000 ps
     - the 250 MHz reference
   * - div2
     - div2
     - 300 ps
     - the fastest band, 6.55 GHz at ff and -40 °C, gives div2 a period of 305 ps

Both clocks carry 20 ps of setup uncertainty. Jitter moves only the next edge, so hold has none.

The Gray count of div2 edges crosses into ref_clk through two flops. The first stage's inputs are bounded by one div2 period from the div2 clock, without clock latency, and have no hold check, so that the bits' skew stays under one count and the first stage samples the old or the new count. The bound starts from the clock rather than from the gray registers, because synthesis merges gray[0] with binary[1], which always holds the same value.

The register bus inputs and every output are timed against ref_clk with 20% of its period outside (800 ps) and no hold allowance. The inputs are driven by BUFx2 and the outputs load 5 fF. rst_n is asserted at any time and released through a synchroniser in each domain, so its paths are bounded by one div2 period with no hold check.

Floorplan and corners
---------------------

The logic uses the kit's low-threshold cells, as the analog blocks use low-threshold devices. The core is square, at 45% utilisation with a 2 µm margin, and placed at its lowest density plus 20%, with two sites of padding either side of each cell in global placement and one in detailed placement. Signals are routed on M2 to M5 and clocks on M4 and M5. With M6 and M7 free, no wire used them.

Synthesis maps at the slow corner (CORNER = WC). The repairs after placement, after the clock tree and after global routing see the slow and fast corners together (CORNERS = slow fast, with the WC and BC NLDM lists: SS at 0.63 V and 100 °C, FF at 0.77 V and 0 °C). The SDC sets a 5% derate, early and late, on cell and net delays. Timing repair waits for the clock tree (SKIP_CTS_REPAIR_TIMING): ``flow/post_cts.tcl`` reads the SDC again with propagated clocks, repairs setup and hold with margins of 20 and 10 ps, and legalises the placement.

The bench's timing session reads ``6_final.odb`` and the flow's OpenRCX extraction (``6_final.spef``) at both corners with the committed SDC. It fails the bench if check_setup reports any unconstrained endpoint or other problem. The derate is read back from the session with write_sdc, and the smallest of the early and late derates on cells and nets is printed. route_violations is the sum of the router's violations, whose report must agree with its own count, and check_antennas on the routed wires. Any step that fails, a missing report or an unread figure makes the bench exit non-zero with failures above 0.

Results
-------

``signoff sim signoff/sislok.toml flow --out build/h_flow/run2``, on commit 2e78198 with these files and on a machine shared with other work, printed the following and judged all four rows met.

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
   * - worst setup slack
     - 7.6 ps
     - 142.4 ps
   * - worst hold slack
     - 38.5 ps
     - 16.1 ps

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - derate read back (derate_pct)
     - 5%
   * - router and antenna violations (route_violations)
     - 0
   * - check_setup problems (unconstrained)
     - 0
   * - cells, fillers and taps left out
     - 2424
   * - utilisation of the core
     - 47.3%
   * - CPU, one thread (cpu_s)
     - 639.7 s
   * - wall time (wall_s)
     - 639.7 s

The worst setup path is the div2 count, from binary[1] to binary[5]. The flow's steps took 600.8 s of CPU, 423.2 s of it in the detailed router (19 s of pin access, 148 s and 195 s for its first two iterations, which route every net, and 45 s for the rest). The bench is over the architecture's 10 minutes of CPU. The same layout took 595.1 s for the flow's steps in an earlier run beside another flow, so the figure moves by several percent with the machine's load.

What failed
-----------

The first run used the kit's regular-threshold cells, the platform's half-adder mapping, 20 ps of uncertainty on hold too, no cell padding and two threads (``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/h_flow/try1 NUM_CORES=2 finish`` under ``/usr/bin/time``, with the configuration of the time).

*The div2 count missed setup.* Synthesis maps binary + 1 to a chain of half adders (HAxp5), which the kit has in one size only. At the slow corner the path from binary[1] to binary[5] arrived 93.0 ps late (an OpenSTA session on the run's ``4_1_cts.odb`` with placement parasitics), the flow's repair after the tree left -91.95 ps, and the bench's timing session on the routed block gave -88.6 ps. Mapping the adders with abc instead (ADDER_MAP_FILE empty) left -6.7 ps after the tree and -14.4 ps after global routing, and took 394 µm² of cells against 300 µm² (3098 instances against 2317), which made routing dearer. That run was stopped in detailed routing. With the low-threshold cells and the half adders, the same path meets setup at the slow corner by 7.6 to 9.0 ps in the runs below.

*The crossing's bound missed bit 0.* The first SDC named the gray registers as the start of the bound. Synthesis had merged gray[0] into binary[1], so the path into sampled[0] was timed as an ordinary path between the two clocks, and hold repair on it stopped at -25.8 ps after the tree. The bound now starts from the div2 clock.

*The bench takes more than 10 minutes of CPU.* The first run took 686 s of CPU (642.3 s user, 43.5 s system) and 7:15 of wall time, 425.6 s of it in the detailed router. The router's cost is set by its first two iterations, which route every net, and by pin access. Two runs side by side on one thread each, both with the low-threshold cells, showed that cell padding cuts pin access from 61 to 19 s of CPU. Hold uncertainty of 20 ps asked for 161 hold buffers, and without it 95 are inserted. With both, at 40% utilisation, the flow took 611.2 s of CPU (574.7 s user, 36.6 s system, beside another flow run), with 9.0 ps of setup slack at the slow corner and 19.8 ps of hold slack at the fast corner, and the bench took 657.2 s (``signoff sim signoff/sislok.toml flow --out build/h_flow/run1``, all four rows met with 9.0 ps of setup slack). Area-oriented mapping in abc saved 3% of cell area and left -0.4 ps on the div2 count after the tree, and was not kept. Two more runs side by side routed only up to M5: at 45% utilisation the flow took 595.1 s (561.4 s user, 33.7 s system) with 7.6 ps of setup slack, and at 50% it took 590.4 s, but the div2 count missed setup at the slow corner by 3.4 ps. The bench keeps 45%, and is still about 7% over its budget when run alone (Results).

The kit's regular-threshold fast Liberty file of simple gates names itself ``asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407``, and OpenSTA finds no match for its XOR, XNOR and half-adder arcs in the slow file (STA-1111 warnings in every step). The low-threshold files match.
