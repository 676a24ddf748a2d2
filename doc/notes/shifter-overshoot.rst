Level shifter nodes beyond the rails
====================================

The stress bench at ff_cold shows the latch nodes of every level shifter (x and xb) moving
about 0.45 V beyond the rails for well under a nanosecond after each input edge. The fast
edge of the kit buffer couples through the gate-drain capacitance of the 8 um pull-downs
into a small latch node. The PMOS of the latch and its buffer then see about 4.06 V across
gate and source, against the 3.3 V rating. This is open. The likely fix is a slower input
edge at the pull-downs or more capacitance on x and xb. The stress run under runs/stress
records it, and the datasheet lists the devices.
