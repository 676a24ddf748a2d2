Radial-trip Verilog-A model
===========================

``model/radial_trip.va`` (module ``radial_trip_model``) stands in for the whole comparator in
system benches and in long records that the transistors could not afford. It has the ports of
the subcircuit ``radial_trip`` in the same order, and every parameter is fitted at one corner
by the model bench, from block runs on the transistors with pre12 extracted.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - In the model
   * - vdda
     - analog supply
     - sets out's high level, draws ``iq`` into vssa while enabled and ``istandby`` while not
   * - vssa
     - analog ground
     - reference of every decode and out's low level
   * - vddl
     - logic supply
     - sets the decode threshold vddl/2, draws no current
   * - ibias
     - bias input
     - 10 uS to vssa, so the bench's 10 uA sets it near 1 V
   * - inp, inn
     - analog inputs
     - differential input, no current
   * - hyst1, hyst0
     - vddl logic
     - hysteresis code
   * - swap
     - vddl logic
     - swaps the inputs, which inverts out
   * - en
     - vddl logic
     - enable, out held at vssa while low
   * - out
     - vdda logic
     - driven to vssa or vdda through ``rout``

Equations
---------

The code bits, swap and en are logic levels on vddl. Each is decoded continuously about vddl/2,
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
to

.. math::

   V_{ssa} + b_e (V_{dda} - V_{ssa}) \frac{1 + d}{2}

through ``rout``, where :math:`b_e` is en decoded like the code bits. With en low out is
therefore held at vssa whatever the input. The chain and the state keep running, so out
follows the held state as soon as en rises, and the model has no wake-up time. vdda draws
:math:`b_e\,i_q + (1 - b_e)\,i_{standby}` into vssa, and ibias draws 10 uA at 1 V as a
plain conductance.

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
   * - iq
     - A
     - current from vdda with en high
     - the core's own draw from vdda in the worst state of the iq bench (code 00, input 50 mV
       either side of the trip point at 0.1 V, vdda/2 and vdda - 0.1 V), the bench's 10 uA
       left out (deck iq)
   * - istandby
     - A
     - current from vdda with en low
     - the standby bench's figure, the core's draw from vdda and vddl with en low and the
       bias source off (deck standby)
   * - rout
     - ohm
     - output resistance, 100 by default
     - not fitted

In a simulator, ``slew`` is an alias of the parameter ``slew_rate``, because slew is a
keyword of Verilog-AMS.

Supply currents
~~~~~~~~~~~~~~~

iq comes from the iq bench's own deck (``benches/iq.sp``), which the model bench runs on the
transistors at its corner. The deck reads the supply current in six states, out high and low
at each of three common modes, and prints the core's own draw from vdda in the worst of them
(iq_core_ua). The fixture's bias source draws its 10 uA from vdda, and the model's ibias pin
carries that current on its own, so the source's current is left out. The model has no
common mode, so it draws the worst state's current everywhere, about 40 uA more than the
transistors at vdda/2 (474.9 against 434.4 uA at tt, the iq bench's figures with the source).

istandby is the standby bench's own figure: the model bench runs ``benches/standby.sp`` on the
transistors at its corner and takes ``standby_ua``, the current that the core draws from
vdda and vddl together with en low and the bias source off. That deck reads it at the core's
ground pin, past the shunts that give its operating point a foothold (design note "Benches of
the enable"). The model draws it all from vdda, since it has no current on vddl. The design
note "Standby current of the model's fit" tells why the fit does not use a deck of its own.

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

These are from the model bench of the ``.ci/run`` of 24b6b59 (signoff run on a fresh clone),
with pre12 extracted and the other blocks from their schematics. The fit puts both poles at
one frequency at every corner, because the chain's response falls faster past its corner than
one pole allows and two equal poles match it best down to a tenth of the gain. The CPU time
counts the bench's own simulations and fit, while the other benches of the run shared the
eight cores.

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
   * - pole1 (MHz)
     - 71.4
     - 76.4
     - 60.5
     - 81.6
     - 66.7
   * - pole2 (MHz)
     - 71.4
     - 76.4
     - 60.5
     - 81.6
     - 66.7
   * - slew (V/ns)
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
   * - tout (ns)
     - 2.34
     - 2.23
     - 2.64
     - 2.13
     - 2.51
   * - offset (mV)
     - -0.001
     - -0.000
     - -0.000
     - -0.001
     - -0.001
   * - hys00 (mV)
     - 0.29
     - 0.27
     - 0.34
     - 0.27
     - 0.32
   * - hys01 (mV)
     - 8.55
     - 6.99
     - 7.19
     - 9.92
     - 10.07
   * - hys10 (mV)
     - 24.31
     - 21.61
     - 23.77
     - 26.44
     - 29.26
   * - hys11 (mV)
     - 54.50
     - 50.75
     - 57.20
     - 57.41
     - 66.13
   * - iq (uA)
     - 464.9
     - 459.8
     - 462.6
     - 467.8
     - 469.5
   * - istandby (pA)
     - 914
     - 56.8
     - 3135
     - 2439
     - 76070
   * - model's own code-11 hysteresis (mV)
     - 54.41
     - 50.66
     - 57.12
     - 57.25
     - 66.00
   * - transistor delay, rise (ns)
     - 9.23
     - 8.74
     - 10.76
     - 7.99
     - 9.83
   * - transistor delay, fall (ns)
     - 9.16
     - 8.58
     - 10.63
     - 7.98
     - 9.87
   * - model delay, rise (ns)
     - 7.96
     - 7.44
     - 9.16
     - 7.25
     - 8.79
   * - model delay, fall (ns)
     - 7.96
     - 7.44
     - 9.16
     - 7.25
     - 8.79
   * - delay error (%)
     - 13.7
     - 14.8
     - 14.9
     - 9.3
     - 10.9
   * - output stage's own loop (mV)
     - 10.8
     - 11.0
     - 13.2
     - 8.8
     - 9.7
   * - out above vdda/2 with en low (samples)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bench CPU time (s)
     - 105
     - 102
     - 93
     - 104
     - 94

How well the model holds
------------------------

The bench runs the delay deck (code 00 at vdda/2, 50 mV before to 10 mV past each trip point
through 1 kohm into 200 fF) on the model and on the transistors and prints the larger of the
two edges' relative delay error, which the row model_delay holds under 25% at every corner.
It also runs the code ramps on the model. The model's own code-11 hysteresis at typical is
held to 40 to 80 mV by the row model_hys11_tt, so a circuit slip that moves the fit shows up
through the model.

In the runs above the model is faster than the transistors at every corner, by 9.3% at
ff_cold to 14.9% at ss_hot. We take this to be the recovery of each transistor stage from the
50 mV pre-state, which the model's one saturation leaves out. The error is larger at tt and
at the slow corners than at the fast ones, and we have not traced where that extra lag comes
from.

The bench also places the fitted model alone in ``benches/model_enable.sp``. en is high for
0.5 us, low for 1 us and high again, while the input swings 100 mV either side of vdda/2 every
100 ns. out is sampled every nanosecond, and the bench prints how many samples lie above
vdda/2 while en is low (model_out_high_samples, none in every run above). A model stuck low
would count none as well, so the bench fails unless out rises in both enabled spells. It also
fails when the model's own current from vdda differs from iq or istandby by more than 1%.

The model is a small-signal chain with one saturation, so it has no common-mode dependence,
no supply rejection and no noise. It has no wake-up time after en rises, and it draws nothing
from vddl. Its hysteresis does not change with the input common mode,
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
