Saturation margins at both ends of the input range
==================================================

The margins bench (benches/margins.sp) holds the whole circuit at code 00 with the input
common mode at 0 V and then at vdda, and prints V_DS - V_DSAT of every source, sink, cascode
and tail that must stay saturated. The input pairs and current switches are left out,
because one side of each is steered off by design. On the first sizes it found two devices
under 0.1 V.

- The 100 uA folding sources of pre1 (XMPFA, XMPFB) had 10 mV at ff_hot, 39 mV at ss_hot and
  60 mV at tt. Their cascode gate pcas sat too high, so the cascode left too little drain
  voltage to the sources. We lengthened the bias block's pcas resistor (XRP2, 29 um to 72 um)
  to pull pcas down. Because that also drags psw down, XRP1 went from 57 um to 66 um to keep
  psw, the handover point of pre1's PMOS pair, about half way up the supply. A lower psw
  leaves more room for pre1's PMOS tail at input common mode vdda, where it had 91 mV at
  ss_hot with low rsil.
- pre2's tail had 99 mV at ss, -40 C with low rsil, because o1 sits lowest there. x1 went from
  8 um to 6 um wide, which lifts o1 by its overdrive.

With both changes the least margin over the five signoff corners and the four analog
crossings was 116.9 mV on the schematic. With the final sizes and bias the crossings run reads 116.4 mV (ss, 105 C, low rsil). The crossings run (make crossings, margins rows in
runs/crossings/margins.txt) records the present figures, and the row margins_crossing of the
crossings configuration holds them to 0.1 V.
