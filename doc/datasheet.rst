Radial-trip comparator datasheet
================================

Radial-trip is a continuous-time comparator with a 2-bit hysteresis code and a production
test mode, built on IHP SG13G2 sg13_hv MOS. It compares inp with inn anywhere from 0 to vdda
and drives a rail-to-rail output into 200 fF.

pre1 and pre2 are drawn as one cell, pre12, and every whole-circuit figure below is
simulated with pre12 from its extracted layout, wire capacitance included. The other blocks
are on their schematics with estimated wire loads. A Verilog-A model of the whole comparator
is fitted to the transistors at each corner and checked against them (section "Verilog-A
model"), and the controller is placed and routed by the stock OpenROAD flow. Each figure is
marked as extracted (pre12 extracted, the rest on schematics), schematic (a block alone on
its schematic), model, RTL or routed, and the run that made it is named beside it. "signoff
run" means ``signoff run signoff/radial_trip.toml`` in the ``.ci/run`` of 24b6b59
(2026-12-26) on a fresh clone (the run that ``make test`` makes), which simulates pre12's
extraction with the fingers of each device merged (design note "What the sign-off costs, and
the levers that cut it"). The other sections name their own runs.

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

Signoff run. Where a row names one corner, the specification or the project bounds it there
only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Propagation delay, worse edge (ns)
     - 12 (stretch 6)
     - extracted
     - 9.23
     - 8.74
     - 10.76
     - 7.99
     - 9.87
   * - Wrong or late decisions, whole circuit with controller
     - 0
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong decisions at 10 MHz, each of 0.1 V, vdda/2, vdda - 0.1 V
     - 0
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Hysteresis at vdda/2, code 00 (mV)
     - below 3
     - extracted
     - 0.37
     - 0.35
     - 0.43
     - 0.34
     - 0.42
   * - Hysteresis at vdda/2, code 11 (mV)
     - 40 to 80 at tt, 25 to 130
     - extracted
     - 54.5
     - 50.8
     - 57.2
     - 57.4
     - 66.1
   * - Least rise of hysteresis from one code to the next (mV)
     - at least 1
     - extracted
     - 8.18
     - 6.64
     - 6.76
     - 9.58
     - 9.65
   * - Code-11 hysteresis, widest of 0.1 V, vdda/2 and vdda - 0.1 V over the narrowest
     - at most 1.5 (project)
     - extracted
     - 1.18
     - 1.13
     - 1.12
     - 1.25
     - 1.17
   * - Input-referred noise, 1 kHz to 100 MHz, .noise estimate (uV rms)
     - 250 (stretch 120)
     - extracted
     - 77.8
     - 75.6
     - 103
     - 65.5
     - 93.5
   * - Phase margin of pre3's common-mode loop (degrees)
     - at least 45
     - extracted
     - 71.1
     - 68.9
     - 72.5
     - 70.2
     - 73.7
   * - Settling of every tail, from the end of the ramp that starts it (us)
     - 10
     - extracted
     - 0.18
     - 0.31
     - 0.27
     - 0.08
     - 0.07
   * - Quiescent current, code 00, logic idle, worst of 0.1 V, vdda/2 and vdda - 0.1 V, out
       high and low (uA)
     - 500 at tt
     - extracted
     - 475
     -
     -
     -
     -
   * - Standby current, en low, bias source off (nA)
     - 1000 (project)
     - extracted
     - 0.91
     - 0.06
     - 3.13
     - 2.44
     - 76.1
   * - Wake-up, en rising to the first right decision (us)
     - 1 (project)
     - extracted
     - 0.28
     - 0.28
     - 0.28
     - 0.28
     - 0.28
   * - Samples of out high while it must be low
     - 0 (project)
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Output stage's own loop at its input, block alone (mV)
     - below 100
     - schematic
     - 10.8
     - 11.0
     - 13.2
     - 8.8
     - 9.7
   * - Model delay against the transistors' delay (%)
     - 25
     - model and extracted
     - 13.7
     - 14.8
     - 14.9
     - 9.29
     - 10.9
   * - Model's own code-11 hysteresis at vdda/2 (mV)
     - 40 to 80 at tt
     - model
     - 54.4
     -
     -
     -
     -
   * - Tester's offset on the model against its known 3.7 mV (mV)
     - 0.1 at tt
     - model and RTL
     - 0.0000
     -
     -
     -
     -

The common-mode step overshoots by 1.64% at most (ss_cold). The start-up bench ramps vdda
from 0 in 1 us and vddl 20 us later, without a clamp. en comes from a kit buffer on vddl, so
the comparator stays disabled until vddl arrives. Each tail current is timed from the end of
the ramp that lets it start, vdda for the bias block's reference and vddl for every stage, to
its last entry into its 5% band. The reference settles before the vdda ramp ends (by 0.29 us
at ss_cold), and the last stage tail settles 0.07 to 0.31 us after vddl's ramp (pre1's PMOS
tail at every corner). Before vddl every level shifter woke at 0 and out stayed low, and after it out was right
for a 50 mV input, at every corner (startup_state row).

The delay of the 50 mV to 10 mV steps in the whole-circuit bench, at the three common modes
and with the controller running, is at most 10.74 ns (ss_hot, vdda/2), and 10.73 ns at
0.1 V, where it was 11.2 ns before the hand-over restored the first stage's gain there. The
design note "Delay of the extracted pre12" tells how the routing of o1 and o2 brought the
extracted delay from 15.5 ns to about these figures.

Offset and test mode
--------------------

pre12 extracted, signoff run, 30 fixed-seed mismatch samples. One deck a sample reads the
code-00 loop centre at 0.1 V, vdda/2 and vdda - 0.1 V in turn. The specification bounds the
offset at vdda/2, and the project holds the other two to the same 15 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
   * - Untrimmed offset at vdda/2, code 00, mean (mV)
     -
     - 0.34
     - 0.49
   * - Offset sigma at vdda/2 (mV)
     -
     - 2.08
     - 2.32
   * - Mean -3 sigma and mean +3 sigma at vdda/2 (mV)
     - within +-15
     - -5.91 and 6.60
     - -6.46 and 7.45
   * - Mean and sigma at 0.1 V (mV)
     -
     - 0.08, 3.58
     - 0.01, 3.25
   * - Mean -3 sigma and mean +3 sigma at 0.1 V (mV)
     - within +-15
     - -10.65 and 10.81
     - -9.73 and 9.75
   * - Mean and sigma at vdda - 0.1 V (mV)
     -
     - 0.73, 3.15
     - 0.64, 2.86
   * - Mean -3 sigma and mean +3 sigma at vdda - 0.1 V (mV)
     - within +-15
     - -8.72 and 10.17
     - -7.95 and 9.23
   * - Test-mode offset against a direct sweep, worst sample (mV)
     - 1
     - 0.0003
     -

.. image:: offset_histogram.png

The histogram shows the code-00 offset of each of the 30 samples at tt and ss_cold, with the
limit and mean +- 3 sigma marked, from the offset runs of the signoff run (pre12 extracted).
``make plots`` draws it from the last ``make test``, or from another offset run given as
OFFSET_RUN.

The folding sinks of pre1 are 2.4 um long, where their share of the offset variance had led
(design note "Offset contributors and the larger folding sinks"). Near either rail one pair
carries the input alone, on its boosted tail, and the extra sinks and fold sources of the
hand-over add their own mismatch, so the sigma there is 1.2 to 1.7 times that at vdda/2.
Every figure keeps at least 4 mV of margin. Each merged device of pre12 draws its mismatch once, where
each finger drew its own before, so the samples differ one by one from those of earlier runs
while the sigmas agree within sampling error. The offset deck ramps at 3.5 mV/us, and its loop centres do
not move with the ramp rate (design note "Fine ramps that started past the trip point").

Hysteresis against code and common mode
---------------------------------------

pre12 extracted, typical, signoff run (hyst_codes bench). The specification's limits on
hysteresis apply at vdda/2, and the project holds the code-11 hysteresis at the widest of the
three common modes to 1.5 times the narrowest (hys_spread) at every corner. Near either rail
one input pair is off, and a leg of its current switch boosts the other pair's tail (by
32 uA near 0 V, 24 uA near vdda), so the first stage keeps most of its gain. The hyst_codes and hyst_mid benches
ramp at 3.7 mV/us to save CPU time, so their loops read up to about 0.3 mV wider at code 00
and about 0.6 mV wider at code 11 than a standing input would give (design note "Fine ramps
that started past the trip point").

.. image:: hysteresis_codes.png

.. list-table::
   :header-rows: 1

   * - Code
     - 0.1 V (mV)
     - vdda/2 (mV)
     - vdda - 0.1 V (mV)
   * - 00
     - 0.41
     - 0.37
     - 0.41
   * - 01
     - 10.0
     - 8.55
     - 9.93
   * - 10
     - 28.7
     - 24.3
     - 28.5
   * - 11
     - 64.1
     - 54.5
     - 64.2

Before the hand-over, code 11 read 145, 62.8 and 109 mV at the three common modes (tt, CI
run of the first release).

The crossings that the signoff corners leave out were run by ``make crossings``
(runs/crossings), with pre12 extracted finger by finger. At ss, 105 C, 3.0 V with low rsil the
code-11 hysteresis at vdda/2 is 73.4 mV, and at ff, -40 C, 3.6 V with high rsil it is
43.5 mV, both inside 25 to 130 mV. The code-11 spread over the three common modes is 1.16 to
1.24 at the four crossings. Code 00 reads 0.60 mV at most. The delay is 10.3 ns at most (ss,
105 C, low rsil). Every device that must stay saturated keeps at least 118 mV of
V_DS - V_DSAT at input common modes of 0 V and vdda, the boosts' sources and sinks at the end
where they conduct (pre12 on its schematic there, because the bench reads each device by
name). The least is the bias block's PMOS cascode XMPC0 at ff, 105 C, 3.0 V, and in pre1 a
folding sink keeps 164 mV at ss, 105 C, low rsil, common mode 0 V. A level shifter alone at
sf, -40 C, 3.6 V with vddl at 1.08 V follows its input with full levels.

Supply current against common mode
----------------------------------

.. image:: iq_common_mode.png

pre12 extracted finger by finger, ``make input-sweep`` (runs/input-sweep), code 00, logic
idle, the input 50 mV past the trip point with out high, the common mode held at 17 levels
from 0.1 V to vdda - 0.1 V for 1 us each. The figure is the mean current from vdda and vddl
over the last half of each level, the bench's 10 uA included. Out low draws about 20 uA less,
the translator's mirrored current. The specification's 500 uA holds at tt at every common
mode, and the run meets it there with 19.8 uA to spare (480.2 uA at 0.1 V). The iq row of the
signoff run reads the same six states on pre12 with its fingers merged, 474.9 uA at 0.1 V,
434.4 uA at vdda/2 and 465.1 uA at vdda - 0.1 V, about 5 uA under this sweep (design note
"What the sign-off costs, and the levers that cut it").

Near either rail the boost, its two diode legs and the extra sinks or fold sources carry
current only there, about 40 uA near 0 V and 30 uA near vdda over vdda/2.

.. list-table::
   :header-rows: 1

   * - Common mode
     - tt (uA)
     - ss_cold (uA)
     - ss_hot (uA)
     - ff_cold (uA)
     - ff_hot (uA)
   * - 0.1 V
     - 480
     - 474
     - 477
     - 484
     - 486
   * - vdda/2
     - 440
     - 458
     - 452
     - 446
     - 443
   * - vdda - 0.1 V
     - 471
     - 467
     - 466
     - 478
     - 475

At 3.0 V (ss_cold and ss_hot) the hand-overs already run in part at vdda/2, so the current
there is above tt's.

Enable
------

en comes from the controller on vddl. It is low after reset, follows en_in in normal mode
and is forced high through test mode. A fourth level shifter carries it into the vdda domain
as e. With e low:

* the lines from the bias block to the stages are pulled to their rails, nbias and nsw to
  vssa and pbias, psw and pcas to vdda, so every tail stops;
* the bias block's nmos reference keeps carrying whatever the bench source gives, behind
  switches to the stage lines, so its decoupling stays charged, while its pmos unit and the
  cascode replica stop, because they draw 20 uA from vdda;
* a pmos on the translator node nq holds out low, and a second one does so while ready is
  low. ready is a small copy of a cascoded sink on nbias and ncas, through a Schmitt
  inverter, so out is also low with e high and no bias (power-up, test mode entered first,
  the bias source off or late).

The shifters wake at 0 while vddl is absent, so the comparator powers up disabled. The lines
to sinks and sources are pulled off over about 100 ns and pcas at once, so that no node
between two stacked devices is kicked past a rail (design note "Nodes kicked past a rail by
the enable"). pre3's inputs are held at vdda while disabled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Standby current from vdda and vddl, en low, bias source off (nA)
     - 1000
     - 0.91
     - 0.06
     - 3.13
     - 2.44
     - 76.1
   * - The same with the bias source on, its 10 uA counted (uA)
     - 11 at tt
     - 10.001
     - 10.000
     - 10.002
     - 10.002
     - 10.076
   * - Wake-up, en rising to the first right decision of a 10 mV, 10 MHz square wave (us)
     - 1
     - 0.28
     - 0.28
     - 0.28
     - 0.28
     - 0.28
   * - Samples of out high while it must be low
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Signoff run (pre12 extracted, the rest on schematics). The ``signoff sim`` runs of each bench
recorded in runs/enable are from the circuit before pre1's hand-over was redrawn. The wake-up
figure is set by ready, which rises about 0.3 us after en, when the bias lines have refilled.
The same 10 MHz input edge is the first right decision at every corner, so the figure
resolves one decision, 50 ns. Three windows count the samples of out: en low for microseconds
while the input swings 50 mV past the trip point both ways, en falling 1 ns after a 60 mV
step that would set out high, and the whole power-up from 0 V (vddl, then vdda) with en high
and the bias source arriving 50 us after the supplies. ibias stays inside the rails with the
source off and on. The design note "Benches of the enable" tells how each bench reads its
figure, including why the standby bench reads the current at the core's ground pin.

Propagation delay
-----------------

.. image:: delay_steps.png

pre12 extracted, typical, signoff run (delay bench). The input steps from 50 mV before to
10 mV past the trip point through 1 kohm, and out drives 200 fF.

Delay against overdrive and common mode
---------------------------------------

.. image:: delay_overdrive.png

pre12 extracted, ``make delay-sweep`` (runs/delay-sweep), at tt and at ss_hot, the slowest
corner for delay. Each step starts 50 mV before the trip point that it crosses and ends 2 to
100 mV past it, through 1 kohm into 200 fF at code 00. One transient at each common mode finds
both trip points by ramp and then steps through the six overdrives in turn, each after
0.3 us at the 50 mV pre-state. The figures are the worse edge, 50% of the input step to
vdda/2 at out. The two edges differ by 0.3 ns at most.

.. list-table::
   :header-rows: 1

   * - Overdrive (mV)
     - tt, 0.1 V (ns)
     - tt, vdda/2 (ns)
     - tt, vdda - 0.1 V (ns)
     - ss_hot, 0.1 V (ns)
     - ss_hot, vdda/2 (ns)
     - ss_hot, vdda - 0.1 V (ns)
   * - 2
     - 13.9
     - 13.8
     - 13.6
     - 16.0
     - 15.9
     - 15.8
   * - 5
     - 10.9
     - 11.0
     - 10.7
     - 12.8
     - 12.8
     - 12.6
   * - 10
     - 9.11
     - 9.18
     - 8.91
     - 10.7
     - 10.7
     - 10.5
   * - 20
     - 7.64
     - 7.75
     - 7.46
     - 9.00
     - 9.01
     - 8.80
   * - 50
     - 6.22
     - 6.33
     - 6.06
     - 7.27
     - 7.29
     - 7.09
   * - 100
     - 5.49
     - 5.61
     - 5.35
     - 6.36
     - 6.38
     - 6.21

The 10 mV row agrees with the delay bench (9.23 ns at tt and 10.76 ns at ss_hot, vdda/2)
and with the function bench's 10.74 ns at ss_hot. The sweep simulates pre12 finger by finger
and the delay bench its merged netlist. The 12 ns of the specification holds from 10 mV at
both corners and from 5 mV at tt. At 100 mV, the overdrive that microcontroller datasheets
quote, the delay is 5.6 ns at tt and 6.4 ns at ss_hot. The three common modes lie within
0.3 ns of each other at every overdrive, vdda - 0.1 V is the fastest and vdda/2 or 0.1 V the
slowest. Before the hand-over, 0.1 V was the slowest at every overdrive, by up to 1.5 ns.

Voltage stress at the fast corners
----------------------------------

The stress bench sweeps the inputs from rail to rail with a 300 mV square wave on top,
toggles every control bit and takes en low for 0.4 us, at ff_cold and ff_hot, and prints the
furthest any node goes past a rail and the largest voltage across two terminals of an hv
device beyond vdda. Two rows of the project's configuration hold both to 0.1 V in the signoff
run. ``make stress`` (run of 2026-12-26, pre12 extracted with its fingers merged, so each
merged device counts once) records every device over 3.3 V, and then runs the same deck again
with the kit's own safe-operating-area check switched on and counts its warnings device by
device (runs/stress).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold
     - ff_hot
   * - Furthest past a rail, any node (V)
     - 0.1
     - 0.090
     - 0.083
   * - Largest across an hv device, less vdda (V)
     - 0.1
     - 0.090
     - 0.083
   * - Devices over 3.3 V, of 176
     -
     - 99
     - 100
   * - Devices with a safe-operating-area warning, of 176
     -
     - 145
     - 142

The worst case at both corners is pre1's fold node fa, 0.090 V above vdda at ff_cold. It
floats just under vdda while disabled, and when en rises, nsw steps up and reaches fa through
the NMOS current switch, whose legs drain into fa. The devices over 3.3 V are those that
switch from rail to rail and so see the full 3.6 V, at most 0.09 V beyond it.

What the rating rests on. We read the kit's top-level description (IHP Open Source PDK,
section "SG13G2 Process Node"), which gives the thick gate oxide "for a 3.3 V supply
voltage", and the kit's hv MOS model cards, which carry safe-operating-area limits of 3.0 V
for V_GS, V_GD, V_GB and V_DS and 1.6 V for V_DB and V_SB. The kit's process specification
is a PDF whose text could not be extracted with the tools on this machine, so it was not
read. No rating for operation at 3.6 V was found in what was read. The 3.0 to 3.6 V supply
range is the specification's. At 3.6 V every rail-to-rail device is past the cards' 3.0 V
limits, and every drain or source more than 1.6 V from its bulk is past the junction limits,
which the cards apply at 3.3 V too. So the warnings mark where the full supply appears, not a
margin that the circuit could win back. The check counts every evaluation of the transient,
rejected steps included, so the records give counts, not voltages; the voltages at the
accepted time points are the stress bench's own lines above them.

The level shifters' latch nodes and pre2's switch nodes used to move about 0.45 V beyond the
rails after each control edge, and the first enable kicked nodes inside stacked devices
0.31 V past a rail. The design notes "Nodes beyond the rails after control edges" and "Nodes
kicked past a rail by the enable" give the causes and the fixes. Each device and its figures:

.. literalinclude:: ../runs/stress/ff_cold.txt

.. literalinclude:: ../runs/stress/ff_hot.txt

Layout of pre12
---------------

.. image:: pre12_layout.png

pre1 and pre2 are drawn as one cell by ``layout/pre12.py`` (``make gds``), which places the
kit's PCells in rows. The NMOS rows stand beside and under the rsil loads and the PMOS rows
above them in one NWell. The input pairs, their current switches, pre2's pair, its diode
loads and cross pairs, the folding sources and sinks, and the extra sources and sinks of the
boosts are common-centroid (ABBA), and the two rsil loads interleave in 16 segments with a
dummy at each end. pre2's loads and cross pairs have odd finger counts (13, 15 and 21), so
ties stand between their unequal parts and the centroids of A and B agree within 0.05 um.
The script prints every matched pair's centroid offset. The mirrors of the boosts carry DC
only and stand at the ends of their rows, and their nets (hn, hp, hx, hy) keep 5 um from the
o1 and o2 spines. Each net's vertical Metal3 spine stands at the middle of its terminals. o1 and o2 run on
tracks with an empty track on either side, and the nets that swing rail to rail on a code
change (c0b, c1b and the sources of the cross pairs) run between vssa shield tracks. The
picture is drawn by ``make layout-plot``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Rule
   * - Size
     - 138.1 um x 130.1 um, 17959 um2
     -
   * - Largest distance from N+ diffusion outside a well to a substrate tie (LU.b)
     - 12.4 um
     - at most 20 um
   * - Least space beside a Metal1 line wider than 0.3 um, run above 1 um
     - 1.35 um
     - at least 0.22 um
   * - Lines on Metal2 to Metal5 and TopMetal2 wide enough for the wide-line rules
     - none
     -
   * - DRC (kit deck) and LVS (Netgen, and the kit's KLayout deck)
     - clean and matched
     -
   * - Code-11 trip width of pre12 alone, loaded by pre3, at vdda/2 (mV)
     - 60.5 (tt), 63.5 (ss_hot), 63.3 (ff_cold)
     - 25 to 130

The trip width of pre12 alone is read on one triangle ramp of 100 mV/us at pre2's output,
so it carries pre2's lag on both edges and reads wider than a slow ramp would. It
is a check of the drawn cell on its own, and the whole-circuit hysteresis rows above use the
slow fine ramps. The script measures LU.b and the wide-line spaces on its own shapes and
refuses a drawing that breaks them. The kit's DRC, signoff's LVS (Magic and Netgen), the
extraction and the trip-width row are from ``signoff run signoff/pre12.toml`` in the same CI
run. The kit's own KLayout LVS matches pre12 in ``make lvs-klayout``, which ``make test`` runs
first. Its schematic side is written by ``layout/cdl.py`` from the circuits, with the 19 ptap1,
25 ntap1 and 12 tied-off dummies that the kit's deck extracts from the drawing. A missing or
miswired device, or an extra one on a signal net, still fails there. An extra tied-off dummy
passes, and so does a missing tap while one tap of each body remains.

Verilog-A model
---------------

``model/radial_trip.va`` stands in for the whole comparator in system benches and long
records. It has the ports of the subcircuit ``radial_trip`` in the same order, continuous
expressions only, and holds its state on an internal node by positive feedback through tanh.
``doc/model.rst`` gives its equations and how to load it in ngspice. The model bench fits
every parameter at each corner from block runs on the transistors (pre12 extracted): the
preamplifier chain's gain and poles from an .ac run, its slew limit, swing and the output
stage's decision time from a large step, the output stage's own loop from that block alone,
and the offset and the hysteresis of each code from ramps on the whole circuit. It then runs
the delay steps of the delay bench on the model and on the transistors.

Fitted values from the model bench of the signoff run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain (V/V)
     - 51.5
     - 57.6
     - 52.2
     - 44.3
     - 38.6
   * - pole1 = pole2 (MHz)
     - 71.4
     - 76.4
     - 60.5
     - 81.6
     - 66.7
   * - slew limit (V/ns)
     - 1.15
     - 1.33
     - 0.93
     - 1.24
     - 0.88
   * - swing (V)
     - 1.25
     - 1.36
     - 1.21
     - 1.23
     - 1.10
   * - output stage decision time (ns)
     - 2.34
     - 2.23
     - 2.64
     - 2.13
     - 2.51
   * - offset (mV)
     - -0.0006
     - -0.0002
     - -0.0004
     - -0.0009
     - -0.0012
   * - hysteresis, codes 00, 01, 10, 11 (mV)
     - 0.29, 8.55, 24.3, 54.5
     - 0.27, 6.99, 21.6, 50.8
     - 0.34, 7.19, 23.8, 57.2
     - 0.27, 9.92, 26.4, 57.4
     - 0.32, 10.07, 29.3, 66.1
   * - delay, transistors, rise and fall (ns)
     - 9.23, 9.16
     - 8.74, 8.58
     - 10.76, 10.63
     - 7.99, 7.98
     - 9.83, 9.87
   * - delay, model, rise and fall (ns)
     - 7.96, 7.96
     - 7.44, 7.44
     - 9.16, 9.16
     - 7.25, 7.25
     - 8.79, 8.79
   * - delay error, worse edge (%)
     - 13.72
     - 14.79
     - 14.88
     - 9.29
     - 10.90

The model is 9 to 15% faster than the transistors at every corner, on both edges. Each
transistor stage recovers on its own from the 50 mV pre-state, where the model has one
saturating pole. The fit puts both poles at one frequency at every corner, because the
chain's response falls faster past its corner than one pole allows.

The model bench also prints the model's own code-11 hysteresis, read by ramps on the model,
and a row holds it to 40 to 80 mV at tt. A slip in the circuit that moves the fit shows there
even though the model, refitted to the slipped circuit, keeps its delay error. The planted
fault with pre1's rsil loads at half length fails that row (section "Planted faults").

A whole tester sequence also runs on the model with the controller in d_cosim (bench
tester_model, tt): key, code 00 forced, rising ramps with swap 0 and 1, and exit. The model
is given an offset of 3.7 mV and a different hysteresis at each code. The tester's extractor
returns 3.7000 mV, and the controller holds each forced state for the whole of each ramp,
which the bench checks on every sample of the record.

Long records on the model
~~~~~~~~~~~~~~~~~~~~~~~~~

These are make targets outside CI, with their output under ``runs/model``. Both come from
the model, fitted by the model bench with pre12 extracted.

``make model-decisions`` runs 10,000 random decisions at 10 MHz on the model fitted at tt,
with a seeded PWL input (seed 20240) whose overdrive is 2 to 50 mV past the trip point of
the decision. None of the 10,000 was wrong (runs/model/decisions.txt).

``make model-temperature`` fits the model at -40, 0, 27, 65 and 105 C (tt process, 3.3 V)
and reads the hysteresis of each code by ramps on each fitted model
(runs/model/hysteresis_temperature.csv).

.. image:: hysteresis_temperature.png

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Code 00 (mV)
     - Code 01 (mV)
     - Code 10 (mV)
     - Code 11 (mV)
   * - -40
     - 0.23
     - 8.22
     - 23.0
     - 51.4
   * - 0
     - 0.25
     - 8.33
     - 23.6
     - 52.9
   * - 27
     - 0.26
     - 8.45
     - 24.2
     - 54.5
   * - 65
     - 0.28
     - 8.59
     - 25.2
     - 57.2
   * - 105
     - 0.30
     - 8.63
     - 26.1
     - 60.0

Code-11 hysteresis rises by 17% from -40 to 105 C at tt, where the specification's limits
allow for about a doubling.

Controller
----------

The controller, with its enable register, is taken through the stock OpenROAD flow on
ihp-sg13g2 by the flow bench of the signoff run (``flow/run_flow.sh``, described in
``doc/flow.rst``; the cell count and area are from ``make flow``, runs/flow). It is routed, and timed
at the flow's slow and fast Liberty corners with a 20 ns clock and a 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup slack, slow corner (ns)
     - at least 0
     - 12.86
   * - Worst hold slack, fast corner (ns)
     - at least 0
     - 0.129
   * - Routing violations
     - 0
     - 0
   * - Cells without fill, area
     -
     - 76 cells, 1305 um2

The controller's testbench under Verilator and its reset test under Icarus (bench logic, RTL)
report no failure and no unknown output after reset, en included. The testbench covers en
after reset, enable, disable, test-mode entry while disabled (en forced high), en_in toggled in
test mode, exit with en_in low and high, and reset in the middle of test mode. The worst hold path is a direct shift
from one register to the next.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project in the signoff run. Each
was caught by the check named.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - pre2_x1_switch_on_c0
     - pre2's cross pair x1 switched by c0 instead of c0b (schematic and drawing)
     - hys00_tt, the code-00 hysteresis at typical
   * - pre1_rsil_half_length
     - pre1's rsil loads at half length (schematic and drawing)
     - hys11_tt, and the model's own code-11 hysteresis (model_hys11_tt)
   * - no_substrate_ties
     - pre12 drawn without substrate ties
     - the kit's DRC on pre12, and the layout script's own LU.b figure
   * - pre1_handover_open
     - pre1's hand-over from the NMOS tail to the PMOS pair left open (schematic and drawing)
     - hys_spread_tt, the code-11 spread at typical
   * - ctrl_key_lsb
     - the key compare ignores its lowest bit
     - logic_bench
   * - enable_leaves_sources_on
     - pbias pulled to vssa instead of vdda while disabled, so pre1's sources are not
       pulled off
     - standby_tt, the current with en low and the bias source off, at typical

Open items
----------

One stretch row of the specification is missed and gates nothing, so it stands in
``signoff/pending`` with its best figure. The delay is 10.76 ns at ss_hot against the 6 ns
stretch (12 ns is met at every corner), with pre12 extracted. The noise stretch row (120 uV)
is met at every corner, 103 uV at ss_hot.

With the enable, CI's CPU time is 1.28 times that of the main before it on this machine
(64.6 against 50.5 CPU-minutes), where the second release allows 1.2. It stands in
``signoff/pending`` as ci_cost_enable, with the three attempts in the design note "What the
sign-off costs, and the levers that cut it".

signoff's own LVS is Magic and Netgen, and the specification names the kit's KLayout LVS. That
gap stands in ``signoff/pending`` as a row whose reason starts with 'tool:', and ``make
lvs-klayout`` stands in for it (section "Layout of pre12").

bias, swap, pre3, the output stage and the level shifters are not drawn, so their figures
carry estimated wire loads.
