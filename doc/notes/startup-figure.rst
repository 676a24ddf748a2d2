Start-up figure that could not fail
===================================

The first start-up bench ramped vdda over 10 us and clamped its settling figure to 0. Every
tail was inside its 5% band between 6.9 and 8.6 us into the ramp, so startup.settle_us read 0
at every corner, and it would have read 0 for a bias that settled at 9.9 us too. The bench now
ramps vdda in 1 us and prints the time from the end of the ramp to the last entry of each tail
current into its 5% band, negative when a tail settled while vdda was still rising. The bench
allows a negative figure on purpose (as_printed), because the unit check would otherwise take
it for a sign error.

The tails inside pre12 are renumbered on its extraction, so a plain deck cannot name them.
benches/startup.py finds every tail in the netlist that the run simulates, by the net between
the tail and its pair and by a gate on nbias, pbias or the reference's own nref, saves their
currents and fails when a tail is missing.

en now comes from a kit buffer on vddl, so the core stays disabled until vddl
arrives 20 us after vdda. Each tail is timed from the ramp that lets it start. The bias
block's own reference tail runs from vdda and counts from the end of the vdda ramp, as
before. Every stage tail starts when vddl takes en high and counts from the end of vddl's
ramp, with its final current read at the end of the record. The record runs 12 us past
vddl's ramp, so a tail that settles later than the 10 us limit reads as late instead of
being cut off, and a stage tail that never turns on (under 1 uA at the end) stops the bench.
settle_us is the largest of these times, and stages_off_ua shows the largest stage tail
current just before vddl.

The supply order stays, because vdda first shows that the level shifters wake at 0. Before
vddl, shifters_high counts the four shifter outputs (c0, c1, s, e) that are high, and
out_wrong_early is 1 if out was ever above half of vdda (or 0.1 V while vdda is low). With the
50 mV input, out must be high at the end, else out_wrong_late is 1. Their sum, state_errors,
is held to 0 by the startup_state row.

With the enable circuit of main at 2c341ea and pre12 extracted, settle_us reads 0.18 us at tt
and 0.32 us at ss_cold, both set by pre1's PMOS tail, and state_errors is 0 at both
(``runs/enable/startup.txt``).
