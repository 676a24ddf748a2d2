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

The deck keeps the short schedule but sweeps less. At vdda/2 alone the loops are narrower
than at the ends of the input range, so model_codes uses spans of 40, 60 and 100 mV for codes
01, 10 and 11. The coarse ramp of code 11 is then 0.13 mV/ns, slower than that of hyst_mid.
Code 11 read 63.13 mV at tt, within 1 mV of hyst_mid.
