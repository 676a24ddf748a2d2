Radial-trip Verilog-A model
===========================

``model/radial_trip.va`` (module ``radial_trip_model``) stands in for the whole comparator in
system benches and in long records that the transistors could not afford. It has the ports of
the subcircuit ``radial_trip`` in the same order, and every parameter is fitted at one corner
by the model bench, from block runs on the transistors with pre12 extracted.

Equations
---------

The code bits and swap are logic levels on vddl. Each is decoded continuously about vddl/2,
for example

.. math::

   b_0 = \tfrac12\left(1 + \tanh\frac{V(\mathrm{hyst0}) - V(\mathrm{vddl})/2}{20\ \mathrm{mV}}\right)

and the hysteresis :math:`H` is the bilinear blend of ``hys00`` to ``hys11`` by :math:`b_0` and
:math:`b_1`. Swap turns the sign :math:`\sigma = 1 - 2 b_s` of the input, so with swap on the
comparator sees :math:`-(V_{inp} - V_{inn})` and out inverts, as in the transistor circuit.

The chain is driven by the input less the offset, moved by half the loop width towards the
held state :math:`s` (about -1 while out is low, +1 while it is high):

.. math::

   u = A\left(\sigma (V_{inp} - V_{inn}) - V_{os} + \tfrac{H}{2} s\right)

Two poles follow, the first one saturating at the chain's swing :math:`V_{sw}`, and then a node
:math:`y` limited to the slew rate :math:`S`:

.. math::

   \tau_1 \dot x_1 + x_1 = V_{sw} \tanh(u / V_{sw}), \qquad
   \tau_2 \dot x_2 + x_2 = x_1, \qquad
   \dot y = S \tanh\frac{x_2 - y}{5\ \mathrm{mV}}

with :math:`\tau_i = 1/(2\pi f_i)`. The state follows the sign of :math:`y` within 20 ps,
:math:`20\ \mathrm{ps}\cdot\dot s + s = \tanh(y / 1\ \mathrm{mV})`, and feeds back into
:math:`u`. That positive feedback holds the state on its own node, so a slow ramp trips at
:math:`V_{os} \pm H/2` to within about 25 uV. The output stage is one pole whose 50% point falls
:math:`t_{out}` after the state flips, :math:`(t_{out}/\ln 2)\,\dot d + d = s`, and out is pulled
to :math:`V_{ssa} + (V_{dda} - V_{ssa})(1 + d)/2` through ``rout``. ibias draws 10 uA at
1 V as a plain conductance, and vdda draws no current.

Parameters
----------

Each fitted parameter comes from one block run of the model bench at the corner it models.
The chain's response is taken from the bench source d, through the delay bench's 1 kohm
resistors, so the input pole of that source is part of the fitted poles.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Block run
   * - gain
     - V/V
     - DC gain of the preamplifier chain
     - .ac from d to o3p - o3n, code 00 at vdda/2, loaded by the output stage (lowest
       frequency)
   * - pole1, pole2
     - Hz
     - two real poles of the chain
     - the same .ac, fitted down to a tenth of the DC gain
   * - slew
     - V/s
     - slew limit at the chain's output
     - steepest edge of o3p - o3n on a 200 mV input step, the slower edge
   * - swing
     - V
     - saturated swing of the chain's output
     - o3p - o3n settled after the same step, the smaller side
   * - tout
     - s
     - output stage's decision time
     - same step, from o3p - o3n crossing zero to out crossing vdda/2, both edges' mean
   * - offset
     - V
     - input-referred offset
     - centre of the code-00 loop from the fine ramps of the delay deck
   * - hys00
     - V
     - hysteresis of code 00
     - width of that loop
   * - hys01, hys10, hys11
     - V
     - hysteresis of the other codes
     - fine ramps on the whole circuit at vdda/2 (deck model_codes)
   * - rout
     - ohm
     - output resistance, 100 by default
     - not fitted

In a simulator, ``slew`` is an alias of the parameter ``slew_rate``, because slew is a
keyword of Verilog-AMS.

Use in ngspice
--------------

Compile the model with ``make model``, which writes ``build/model/radial_trip.osdi``. Load it
with ``pre_osdi`` at the top of the deck's control block (or ``osdi`` in ``.spiceinit``) and
place it as an N device with a model card. The model bench leaves the card that it fitted in
``radial_trip_fit.lib`` of its run folder. For example

.. code-block:: spice

   ndut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip_fit
   .include radial_trip_fit.lib
   .control
   pre_osdi build/model/radial_trip.osdi
   tran 1n 10u
   .endc

ngspice does not report a model parameter that it does not know and simulates the default
instead. The model bench therefore reads every parameter back from the loaded model and
fails when one differs from the card.

