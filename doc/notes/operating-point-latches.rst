Operating point of the regenerative stages
==========================================

The whole circuit has three kinds of latch: pre2 at codes above 00, the output stage's
cross-coupled loads and the level shifters. Gmin stepping found no foothold on them and the
operating point failed at some common modes. A shunt on every node (rshunt) gives it one.
We started with 10 Gohm, which was not enough at ff_cold, where the operating point of the
fine code-00 ramp in hyst_mid and several in hyst_codes still failed. 1 Gohm converges at
every signoff corner. It draws at most 3.6 nA from a node, which moves no node of the
circuit by a measurable amount. Each deck also starts its ramps 20 mV or more away from the
trip point, so the latches have one state to settle in.

The signoff configuration also sets gmin to 0.1 nS and gives the operating point 1000
iterations (itl1, itl6), and the bench puts 1 pF on the ibias pin for its wiring. These were in
place when every corner first converged. They have not been shown to be needed one by one,
and their effect on the figures was not measured on its own.
