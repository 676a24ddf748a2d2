What the sign-off costs, and the levers that cut it
===================================================

CI must run on a machine with two cores that is half as fast as this one, inside its
120 minutes, and the enable and the whole macro will add about half again. So the same
sign-off had to fall to at most 0.4 of the CPU time that it took before (aim 0.3), with
every row, corner, mismatch sample and planted fault kept. Each lever below was judged bench
by bench, old against new on the same corners and samples, and kept only where every figure
that a row judges moved by at most a tenth of its margin, or by no more than the bench's own
resolution where that is larger. ``make ci-cost`` reads the CPU time of each bench from a
finished run, and ``runs/ci-cost`` holds the run before these levers and the run after them,
both on this machine, with every row's figures side by side. The ``.ci/run`` of c085684 took
192.3 CPU-minutes here, and those of 924bc69 and 5932e46, with the same benches, 45.4 and
52.0, ratios of 0.24 and 0.27.

Levers kept
-----------

pre12 is simulated from its extraction with the fingers merged (``make merged``,
``layout/merge_fingers.py``). Magic writes one MOS instance a finger, 296 of them where the
schematic has 51 lines. The merge joins fingers that share all four nets, model, length and
finger width into one device with the summed width, ng the finger count and the summed
junction areas and perimeters, which is the schematic's own form. Each merged device draws
its mismatch once for its whole area, as the schematic's device does, and every capacitor of
the extraction is kept. The 10 shorted dummies are dropped, which leaves 49 devices. The
offset deck at tt ran 2.4 times faster. At tt without mismatch the delay moved from 9.156 to
9.183 ns and the code-11 hysteresis from 62.36 to 62.16 mV. Each merged device takes other
mismatch draws than its fingers did, so a sample's offset is not comparable one to one. Over
the 30 samples at tt the spread agrees within sampling error:

.. list-table::
   :header-rows: 1

   * - Common mode
     - Sigma, fingers (mV)
     - Sigma, merged (mV)
     - Mean + 3 sigma, fingers (mV)
     - Mean + 3 sigma, merged (mV)
   * - vdda/2
     - 2.07
     - 2.16
     - 6.64
     - 6.97
   * - 0.1 V
     - 2.80
     - 2.66
     - 8.83
     - 8.46
   * - vdda - 0.1 V
     - 2.65
     - 2.94
     - 8.43
     - 9.67

A sigma from 30 samples is known to about 13%, and the ratio of the two variances lies
between 0.91 and 1.23, inside the 95% bounds of 0.48 and 2.1.

