Model slew parameter that ngspice ignored
=========================================

The first model runs fitted a slew limit at every corner (0.92 to 1.33 V/ns), but the model
always simulated its default of 1 V/ns. Each figure here is from
``signoff sim signoff/radial_trip.toml model``, with pre12 extracted.

Cause
-----

slew is a keyword of Verilog-AMS (the slew filter), so OpenVAF refused it as a parameter
name. We first declared it as the escaped identifier ``\slew``, which compiled, but OpenVAF
drops the last character of an escaped name when it lists the parameters, so ngspice saw a
parameter called ``sle``. ngspice then took ``slew=...`` on the model card without a word and
kept the default. ``devhelp radial_trip_model`` shows the list.

Fix
---

The parameter is ``slew_rate`` inside the model, and ``aliasparam \slewx = slew_rate`` gives
it the name ``slew`` in ngspice. Because ngspice gives no error for a parameter it does not
know, the model bench now prints every parameter back from the loaded model
(``@radial_trip_fit[gain]`` and so on) and fails when one differs from the card. The tt delay
deck, rerun on the model with the same card, moved from 8.035 to 8.027 ns once the fitted
1.21 V/ns reached it. The delay error over the five corners was 7.4 to 10.3% before the fix
and 7.5 to 10.3% after it.
