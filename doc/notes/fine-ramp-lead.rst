Fine ramps that started past the trip point
============================================

Each trip-point bench finds a coarse trip point on a fast loop, holds it, and then reads
the trip point on a slow fine ramp that starts 5 mV before the held value. The coarse
reading lags the true trip point by the comparator's response on the fast ramp. At codes 10
and 11 that lag was larger than the 5 mV lead, so the fine ramp began past the true trip
point, out flipped as soon as the ramp started, and the bench read the ramp's own start.

We found it while shortening the coarse loops to save CPU time. With a 1.6 us coarse loop,
code 01 at vdda/2 read 13.4 mV in place of 9.4 mV. A look at the fine ramps of the CI run
before any change (hyst_codes at tt, pre12 extracted) showed the same thing there, with
less effect. Code 11 flipped 0.09 to 0.12 mV after its fine ramp started at every common
mode, and code 10 within 0.2 mV near either rail. The code-11 hysteresis at vdda/2 read
64.09 mV, where a fine ramp with a 15 mV lead read 63.33 mV. Every row still passed with
the figures read that way. The error was about 1 mV at tt and up to 3 mV at the crossings
(code 11 at ss, 105 C, 3.0 V with low rsil read 93.96 mV, and 90.92 mV after the fix), on
loops of 9 to 190 mV.

The benches now guard against it, and the leads cover the lag:

- The post fails any fine ramp that starts less than 1 mV before the trip point that it
  reads.
- The spans fit the widest loop of each code with room to spare (20, 40, 80 and 140 mV,
  where code 11 reaches 194 mV near a rail at the crossings). The old spans went to 250 mV.
- The fine ramps of codes 10 and 11 start 6 and 8 mV before the held coarse point and run
  longer at the same rate. The coarse lag is at most 3.9 mV (code 10) and 4.9 mV (code 11)
  at the corners that were checked.
- Code 00 decides within a few nanoseconds, so its coarse loop takes 1 us in place of
  5 us. That saves about a quarter of the offset, delay, decide and function transients.
  hyst_mid takes 2.5 us at code 00, the rate of a code-01 loop. It holds code 00 to 3 mV,
  and a slip that leaves about 10 mV of hysteresis at code 00 lags like code 01 on a 1 us
  loop, so the guard refused it (the planted fault pre2_x1_switch_on_c0 at ss_cold) where
  hys00 must read and fail it. On 2.5 us loops that slip, 7.5 to 12.5 mV at the five
  corners on the schematic, lagged by 1.3 to 1.5 mV, so its fine ramps still started
  3.5 mV or more before the trip point.

With these changes hyst_mid reads 62.85 mV at code 11 at tt (``signoff sim
signoff/radial_trip.toml hyst_mid --corner tt``, pre12 extracted), and code 00 reads
0.32 mV as before.

The fine ramps still lag a little at code 11. hyst_mid reads 62.85 mV with its fine ramps at
1.8 mV/us, and the model bench's codes deck reads 63.13 mV at 3.7 mV/us, on the same spans
and leads at tt. If the lag grows in proportion to the ramp rate, that is about 0.14 mV on
each edge at 1.8 mV/us, so code-11 widths read about 0.3 mV wide. A trip point read on a
ramp should move by under 0.05 mV, and we have not slowed the code-11 fine ramps to get
there, because it would add about 19 us to each code-11 case of the hysteresis benches for a
0.5% change in the width.

Fine-ramp lag at code 00
------------------------

The offset bench reads the code-00 loop at 0.1 V, vdda/2 and vdda - 0.1 V in one transient,
and each trip point should sit within 0.05 mV of where a standing input would flip out. We ran
its deck on mismatch sample 1 at tt (pre12 extracted) with the fine ramps at five rates. The
lag does not grow in proportion to the rate. Every trip point fits a fixed point plus a term
in the rate to the power 0.68 within 0.4 uV, close to the 2/3 power of a slow passage through
a fold. Halving the rate therefore removes only 38% of the lag, and a lag worked out from two
rates as if it were proportional comes out about 25% low. The worse edge at each common mode
lags by:

.. list-table::
   :header-rows: 1

   * - Fine ramp (mV/us)
     - 0.1 V (mV)
     - vdda/2 (mV)
     - vdda - 0.1 V (mV)
   * - 3.67
     - 0.151
     - 0.116
     - 0.137
   * - 1.83
     - 0.094
     - 0.072
     - 0.086
   * - 0.92
     - 0.059
     - 0.045
     - 0.053
   * - 0.58
     - 0.043
     - 0.033
     - 0.039
   * - 0.29
     - 0.027
     - 0.020
     - 0.025

The loop centres do not move with the rate (0.6827 to 0.6830 mV at vdda/2 over the five
rates), because the lags of the two edges cancel, and the offset rows read only centres. The
code-00 hysteresis at vdda/2 reads 0.23 mV at 0.58 mV/us, where the 3.67 mV/us ramps read
0.40 mV and a standing input would give about 0.17 mV.

We first ran the three common modes at 0.58 mV/us with time steps of up to 100 ns, which took
32 s of CPU time a sample against 23 s for the old deck at vdda/2 alone. Once pre1 had its
hand-over, 4 of the 60 samples at ss_cold stopped with "timestep too small" at ibias, at
different points of the schedule. Those four ran through with steps of up to 10 ns. CI could
not afford the slow ramps at 10 ns for 60 samples, so the offset deck now ramps at 3.5 mV/us
from its 3 mV lead (1 us a ramp) with steps of up to 10 ns. Its code-00 hysteresis then reads
0.40 mV on average at tt at vdda/2, and its three offset figures (mean +- 3 sigma) agreed with
those of 1.5 us ramps within 0.001 mV at tt and ss_cold.

The hyst_codes and decide benches ramp at 3.67 mV/us, for the same CPU reason. decide uses
only loop centres. The hyst_codes loops read up to about 0.3 mV wide at code 00 and about
0.6 mV wide at code 11. Code 11 has only been read at two rates, so the code-11 estimate
above may be low for the same reason.

hyst_mid now ramps at the pace of hyst_codes as well, to save CPU time. Its loops read
0.08 to 0.10 mV wider at code 00 and about 0.3 mV wider at code 11 than on the 3 us ramps,
and agree with the vdda/2 loops of hyst_codes within 0.0005 mV (``signoff sim
signoff/radial_trip.toml hyst_mid hyst_codes``, five corners, pre12 extracted with its
fingers merged).
