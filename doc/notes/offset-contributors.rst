Offset contributors and the larger folding sinks
================================================

The first full signoff run on the schematic gave an offset sigma of 3.50 mV at tt and
4.07 mV at ss_cold, against 2.3 mV in the architecture's budget. The offset row read
-13.2 mV at ss_cold (mean -0.99 mV), close to its 15 mV limit. Our design target is 10 mV
or less at both corners, which leaves a third of the limit as margin. To find where the variance
comes from, we ran the code-00 loop centre again with mismatch switched on for one matched
pair at a time (``mm_ok=0`` on every other device) and compared each pair's variance with
the others.

Share of each pair
------------------

The figures below are from ``make offset-share`` (runs/offset-share/tt.txt), on the
schematic at tt, with 30 fixed seeds for each pair, and are of the first sizes (sinks at
10u/1.2u). Running the target again measures the present ones. The loop centre comes from DC sweeps
rather than the transient of the offset bench, so it reads a lower sigma when every device
is mismatched (2.69 mV against 3.50 mV). The share is the pair's variance over the sum of
all pair variances, and that sum is 85 % of the variance with every device on at once.

.. list-table::
   :header-rows: 1

   * - Pair
     - Sigma (mV)
     - Share (%)
   * - pre1 folding sinks (XMNFA, XMNFB)
     - 1.55
     - 38.6
   * - pre2 input pair (XMNA, XMNB)
     - 1.10
     - 19.4
   * - pre1 folding sources (XMPFA, XMPFB)
     - 0.86
     - 11.8
   * - pre2 diode loads (XMDA, XMDB)
     - 0.83
     - 11.2
   * - pre1 NMOS input pair
     - 0.77
     - 9.5
   * - pre3, all devices
     - 0.63
     - 6.4
   * - pre1 PMOS input pair
     - 0.31
     - 1.6
   * - pre2 cross pairs and switches
     - 0.25
     - 1.0
   * - pre1 rsil loads
     - 0.14
     - 0.3
   * - output stage, all devices
     - 0.10
     - 0.1
   * - pre1 cascodes and current switches
     - below 0.05
     - 0.0

The folding sinks lead because each carries 50 uA with a gm of 0.28 mS, close to the
0.29 mS of an NMOS input device and above the 0.23 mS of a PMOS one, and at 12 um2 they were
the smallest devices in the folded path. The pre2 pair was only 5 um2 a side. Its offset is
divided by the gain of pre1, but it still comes second.

Note that one sweep in about two hundred failed to find its starting operating point at the
bias node. The share script sweeps that sample again over a wider window.

Larger folding sinks
--------------------

The sinks are now 20u/2.4u (five fingers of 4u), four times the area at the same W/L, so
their share of the variance drops to a quarter. Their drains sit on the low-impedance nodes
ga and gb, which the cascodes isolate from o1. Against the 1.2u reference of the bias block
the longer sink carries 1.6 % less current (49.3 uA at tt), which moves o1 by a few
millivolts.

Two other candidates were tried and left as they were:

* The pre2 pair at 11.2u/2u (its gm kept at the longer length) raised the hysteresis of
  code 11 at tt from 70.5 mV to 72.9 mV and the delay at tt from 12.9 ns to 13.6 ns on the
  extracted circuit, because its gates load o1.
* The folding sources at 80u/2.4u lost 9 % of their current against their 1.2u reference,
  which pulled o1 down by 0.11 V and pushed the code-11 hysteresis at tt to 77.1 mV.

In the drawing the pre2 pair and its tail moved to the left end of their row, next to the
loads and the spine. The o1 and o2 tracks in that row's channels are now much shorter, which
took 0.4 ns off the delay and more than paid for the longer sink row. The cell grows from
13459 um2 to 14715 um2.

Results
-------

Every figure below is on the whole circuit with pre12 from its extraction, at tt unless
stated, from ``signoff sim signoff/radial_trip.toml BENCH --corner tt`` (offset at tt and
ss_cold). The trip width of code 11 is from ``signoff run signoff/pre12.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Before
     - After
   * - Offset at tt, mean and sigma (mV)
     -
     - 0.11 and 2.90
     - -0.10 and 1.56
   * - Offset at ss_cold, mean and sigma (mV)
     -
     - 0.12 and 3.69
     - -0.23 and 1.99
   * - Offset row, worst of mean +- 3 sigma (mV)
     - within +-15
     - 11.19 (ss_cold)
     - -6.21 (ss_cold)
   * - Hysteresis, code 00 (mV)
     - below 3
     - 0.330
     - 0.329
   * - Hysteresis, code 11 (mV)
     - 40 to 80
     - 70.5
     - 69.4
   * - Least rise from one code to the next (mV)
     - at least 1
     - 9.78
     - 9.51
   * - Delay (ns)
     - at most 12
     - 12.90
     - 12.49
   * - Input-referred noise (uV)
     - at most 250
     - 81.4
     - 80.6
   * - Quiescent current (uA)
     - at most 500
     - 465.4
     - 465.5
   * - pre12 trip width, code 11 (mV)
     - 25 to 130
     - 87.1
     - 86.3

The offset samples of the extracted netlist do not follow the same draws before and after,
because the extraction numbers the devices afresh, so the fall of sigma to about half is
partly the new draw. The schematic comparison with the same draws is the fairer measure of
the change. With ``benches/offset_share.py`` and every device mismatched, sigma went from
2.69 mV to 2.29 mV at tt and from 3.58 mV to 2.87 mV at ss_cold. Scaled from the extracted
run before the change, that gives about 2.5 mV at tt and 3.0 mV at ss_cold, so the row
should read near 9 mV on another draw.

The routing of pre12 changed after this run (design note "Delay of the extracted pre12"),
which draws new samples once more. The offset row of the CI run of 2026-12-25, with the
final routing, reads 9.79 mV at ss_cold, with a sigma of 2.45 mV at tt and 3.17 mV at
ss_cold (pre12 extracted). That meets our design target of 10 mV with little to spare. The pre2
pair, next in the table, is the one left to enlarge, and it costs delay through its gates
on o1.

With pre1's hand-over (design note "Gain of pre1 across the input range"), ``make
offset-share`` was run again on the present circuit (runs/offset-share/tt.txt). The sinks
now hold 12.7 % of the variance at vdda/2 (sigma 0.74 mV), and the pre2 pair leads with
27.4 %, then the folding sources with 16.9 % and pre2's diode loads with 15.8 %. Every device
mismatched reads 2.10 mV. The hand-over's own mirrors, sinks and sources carry no current at
vdda/2 at tt, so the script leaves them out of its groups. The offset rows of the CI run with
the hand-over read 7.04 mV at vdda/2, 8.83 mV at 0.1 V and 8.47 mV at vdda - 0.1 V (worst of
tt and ss_cold, pre12 extracted), with a sigma of 2.07 mV at tt at vdda/2.
