Cascode gates off the bias pin
==============================

The first bias block used ibias itself as the NMOS cascode gate of pre1 and pre3. Every
regeneration kicked that line through the cascodes' gate capacitance, so the kick reached the
bias pin, which has only the bench's current source behind it. The transient solver often
named ibias as the node where it gave up. A replica of the NMOS reference, fed with 10 uA from
the PMOS side, now drives the cascode gates (ncas), and the pin sees the reference branch
alone. It costs 10 uA of quiescent current (449 uA to 460 uA at typical in the iq bench).
