Benches of the enable
=====================

With en low the core must draw almost nothing and hold out low, and once en rises it must
decide right again within 1 us. Three benches hold this at every corner (standby, wakeup and
out_low), and the start-up bench checks that the core stays disabled until vddl arrives
(note "Start-up figure that could not fail"). Like the other whole-circuit benches they
simulate pre12's merged extraction and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - standby
     - standby.standby_ua
     - 1 uA
     - all
   * - standby_tt
     - standby.standby_ua
     - 1 uA
     - tt, where the enable fault is judged
   * - standby_bias_on
     - standby.standby_bias_on_ua
     - 11 uA
     - tt
   * - standby_ibias
     - standby.ibias_past_rail_mv
     - 0.01 mV
     - all
   * - wakeup
     - wakeup.wake_us
     - 1 us
     - all
   * - out_low
     - out_low.high_samples
     - 0
     - all
   * - startup_state
     - startup.state_errors
     - 0
     - all

Standby current
---------------

``benches/standby.sp`` holds en low through a kit buffer and starts from an operating point
with the bench's bias source off. The source comes on at 2 us, and each current is averaged
over the microsecond before the source changes and before the end.

The figure is the current drawn from vdda and vddl, and reading it at the supplies does not
work with shunts. The 1 Gohm shunts of ``supply.spice`` add 1.50 uA at tt, against a core
that draws 0.9 nA. Without shunts the operating point failed at ff_hot from its default
start, and at ss_cold even when started at the disabled levels of the core's bias lines. We
therefore keep shunts of 1e13 ohm,
which converge at every corner, and read the current out of the core's ground pin instead.
The shunts return to node 0 and never pass through that pin. Some current leaves the core
through its signal pins (0.7 nA at ff_hot), so each signal pin has a 0 V ammeter, and the figure is the ground-pin
current less what those pins carry in. ibias has none, because the bias source draws from
vdda. On the circuit before pre1's hand-over was redrawn, runs without shunts converged at
tt, ss_hot, ff_cold and ff_hot, and the figure was within 0.2% of the supply current they
read. On the circuit as it is, the same deck without its rshunt line converges at ss_hot and
ff_cold only, where the figure is within 0.3% of it.

The bench's own control buffers run from a separate vddl source, so their draw (0.04 uA at
ff_hot) is printed as buffers_ua and is not counted.

With the source off, ibias sits at 0 V, and with it on at 1.29 to 1.49 V. standby_ibias
reads the furthest excursion of ibias past either rail over the whole record, which is
negative inside the rails. Its limit is the solver's vntol, 0.01 mV, since a node held at a
rail can read that far past it.

Wake-up
-------

``benches/wakeup.sp`` starts from an operating point with en low, so the stages start off
and at rest. en is driven through a kit buffer from a vddl source and rises at 0.2 us. The
input is a 10 MHz square wave of +-10 mV about 0 at vdda/2, code 00. With nominal devices
the code-00 loop centre was within 0.003 mV of 0 at every corner (decide bench in
``runs/ci-cost``, before the enable), so the square wave is centred on the trip point
without a search.

``benches/post_wakeup.py`` takes every input edge as a decision. A decision is right when
out crosses vdda/2 once before the next edge, the right way and within 12 ns. The figure is
the time from en's 50% point at the core's pin to the out crossing of the first right
decision after which every decision in the record is right. The record runs 1.25 us past en,
so a wake slower than 1 us is read and not cut off. The post stops the bench when the last
decision is wrong (no wake), when the record ends early, when en does not rise exactly once,
or when out decides right before en rises.

Each decision costs about 150 time points. The deck runs with trtol 20, which reads the same
wake-up time at the five corners as the default of 7 and moves each decision by at most
0.06 ns (tt), for a quarter less CPU time. At 40 the run stopped at ff_cold.

out held low
------------

``benches/out_low.sp`` is one transient from 0 V (uic, supplies of 0.1 ohm and 100 nF as in
``supply_power_on.spice``). ``benches/post_out_low.py`` samples out every 1 ns and counts the
samples above vdda/2 in three windows, which a marker source in the deck (v(win)) names.

.. list-table::
   :header-rows: 1

   * - Window
     - Figure
     - Time
     - Conditions
   * - power-on
     - high_power_on
     - 0 to 53 us
     - vddl ramps over 1 us, then vdda from 2 to 3 us, en high from vddl's ramp, input
       +50 mV, bias source off until 53 us
   * - en falling
     - high_en_fall
     - 55 to 55.3 us
     - input steps from -50 to +10 mV at 55 us and en falls about 1 ns later
   * - en low
     - high_en_low
     - 55.3 to 58.3 us
     - en low, input steps between +100 and -100 mV every 0.5 us

high_samples is their sum. While vdda is under 0.2 V, out counts as high above 0.1 V rather
than above half of vdda, because coupling of a few nanovolts would otherwise count at 0 V.
Between the power-on and en-falling windows, out must rise once the bias arrives and fall
again at -50 mV, which shows the core awake when en falls, or the post stops the bench.
en_lag_ns prints the time from the input step to en's fall at the core's pin. The
fastest decision at 10 mV took 8.04 ns (delay bench at ff_cold, datasheet), so en falls
well before it.

Results
-------

Decks of 19cc3f5 on the enable circuit of main at 2c341ea, pre12 extracted and the other
blocks from their schematics, ``signoff sim signoff/radial_trip.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` (startup at tt and ss_cold). The printed figures are
kept in ``runs/enable``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - standby (nA)
     - 0.90
     - 0.05
     - 2.65
     - 2.35
     - 75.6
   * - standby with the bias source (uA)
     - 10.001
     - 10.000
     - 10.002
     - 10.002
     - 10.075
   * - ibias with the bias source (V)
     - 1.391
     - 1.488
     - 1.485
     - 1.295
     - 1.289
   * - wake-up (us)
     - 0.282
     - 0.282
     - 0.284
     - 0.281
     - 0.283
   * - out high samples
     - 0
     - 0
     - 0
     - 0
     - 0
   * - en after the input step (ns)
     - 0.99
     - 1.02
     - 1.02
     - 0.97
     - 0.97
   * - start-up settling (us)
     - 0.18
     - 0.32
     -
     -
     -

ibias stays within 1e-12 mV of the rails with the source off at every corner.

CPU time
--------

One run at tt, the whole ``signoff sim`` command under ``/usr/bin/time`` (user and
system): standby 5.1 s, wakeup 16.4 s, out_low 12.9 s and startup 9.0 s. The start-up
bench's record is 34 us long, and its steps of up to 50 ns cost two thirds of the CPU time
of 10 ns steps over the same record.
