Radial-trip comparator datasheet
================================

Radial-trip is a continuous-time comparator with a 2-bit hysteresis code and a production
test mode, built on IHP SG13G2 sg13_hv MOS. It compares inp with inn anywhere from 0 to vdda
and drives a rail-to-rail output into 200 fF.

Every figure below is from the schematic with estimated wire loads. No block is drawn yet,
so no figure is extracted, and the Verilog-A model does not exist yet. The source of each
figure is the run named beside it. "signoff run" means ``signoff run signoff/radial_trip.toml``
of 2026-12-24 (the run that ``make test`` makes).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Analog supply vdda
     - 3.0 to 3.6 V
   * - Logic supply vddl
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Bias current into ibias
     - 10 uA from a source tied to vdda
   * - Input range of inp and inn
     - 0 to vdda
   * - Load on out
     - 200 fF

The signoff corners are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, -40 and 105 C, vddl
1.08 V, passives at wcs) and ff_cold and ff_hot (3.6 V, -40 and 105 C, vddl 1.32 V, passives
at bcs).

Main figures
------------

Schematic, signoff run. Where a row names one corner, the specification bounds it there only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Propagation delay, worse edge (ns)
     - 12 (stretch 6)
     - 7.06
     - 6.83
     - 8.21
     - 6.34
     - 7.62
   * - Wrong or late decisions, whole circuit with controller
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong decisions at 10 MHz, each of 0.1 V, vdda/2, vdda - 0.1 V
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Hysteresis at vdda/2, code 00 (mV)
     - below 3
     - 0.33
     - 0.34
     - 0.41
     - 0.32
     - 0.37
   * - Hysteresis at vdda/2, code 11 (mV)
     - 40 to 80 at tt, 25 to 130
     - 66.7
     - 69.1
     - 75.0
     - 73.4
     - 79.4
   * - Least rise of hysteresis from one code to the next (mV)
     - at least 1
     - 9.63
     - 8.63
     - 8.27
     - 12.0
     - 11.3
   * - Input-referred noise, 1 kHz to 100 MHz, .noise estimate (uV rms)
     - 250 (stretch 120)
     - 99.5
     - 101
     - 138
     - 86.0
     - 119
   * - Phase margin of pre3's common-mode loop (degrees)
     - at least 45
     - 71.1
     - 68.9
     - 72.4
     - 70.2
     - 73.7
   * - Settling after the supply ramp (us)
     - 10
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Quiescent current, code 00, logic idle (uA)
     - 500 at tt
     - 460
     -
     -
     -
     -

The common-mode step overshoots by 1.7% at most (ss_cold). The bias and every
tail current settle within 5% before the supply ramp ends, between 6.9 and 8.6 us into the
10 us ramp, so the settling figure is 0 at every corner. With vddl held at 0 for 20 us after
vdda, every level shifter woke at 0 and out was right for a 50 mV input at every corner.

The delay of the 50 mV to 10 mV steps in the whole-circuit bench, at the three common modes
and with the controller running, is at most 8.76 ns (ss_hot).

Offset and test mode
--------------------

Schematic, signoff run, 30 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
   * - Untrimmed offset at vdda/2, code 00, mean (mV)
     -
     - -0.92
     - -0.99
   * - Offset sigma (mV)
     -
     - 3.50
     - 4.07
   * - Mean -3 sigma and mean +3 sigma (mV)
     - within +-15
     - -11.4 and 9.6
     - -13.2 and 11.2
   * - Test-mode offset against a direct sweep, worst sample (mV)
     - 1
     - 0.0001
     -

The offset sigma is above the 2.3 mV of the architecture's budget, so the offset row has
less margin at ss_cold than planned.

Hysteresis against code and common mode
---------------------------------------

Schematic, typical, signoff run (hyst_codes bench). The limits on hysteresis apply at vdda/2.
Near either rail one input pair is off, the first stage's gain halves and the hysteresis
roughly doubles.

.. image:: hysteresis_codes.png

.. list-table::
   :header-rows: 1

   * - Code
     - 0.1 V (mV)
     - vdda/2 (mV)
     - vdda - 0.1 V (mV)
   * - 00
     - 0.61
     - 0.33
     - 0.50
   * - 01
     - 22.0
     - 9.96
     - 16.9
   * - 10
     - 67.0
     - 29.7
     - 51.2
   * - 11
     - 155
     - 66.7
     - 117

The crossings that the signoff corners leave out were run by ``make crossings``
(runs/crossings). At ss, 105 C, 3.0 V with low rsil the code-11 hysteresis is 95.7 mV, and
at ff, -40 C, 3.6 V with high rsil it is 55.1 mV, both inside 25 to 130 mV. Code 00 reads
0.55 and 0.24 mV there. A level shifter alone at sf, -40 C, 3.6 V with vddl at 1.08 V follows
its input with full levels, in 0.98 ns rising and 1.58 ns falling.

Propagation delay
-----------------

.. image:: delay_steps.png

Schematic, typical, signoff run (delay bench). The input steps from 50 mV before to 10 mV
past the trip point through 1 kohm, and out drives 200 fF.

Voltage stress at the fast corners
----------------------------------

The process rates hv MOS to 3.3 V across gate or channel. ``make stress`` runs a transient
at ff_cold and ff_hot that sweeps the inputs from rail to rail with a 300 mV square wave on
top and toggles every control bit, and prints the largest abs(V_GS) and abs(V_DS) of every
hv device (runs/stress). 58 of 115 devices exceed 3.3 V at ff_cold and 54 at ff_hot. The
worst by block at ff_cold:

.. list-table::
   :header-rows: 1

   * - Block
     - Devices over 3.3 V
     - Largest V_GS (V)
     - Largest V_DS (V)
   * - lshift, each of three
     - 11
     - 4.07
     - 4.07
   * - pre2 (pair, switches, cross pairs)
     - 8
     - 3.73
     - 4.05
   * - outstage (translator and inverters)
     - 9
     - 3.68
     - 3.68
   * - swap gates
     - 8
     - 3.60
     - 0.30

Devices that switch rail to rail see the full 3.6 V as expected, by 0.3 to 0.38 V over the
rating. The level shifters' latch nodes and pre2's switch nodes also move about 0.45 V beyond
the rails for under a nanosecond after each control edge, which takes those devices to 4.07 V.
The design note "Nodes beyond the rails after control edges" gives the causes and fixes,
and what is still open with pre12 extracted. Each device and its figures:

.. literalinclude:: ../runs/stress/ff_cold.txt

.. literalinclude:: ../runs/stress/ff_hot.txt

Not yet characterised
---------------------

No layout is drawn, so there is no extracted figure and no area. The Verilog-A model and its
delay against the transistors, the controller's flow and timing, and the planted faults are
not built yet. ``signoff/pending`` lists each of them.