Two figures moved by more than a tenth of their margin on the merged netlist. iq reads
458.2 uA at tt where the fingers read 462.6 uA, 4.4 uA against a tenth of 3.7 uA. The noise
reads 1.6 to 4.2 uV higher, 1.8 uV at ss_hot against a tenth of 0.9 uV for the stretch row
there (the specification's 250 uV row keeps 138 uV of margin). The shorted dummies play no
part, since a merge that keeps them reads the same. Merging only the PMOS moves iq by
-5.5 uA and only the NMOS by +1.1 uA, and the PMOS share spreads over every gate net of pre12
by 0.3 to 1.6 uA each. The largest node moves at tt are the hand-over nodes hn (51 mV) and
hx (39 mV), which carry no more than leakage at vdda/2, and o1p and o1n (13 mV). A lone hv
PMOS of ten fingers reads the same current as its fingers apart from 0.3 to 1.1 V of
gate drive, and 4% less when off (0.371 against 0.387 pA). That alone does not make a 51 mV
move, and the cause is not traced further. The schematic, which has the same multi-finger
devices without the wiring, reads 458.1 uA. We kept the merge, because without it the
sign-off would need about half its old CPU time, and because the schematic reads iq as the
merged netlist does. The datasheet gives the new figures.

The merged netlist stopped 5 of the 30 offset samples at ss_cold at power-on. The bench
supplies now have 0.1 ohm and 100 nF at the pin, which mends that (design note "Bench supply
at power-on").

The function bench ramps at the pace of hyst_codes and decide, and the controller's clock
runs at 50 MHz through reset and every step and at 1 MHz over the ramps. The clock's edges
had cut the time step and took half the bench's CPU time. The testmode sequence runs its
clock at 50 MHz only while the key and the two commands are shifted, and over each ramp at
5 MHz for one whole idle frame, so the controller is still seen holding its forced state with
the clock running. Its largest step went from 5 to 20 ns, and its agree_mv figure moved by
0.0002 mV at most over samples 1 to 8.

The delay, decide and function decks take steps of up to 10 ns, and the hysteresis decks and
the model's codes deck up to 3 ns (design note "Trip-point benches as one transient"). hyst_mid
ramps at the pace of hyst_codes, with a code-00 coarse loop of 2.5 us, which widens its loops
by 0.08 to 0.10 mV at code 00 and about 0.3 mV at code 11. The margins of hys00 and hys11_tt
are 2.6 and 17 mV.

ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which the controller's
d_cosim brings. The function and testmode decks set it back to 7 (``.option xtrtol=7``),
which saved about a quarter of their CPU time. The function delays read up to 0.025 ns
shorter at the five corners, against a tenth of margin of 0.13 ns at ss_hot, and the testmode
figures moved by 0.0007 mV at most over samples 1 to 8.

The planted fault on x1's switch is judged by hys00_tt, the code-00 row at typical, so it
costs one hyst_mid run where hys00 reran all five corners. hys00 still holds every corner.

Levers dropped
--------------

- ngspice's default tolerances (reltol 1e-3, vntol 1e-6, chgtol 1e-14) stopped 6 of 16
  offset runs, read the delay 0.25 ns short at tt, where a tenth of the delay's margin is
  0.13 ns, and saved only a fifth on the other benches (design note "Bench supply at
  power-on").
- Steps over 4 ns in the hysteresis decks stopped a code-11 flip at one to three corners.
- Fine ramps of 1 us in hyst_codes saved 9% of its time points and moved its least code
  rise by 0.29 mV, toward passing.
- Faster ramps in the testmode sequence saved 3% and doubled the code-00 loop that it reads
  beside the tester's offset.
- trtol of 7 in the tester_model deck moved the tester's offset on the model from 0.0000 to
  0.0548 mV, against a limit of 0.1 mV, so that deck keeps ngspice's 1.

The enable's share
------------------

The enable added 40 MOS to a core of 154: a fourth level shifter (19), the switches and
pull-offs of the bias lines (8), the hold, the ready detector and its Schmitt inverter in the
output stage (11) and pre3's input clamps (2). Every time step of every whole-circuit bench pays
for them. Run one at a time beside the main before the enable, at tt, the decide bench took
8% more CPU time, and hyst_codes and the offset deck 13 to 14% more, with the same time
points. The fourth shifter alone was 4% of the decide bench, the ready detector 2%, and the
bias block's seven MOS decoupling gates under 1%.

Three changes held the growth:

- The tester sequence takes the core's en from a kit buffer tied high. With en from the
  controller, which holds it at 0 through reset, every sample woke first, which cost a
  seventh of its CPU time. The function bench still takes en from the controller.
- The enable fault is judged on standby_tt, the standby row at typical, so it costs one
  standby run where standby reran all five corners.
- The finger merge also drops the extraction's two shorted rsil dummies.

The second release allows the enable a fifth of CI's CPU time, and it takes more. Each
``.ci/run`` below ran alone on a fresh clone, right after one of 4c26017, the main before the
enable, on the same machine (runs/ci-cost).

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU-minutes, with the enable
     - 4c26017 just before
     - Ratio
   * - The enable as first built (91b0e92)
     - 67.7
     - 52.1
     - 1.30
   * - 1. reltol 3e-4 (0cb4de4)
     - 51.9, 11 runs stopped
     -
     -
   * - 2. istandby from the standby deck, resistor dummies dropped (1b57ddf)
     - 64.8
     - 52.1
     - 1.24
   * - 3. en tied high in the tester sequence, the fault on standby_tt (c7a2eb2)
     - 64.6
     - 50.5
     - 1.28

Attempt 1 took a quarter fewer time points and read the same decisions and offsets within
0.0004 mV at tt, but it stopped 11 runs with "timestep too small" (decide and hyst_mid at
ff_cold, hyst_codes at ss_cold, three offset samples and a testmode sample at tt, and the rsil
fault's hyst_mid), so reltol stays at 1e-4. Attempts 2 and 3 took off about a CPU-minute
between them, within the run-to-run spread. In the CI runs the heavy benches grew by a
quarter (offset 13.9 to 17.6 CPU-minutes, hyst_codes 8.3 to 10.3), twice what the same decks
took more when run one at a time, and the new benches take about 3 CPU-minutes (wakeup 1.3,
out_low 0.9, the model bench's new decks about 0.8, standby 0.2). What is left to trim in the
circuit is small against that: the bias block's decoupling gates are under 1%, and the fourth
shifter and the ready detector, which the enable needs, are 4% and 2%. The budget stays open
in signoff/pending as ci_cost_enable with its best figure.
