Nodes beyond the rails after control edges
==========================================

The stress bench toggles every control bit while the inputs sweep from rail to rail. At
ff_cold it showed three groups of nodes moving beyond a rail for about a nanosecond after a
control edge, which put up to 4.06 V across hv devices rated for 3.3 V. The bench now prints
the largest excursion past a rail (past_rail_v) and the largest voltage across two terminals
of an hv device less vdda (over_supply_v). Both rows allow 0.1 V at ff_cold and ff_hot.

Level shifter latch
-------------------

The latch nodes x and xb went 0.45 V below vssa. The kit buffer drove XMN1 directly and a
fast inverter drove XMN2, so a pull-down turned off before the other side of the latch had
flipped. The node that it held low then floated, and the falling gate pulled it down through
the gate-drain capacitance. We now drive each pull-down from an inverter on vddl that turns
it on quickly and off slowly, through a long NMOS, so the latch has flipped before the
pull-down lets go.

That left a kick of about 0.1 V above vdda on the node that was high, from the rising gate of
its pull-down. An NMOS cascode with its gate on vdda now sits between each pull-down and the
latch. The pull-ups are narrower at the same W/L (0.3 um wide instead of 0.6 um), because
the gate of XMP2 coupled the falling xb into x.

Swap inputs
-----------

With the inputs at vdda, inp and vn went 0.18 V above vdda when swap changed. The edge of sb
couples through the channels of the swap PMOS that are still on, and s follows sb by about
0.6 ns, so the charge is not cancelled before the 1 kohm source can drain it. The swap
shifter now has weak output buffers (NMOS 0.5/1.5 um, PMOS 1/1.5 um) that give s and sb
edges of a few nanoseconds. The other two shifters keep their buffers, because their q
outputs are unloaded and a weak buffer let that node be kicked 0.23 V below vssa.

pre2 switch nodes
-----------------

The sources of cross pairs x1 and x2 (s1a, s1b, s2a, s2b) floated whenever their switch was
open. When the switch opened, its channel charge and the rest of the gate edge pushed them up
to 0.54 V above vdda, and o2n followed to 0.26 V above vdda. Each switch now has a 4 um NMOS
pull-down on the same gate, so the pair forms an inverter and the sources sit at vssa while
the cross pair is out. The cross pair is off in that state because its gate and drain are
both near the diode load voltage. The hyst_mid bench at tt, with pre12 extracted, gives
0.33 mV at code 00 and 70.6 mV at code 11, inside their rows.

Results
-------

``signoff sim signoff/radial_trip.toml stress --schematic``, all blocks from the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - past_rail_v (V)
     - over_supply_v (V)
     - Worst node or device
   * - ff_cold
     - 0.077
     - 0.088
     - outstage nd and XMNT2 at the first input edge
   * - ff_hot
     - 0.065
     - 0.060
     - shifter gate node ing, outstage XMNT2

The first drawing of the new pre12 still failed both rows with pre12 from its extracted
layout (0.264 V past a rail and 0.355 V over the supply at ff_cold, 0.266 V and 0.329 V at
ff_hot). The router had packed the switch nodes into neighbouring spines and tracks, and the
extraction coupled s1b to s2a by 43 fF, s2a to s2b by 48 fF and c0b to c1b by 23 fF. With the
sources swinging rail to rail, s2a was kicked 0.27 V below vssa when x1 and x2 switched in
opposite directions, and c0b kicked c1b 0.15 V above vdda.

The layout script now keeps those six nets apart. Their spines stand 2 um further from their
neighbours, and in each channel every one of them has its own track between two vssa shield
tracks. The extracted coupling between any two of them was then 3.1 fF at most, and each sees
48 to 104 fF to vssa instead. The cell grew from 13459 to 18119 um2.

That drawing read 0.077 V past a rail and 0.085 V over the supply at ff_cold, and 0.064 V
and 0.058 V at ff_hot. pre12 was then routed again for its delay (design note "Delay of the
extracted pre12"), and the output stage's translator went to three fingers. ``make stress``
(runs/stress), with pre12 from its extracted layout, now reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - past_rail_v (V)
     - over_supply_v (V)
     - Worst node or device
   * - ff_cold
     - 0.080
     - 0.080
     - output stage node nq and XMNT2 at the first input edge
   * - ff_hot
     - 0.066
     - 0.066
     - output stage node nq and XMNT2 at the first input edge
