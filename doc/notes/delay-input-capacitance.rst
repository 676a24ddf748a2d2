First delay figure over the limit
=================================

The first sizing gave 12.3 ns of delay at typical, over the 12 ns limit. Most of it was
spent charging large input and cascode capacitances at the first and third stages, not in
regeneration. We cut the devices that load o1, o2 and o3 (narrow cascodes at pre1's output,
short pairs in pre3 and in the output stage), which brought the delay to about 7 ns at
typical in the delay bench.
