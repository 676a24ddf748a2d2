Controller place and route
==========================

The controller (``rtl/ctrl.sv``) is 15 registers and a few dozen gates. We take it from RTL to a
routed block with the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform, with our own
configuration and constraints in ``flow/``. ``flow/run_flow.sh`` runs the flow's ``finish``
target with its work folder under the project's ``build/``, so nothing is written into the
flow's own tree, and OpenROAD gets two threads. The run stops after the final report and the
merged GDS, because the flow's own LVS step fails as installed.

Synthesis reads the SystemVerilog with Yosys's built-in slang front end
(``SYNTH_HDL_FRONTEND = slang``) and maps it at the typical Liberty.

Constraints
-----------

The controller sits on the microcontroller's bus clock, so the port delays are what the
microcontroller's registers would give. It launches sdi, hyst_in, en_in and rst_n from its
own registers on clk, and reads test_mode back the same way.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock clk
     - 20 ns period
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - Derate on every cell and net delay
     - 0.95 early, 1.05 late
   * - Input delay (sdi, hyst_in, en_in, rst_n)
     - 1 ns min, 6 ns max
   * - Output delay (hyst, swap, en, test_mode)
     - 0 ns min, 6 ns max
   * - Input driver
     - sg13g2_buf_4
   * - Output load
     - 10 fF

rst_n is asynchronous at the registers, so its paths are timed as recovery and removal
checks and count with setup and hold below.

Corners and platform settings
-----------------------------

The flow loads two corners, ``slow`` (sg13g2_stdcell_slow_1p08V_125C) and ``fast``
(sg13g2_stdcell_fast_1p32V_m40C), and repairs setup and hold at both, with a hold margin of
0.1 ns. The platform's defaults needed a few changes:

- The Liberty fanout limit of 8 also holds on the clock tree, so clock clusters have 8 sinks at
  most and the root is buffered every 100 um.
- The platform's routing tracks do not line up with the standard cells. Metal1 to Metal5 get
  tracks at 0.48 um in x and 0.42 um in y, and global routing holds back 30% of each layer.
- Fill uses the filler cells only, without the platform's decap cells.

How the figures are read
------------------------

The command bench ``flow`` runs the script and prints three figures from the flow's own
reports. At the end of the final report step the flow writes the worst slack of each path
group after extraction, setup at the slow corner and hold at the fast one, and the bench takes
the smallest of each. The routing violations are the count of the last detailed-routing pass in
the route log, and the bench checks that the router's DRC report lists the same number. A
failed flow step, a missing report or a line that does not parse stops the bench with an error,
never with a figure.

Results
-------

These figures are from ``make flow`` on the routed controller, at the flow's own corners and
with the extraction of its final step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow corner (flow_setup)
     - 12.86 ns (clk to test_mode output)
     - at least 0 ns
   * - Hold slack, fast corner (flow_hold)
     - 0.1295 ns (shift register, history[1] to history[2])
     - at least 0 ns
   * - Detailed-routing violations (flow_drc)
     - 0
     - 0
   * - Recovery and removal slack
     - 13.08 ns (slow), 1.02 ns (fast)
     -
   * - Cells without fill
     - 76 (15 registers, 42 logic, 13 port and repair buffers, 6 clock buffers and inverters)
     -
   * - Cell area without fill
     - 1305 um2
     -
   * - Block
     - 96.7 um by 96.7 um, most of it the power ring margin
     -

The run takes about 74 s of CPU time (58 s user, 16 s system) and 62 s of wall time on two
threads. The hold slack is the one that is close. Those two registers are a direct shift from
Q to D, and the flow repairs hold to its 0.1 ns margin before detailed routing.