Fitted values
-------------

These are from the model bench of the ``.ci/run`` of 2026-12-25 (``signoff run
signoff/radial_trip.toml``), with pre12 extracted. The
fit puts both poles at one frequency at every corner, because the chain's response falls
faster past its corner than one pole allows and two equal poles match it best down to a tenth
of the gain. The CPU time counts the bench's own simulations and fit, measured while the
run's other benches shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain (V/V)
     - 44.1
     - 50.9
     - 49.1
     - 36.6
     - 34.0
   * - pole1 (MHz)
     - 71.5
     - 77.5
     - 61.7
     - 82.8
     - 67.6
   * - pole2 (MHz)
     - 71.5
     - 77.5
     - 61.7
     - 82.8
     - 67.6
   * - slew (V/ns)
     - 1.17
     - 1.37
     - 0.96
     - 1.28
     - 0.88
   * - swing (V)
     - 1.25
     - 1.37
     - 1.21
     - 1.23
     - 1.10
   * - tout (ns)
     - 2.29
     - 2.19
     - 2.59
     - 2.09
     - 2.46
   * - offset (mV)
     - -0.001
     - -0.000
     - -0.001
     - -0.001
     - -0.001
   * - hys00 (mV)
     - 0.32
     - 0.29
     - 0.36
     - 0.30
     - 0.35
   * - hys01 (mV)
     - 9.78
     - 7.74
     - 7.53
     - 11.80
     - 11.27
   * - hys10 (mV)
     - 28.15
     - 24.25
     - 25.16
     - 31.69
     - 33.01
   * - hys11 (mV)
     - 62.66
     - 56.52
     - 60.24
     - 67.90
     - 73.98
   * - model's own code-11 hysteresis (mV)
     - 62.53
     - 56.41
     - 60.16
     - 67.73
     - 73.81
   * - transistor delay, rise (ns)
     - 9.16
     - 8.62
     - 10.67
     - 8.02
     - 9.84
   * - transistor delay, fall (ns)
     - 9.09
     - 8.48
     - 10.55
     - 8.02
     - 9.89
   * - model delay, rise (ns)
     - 8.11
     - 7.52
     - 9.12
     - 7.39
     - 8.87
   * - model delay, fall (ns)
     - 8.11
     - 7.52
     - 9.12
     - 7.39
     - 8.87
   * - delay error (%)
     - 11.4
     - 12.7
     - 14.5
     - 7.9
     - 10.3
   * - output stage's own loop (mV)
     - 10.8
     - 11.0
     - 13.2
     - 8.8
     - 9.7
   * - bench CPU time (s)
     - 161
     - 168
     - 159
     - 167
     - 161

How well the model holds
------------------------

The bench runs the delay deck (code 00 at vdda/2, 50 mV before to 10 mV past each trip point
through 1 kohm into 200 fF) on the model and on the transistors and prints the larger of the
two edges' relative delay error, which the row model_delay holds under 25% at every corner.
It also runs the code ramps on the model. The model's own code-11 hysteresis at typical is
held to 40 to 80 mV by the row model_hys11_tt, so a circuit slip that moves the fit shows up
through the model.

In the run above the model is faster than the transistors at every corner, by 7.9% at ff_cold
to 14.5% at ss_hot. We take this to be the recovery of each transistor stage from the 50 mV
pre-state, which the model's one saturation leaves out. The error grew by about 4 points at
the slow corners with pre1's hand-over, which at 3.0 V already runs at vdda/2. We have not
traced where the extra lag comes from.

The model is a small-signal chain with one saturation, so it has no common-mode dependence,
no supply rejection and no noise. Its hysteresis does not change with the input common mode,
while the transistors' code-11 hysteresis is up to 1.25 times wider near either rail than at
vdda/2 (hys_spread).

Long records
------------

Two make targets run the model where the transistors would take hours. Each first runs the
model bench for its fit and keeps that output in its record under ``runs/model/``.

- ``make model-decisions`` gives 10,000 decisions at 10 MHz, code 00 at vdda/2, on the model
  fitted at tt. Each period holds a level drawn from a seeded generator, on either side of the
  loop centre with equal odds and 2 to 50 mV past it, and out is read 5 ns before the next
  edge. The record counts wrong decisions. Its deck prints 12 digits, because at ngspice's
  default precision a sub-picosecond step at an edge printed two equal times in the 1 ms
  record, and the reader refused it.
- ``make model-temperature`` fits the model at tt process and 3.3 V at -40, 0, 27, 65 and
  105 C (configuration ``crossings/radial_trip_temperature.toml``) and writes each code's
  hysteresis on the model to ``runs/model/hysteresis_temperature.csv``.
