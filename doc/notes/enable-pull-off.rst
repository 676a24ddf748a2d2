Nodes kicked past a rail by the enable
======================================

The first enable pulled every bias line to its rail with a 1 um device, all on the same edge
of e. The stress bench, which now takes en low for 0.4 us in the middle of its sweep, then
read 0.31 V below vssa at ff_cold, against a row of 0.1 V (stress bench, pre12 drawn and
the other blocks as schematics, as in every run named here). The nodes were the ones between two stacked devices whose gates
turn off together: pre3's tail node t3s, the ready sink's rs, and nn2 and pp2 inside the
bias block's replica and pmos unit. Once both devices are off, nothing holds such a node,
and the falling (or rising) gates pull it along through their capacitance.

Order, not clamps
-----------------

We first held each inner node with a small switch to its rail. That moved the kick to the
wake instead: the clamp's own gate edge pulled the node the other way the moment it let
go, and a wider clamp made it worse (0.15 V). What works is the order in which the two
gates of a stack turn off.

* The lines to the sinks (nbias, nsw) and to the sources (pbias, psw) are pulled off by
  weak devices (0.15 um wide, 2 to 4 um long), so they take about 100 ns.
* pcas is pulled up by a 2 um device, so every pmos cascode turns off first while the
  source below it, still on, holds the inner node at vdda.
* ncas has no pull-down at all. With one, nbias2, which hangs on ncas through the replica's
  resistors, fell with it and left nn2 0.31 V below vssa. The replica's own diodes now take
  ncas down once the pmos side has stopped feeding it.

The nmos cascodes then turn off after their sinks, but slowly enough that the sinks'
subthreshold current keeps the inner nodes at vssa.

pre2's outputs
--------------

With pre2's tail off, a code change while disabled kicked o2p and o2n 0.16 V above vdda,
through the switch of x1 or x2 turning on. Two 2 um pmos clamps on pre3's inputs hold o2p
and o2n at vdda while e is low, and the buffers of the shifters that drive c0b and c1b are
as weak as the swap shifter's. Neither alone was enough (0.10 V with the clamps and the
default buffers). The clamps add about 0.03 ns to the delay at ss_hot on the delay bench.

With all of this the stress bench reads 0.081 V at ff_cold and 0.068 V at ff_hot, against
0.080 and 0.066 V before the enable.
