Supply current across the input range
=====================================

The specification bounds the quiescent current at 500 uA at typical and names no input common
mode, so the limit holds from 0 V to vdda. The iq bench used to read the current at vdda/2
alone, where it was 459 uA. Swept over the common mode, the same circuit drew 657 uA at
0.1 V and 579 uA at vdda - 0.1 V at tt (out high, pre12 extracted). Only about 1.3 to 1.8 V
of common mode met the limit.

Cause
-----

pre1's hand-over added current near either rail instead of moving it. Near 0 V the NMOS
switch sent the whole NMOS tail into a PMOS diode fed from vdda, which added twice that tail
to the PMOS tail (120 uA in all). Extra sinks of 80 uA a side and extra fold sources of 20 uA
a side then kept the loads at 50 uA, and all of it came from vdda on top of the 240 uA that
pre1 draws at vdda/2. Near vdda the PMOS tail went through an NMOS diode into the NMOS tail,
with extra fold sources of 40 uA a side. That made about 200 uA more near 0 V and 120 uA more
near vdda.

Fix
---

Each current switch now hands most of its tail back to the fold nodes where its pair drew
it, as the first release did, so the switch itself costs nothing. Only one leg of it (a
quarter of the NMOS switch, an eighth of the PMOS switch) feeds a diode, and the boost on the
other pair's tail is six times that leg. What the boost and the leg add to the loads is
taken back by extra sinks (near 0 V) or given back by extra fold sources (near vdda), as
before but at a quarter to a third of the current.

The boost only needs to be small if each pair makes its g_m cheaply. The pairs are now short
and wide on small tails: the NMOS pair 64u/0.6u on 24 uA (g_m/I_D about 26 at tt), the PMOS
pair 128u/0.5u on 32 uA (about 20). With the two pairs at about the same g_m, a 32 uA boost
near 0 V and a 24 uA boost near vdda keep the first stage within 1.16 to 1.24 of its mid-range
g_m at the five corners (``benches/gm_pairs.sp``). The fold sources (92 uA) and sinks
(46 uA) follow the smaller tails, and the sinks keep 30 uA over the PMOS half tail, as the
50 uA sinks did over 20 uA.

The supply current at tt is now 474.9 uA at 0.1 V, 434.4 uA at vdda/2 and 465.1 uA at
vdda - 0.1 V with out high, and 20 uA less with out low (iq bench in the ``.ci/run`` of
24b6b59, pre12 extracted with its fingers merged). The iq row reads all six states and takes
the worst. ``make input-sweep``, on pre12 extracted finger by finger, reads about 5 uA more:
480.2 uA at worst at tt and 486.0 uA at ff_hot. The first sizes tried met the row, and the
other rows held at every corner.

Standby operating point
-----------------------

With the new pre1, the standby bench found no operating point at ss_cold ("Transient op
failed, timestep too small"), and the model bench, which runs the same deck, failed with it.
While disabled, the fold nodes and the tails behind the pairs are held only by leakage. On
the schematic, with rshunt at 1e12, 1e13 and 1e14 ohm at the five corners, the operating
point converged in all fifteen runs once ga and gb were held at vssa, and failed in three
without. Holding fa and fb, or the PMOS tail, left one or two failures. A larger rshunt alone
converged at ss_cold but then failed on the circuit of the rsil fault, so the bench was not
the place to mend it.

pre1 now has an NMOS on ga and on gb to vssa, gated by eb, so pre12 has an eb port. Four
tries went wrong on the way (stress bench at ff_cold unless noted):

- 0.5u/1u pull-ups on fa and fb and pull-downs on ga and gb left pre2's tail t2 0.15 V below
  vssa, and one wake-up run and one offset sample stopped with "timestep too small".
- Weak PMOS pull-ups on fa and fb alone took fa 0.21 V above vdda, and the standby operating
  point still failed at ss_cold and ff_hot.
- With ga and gb at vssa, the NMOS cascodes take o1 low too, so pre2's pair is off and t2
  floats. nbias falling through XMNT's overlap left t2 0.19 V below vssa. pre2 now has the
  same pull-down on t2.
- Pull-downs 10 um long put enough channel charge on t2 as eb fell to kick it 0.2 V below
  vssa at the wake.

At 0.3u/0.6u the stress bench reads 0.090 V at ff_cold, as the circuit without any of them
did.
