Bench supply at power-on, and what "trouble with node ibias" means
===================================================================

Every "timestep too small ... trouble with node ibias" so far named ibias because of where
ibias sits in ngspice's list of unknowns, not because anything went wrong there. Two
different stops carried that message. The first, at power-on, came from the bench supply
and is fixed in ``benches/supply.spice``. The second comes at the default tolerances, and
no change to the bench removes it, so the [spice] tolerances stay as they were.

The named node
--------------

ngspice numbers nodes in the order that the flattened deck names them. supply.spice comes
first, so vdda, vddl and ibias are unknowns 1 to 3. With ``set ngdebug`` the stopping runs
print "non-convergence, node ibias is nan": the Newton solution had gone to NaN everywhere,
and ngspice names the first unknown that failed. In a copy of a stopping deck with the
supply lines moved after ``xdut``, the same stop named ``out``. With the supply below, the
stops at the default tolerances name ``vdda``, which is now the first node after the two
source nodes.

To see where a failing time point goes wrong, each node of the deck got a probe (a
Verilog-A device with no current that prints its voltage at every evaluation). On 7 stops
at the default tolerances (offset, samples 1 to 8 at tt and ss_cold), the time point was
always a full 10 ns step. In 6 of them the iteration ran away first in the output stage
(o4p, o4n, nd, nq) as it regenerated at a trip. In the stop at 0.37 us it ran away first in
pre1's fold and hand-over nodes as the tails came up. ibias was never the first node to
move. The iterates went past 100 V within 5 iterations and reached about 1e15 V, and then
the hv PMOS model returned NaN. The kit's PSP103 has no voltage limiting, and ngspice 45
runs at least 100 iterations per time point whatever itl4 says. ngspice then starts every
shorter step from the last iterate, so each retry began from NaN, down to a 1e-20 s step.

Power-on stop: fixed in the bench supply
----------------------------------------

On the merged pre12 netlist the current tolerances also stop: 5 of 30 offset samples at
ss_cold stopped at t = 1e-11 s ("trouble with node vdda#branch"), so the offset rows at
ss_cold were not measured. The decks that start from uic put the ideal 3.0 V supply on a
circuit at 0 V at t = 0. The solver took a first step of 1e-11 s and then cut the second to
1.4e-14 s. There the iteration cycled with period 2 (38 mV at psw, 3 mV at inp and inn, no
NaN) for 100 iterations at every shorter step. Whether a sample stops here depends on tiny
details: rshunt 1e8, 1e9 or 1e10 stopped sample 3, while 1e7, 1e12 and no rshunt ran. A
1 ns ramp on vdda removed the stop in all 3 samples tried.

Each bench supply of a deck that powers on from uic (offset, hyst_mid and the model's codes
deck, ``benches/supply_power_on.spice``) is now a source with 0.1 ohm of output resistance
and 100 nF at the pin.
In an operating point it is the plain source, less under 50 uV at iq. Under uic the pins
start at 0 V with everything else and come up in about 10 ns, long before the 2 us power-on
lead of the offset deck. The bias source still feeds ibias from the vdda pin. The start-up
bench has its own supply lines (a 1 us ramp), so its figure is unchanged.

Results with the signoff tolerances (``reltol=1e-4 vntol=1e-5 chgtol=1e-15``), pre12 merged.
"old" is the previous supply.spice.

- ``signoff sim signoff/radial_trip.toml offset --corner tt,ss_cold -j 2``: old, 5 of 60
  stop; new, 0 of 60. Where both ran (55 samples), no figure moved by more than 0.0005 mV.
  offset, offset_low and offset_high read -7.6947 mV (ss_cold), -8.4632 and -9.6699 mV
  (tt) with the new supply. Old reads the same at tt and could not read ss_cold.
- delay, decide, hyst_mid and function at tt, ff_cold and ss_cold: 0 stops either way.
  delay reads 9.1826, 8.0404 and 8.6472 ns (old 9.1825, 8.0404, 8.6473), and hys11 at
  ss_cold 56.0342 mV (old 56.0323). All other figures are the same.
- pre12_hyst (signoff/pre12.toml): trip11 68.753, 66.410 and 73.896 mV, within 0.001 mV of
  the old supply.
- CPU time is unchanged: 13.6 s a completed offset run against 13.7 s, and 660 s for the
  12 runs of the other four benches either way.

Default tolerances: not robust, and not a bench matter
------------------------------------------------------

At ngspice's default tolerances the step control keeps 10 ns steps right up to each trip,
where the signoff tolerances go down to 0.01 to 0.1 ns. Newton must then jump a
regeneration in one step, and when it fails the NaN makes the failure fatal. That holds
with any bench source. With the new supply, offset samples 1 to 8 at tt and ss_cold stop
in 6 of 16 runs at the defaults: 4 at 0.37 us, 2 at trips. In the same 16 runs, reltol 3e-4
stopped 3, reltol 1e-4 with chgtol 1e-14 stopped 2, and reltol 1e-3 with chgtol 1e-16
stopped 1. Earlier, without the new supply, hyst_mid stopped at ff_cold at the defaults, and
trtol 1 stopped 2 of 16. The saving at the defaults is also smaller than it looked. An
offset run takes 7.0 s against 14.7 s, but delay, decide, hyst_mid and function at tt take
187 s against 229 s. The defaults also read the delay 0.25 ns short (8.93 against 9.18 ns
at tt). Using the defaults would need a step ceiling near each regeneration in the decks,
or a model with voltage limiting.

The decks that start from an operating point keep the ideal sources of
``benches/supply.spice``. With the pins' network in every deck, the model bench's chain read
its two poles at 57.6 MHz in place of 67.6 MHz at ff_hot and 65.0 in place of 82.8 MHz at
ff_cold, and the model's delay error moved from 10.3 to 1.0% and from 7.9 to 9.7% there. The
chain's small-signal response is taken at d = 0, where the output stage sits at its own
decision point, and at the fast corners it moved with any small change of the supplies (a
capacitor on vddl alone moved it, 0.1 ohm alone did not). With the ideal sources back in
that deck the poles read 67.4 and 82.6 MHz and the delay error 10.4 and 8.0%
(``signoff sim signoff/radial_trip.toml model --corner ff_hot,ff_cold``).
