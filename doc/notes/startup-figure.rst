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
the tail and its pair and by a gate on nbias or pbias, saves their currents and fails when a
tail is missing. The shifters' wake-up state and out before and after vddl are printed beside
the settling time.
