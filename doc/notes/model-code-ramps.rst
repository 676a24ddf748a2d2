Code ramps of the model bench
=============================

The model bench takes the hysteresis of codes 01, 10 and 11 from ramps on the whole circuit
(deck model_codes, written by benches/ramps.py). To fit its CPU budget we first shortened the
coarse loop from 5 to 3 us and the fine ramps from 3 to 1.5 us. Code 11 then read 68.87 mV at
tt, against 64.09 mV from hyst_mid, and code 10 read 30.81 mV instead of 27.99 mV. Figures are
from ``signoff sim signoff/radial_trip.toml model --corner tt``, pre12 extracted.

Cause
-----

With the code-11 span of 250 mV, the 3 us coarse loop ramps at 0.33 mV/ns. The held coarse
trip point then lagged the true one by more than the 5 mV that the fine ramp starts below it,
so out was already high when the fine ramp began and the trip point was read at its start.

Fix
---

The deck first kept the short coarse loop and swept less (spans of 40, 60 and 100 mV), which
read 63.13 mV at tt. The same lag turned out to affect hyst_mid and hyst_codes too, whose
64.09 mV was itself read at a ramp's start (design note "Fine ramps that started past the
trip point"). model_codes now uses the project's spans and coarse loops like the other
decks, the longer fine leads of codes 10 and 11, and the post's check that every fine ramp
starts at least 1 mV before its trip point. It still reads 63.13 mV at tt, against 62.85 mV
from hyst_mid. The difference is the extra lag of its 1.5 us fine ramps.
