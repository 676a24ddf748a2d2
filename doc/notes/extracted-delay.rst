Delay of the extracted pre12
============================

The first whole-circuit runs with pre12 from its extraction missed the delay row badly. The
delay bench read 12.78 ns at tt and 15.50 ns at ss_hot, against 7.06 and 8.21 ns on the
schematic and the 12 ns limit. Each figure in this note is from
``signoff sim signoff/radial_trip.toml delay --corner tt,ss_hot``, with pre12 extracted and
every other block on its schematic.

Cause
-----

The layout script ran every spine line down the left edge of the cell, so each net's tracks
crossed the whole width of its rows to reach it. The extraction put about 125 fF on each of
o1p and o1n and about 118 fF on each of o2p and o2n. The schematic has no wire load inside
pre12, and 8 fF on o2 for the wire between pre12 and pre3. To see which nets set the delay, we reran the ss_hot deck by hand with some of
pre12's wire capacitors taken out of its netlist.

.. list-table::
   :header-rows: 1

   * - pre12 wire capacitors
     - Delay at ss_hot (ns)
   * - all, with the spines at their nets' terminals
     - 12.26
   * - all but those on o1
     - 10.75
   * - all but those on o2
     - 9.75
   * - all but those on o1 and o2
     - 8.03
   * - none
     - 7.49

So o1 and o2 carry almost all of the loss, and the other nets of pre12 add only about 0.5 ns.

Fix
---

Each spine now stands at the median of its net's terminals, and spines that overlap in
height keep their pitch apart. That alone brought o1 to about 62 fF and o2 to about 83 fF,
and the delay to 10.25 ns at tt and 12.26 ns at ss_hot. The four signal nets then got tracks
of their own with an empty track on either side, and their spines stand 2 um clear of their
neighbours. o1 is now about 30 fF and o2 about 58 fF, of which 28 fF on o2p is to vdda, and
the delay read 8.72 ns at tt and 10.36 ns at ss_hot. The cell is 17092 um2.

The output stage's translator then went from four fingers to three, to bring iq under
460 uA, which added 0.2 ns (8.94 ns at tt and 10.59 ns at ss_hot).
