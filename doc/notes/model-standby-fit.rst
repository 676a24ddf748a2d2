Standby current of the model's fit
==================================

The model draws istandby from vdda while en is low, and the model bench fits it on the
transistors at each corner. The first fit ran a deck of its own: node 0 as the vdda rail, the
core's vdda pin through an ammeter that the shunts bypass, and DC sweeps of every source from
0 V at 1e12 and 1e13 ohm of rshunt, extrapolated to no shunts as a share that falls as 1/R. It
read within 2.6% of runs without shunts where those converged.

In the signoff run it failed on the circuit of the pre1_rsil_half_length fault ("Transient op
failed, timestep too small"), so the model bench ended in an error, and signoff does not count
an error as a caught fault. Why that circuit stalled the deck was not traced.

The model bench now runs the standby bench's own deck (``benches/standby.sp``) and takes its
``standby_ua``, the core's draw from vdda and vddl with en low and the bias source off, read
at the core's ground pin past 1e13 ohm shunts. That deck converged at every corner on the
circuit and on the faulted one, and the model's figure is then the same as the standby row's.
