Gain of pre1 across the input range
===================================

In the first release each current switch of pre1 handed its pair's tail to the fold nodes
when the input common mode turned that pair off. That kept each rsil load at 50 uA, but the
first stage then ran on one pair near either rail, so A1 = (g_mn + g_mp) R_L fell to a
little under half. Code 11 read 62.8 mV at vdda/2, 145 mV at 0.1 V and 109 mV at
vdda - 0.1 V at tt, a spread of 2.3.

Hand-over
---------

Now each switch hands the tail to the pair that stays on. Near 0 V the NMOS switch (XMNSA,
XMNSB) drains into a PMOS diode (XMPH), which adds twice the NMOS tail to the PMOS tail
through XMPK, so the PMOS pair runs on 120 uA. Near vdda the PMOS switch drains into an NMOS
diode (XMNH), which adds the PMOS tail to the NMOS tail through XMNK, so the NMOS pair runs on
80 uA.

The ratios come from a g_m(I) sweep of each pair at the rail where it works alone
(``benches/gm_pairs.sp``, run by ``make input-sweep``, record in runs/input-sweep). The
pairs sit in moderate inversion, so a 1:1 hand-over near 0 V leaves the PMOS pair 1.50 times
short of both pairs at 40 uA. With 3x it is 1.19 short, and the NMOS pair with 2x near vdda
is 1.15 short (tt). Over the five corners these read 1.18 to 1.22 and 1.15 to 1.18, because
the hand-over is a current ratio.

Level plan
----------

The extra tail current must not reach the loads, or o1 leaves the window between pre2's
floor and the cascode ceiling (design review R1). Near 0 V the PMOS drains carry 60 uA each
where they carried 20 uA, and the NMOS drains nothing where they took 20 uA from each fold
node. Extra sinks on ga and gb (XMNXA, XMNXB, 80 uA each, mirrored from the hand-over
through XMPX and XMNXD) and extra fold sources on fa and fb (XMPYA, XMPYB, 20 uA each)
cancel both, so every load stays at 50 uA. The sinks then total 130 uA a side, which keeps
them above the 120 uA PMOS tail, so the pair can still steer its whole tail to one side
(design review R2). Near vdda the same sources give 40 uA each, fed by XMNY from the PMOS
hand-over. Because every extra current is a fixed multiple of the current in the switch, the
loads stay at 50 uA through the transition as well. In a DC sweep of the common mode on
pre12 alone at the five corners, run while sizing, each load carried 48 to 57 uA and o1
moved by under 0.06 V.

All of this current flows only near the rails. The supply current is 463 uA at vdda/2,
660 uA at 0.1 V and 583 uA at vdda - 0.1 V at tt (make input-sweep, pre12 extracted). At the
slow corners, where the supply is 3.0 V, the PMOS switch already takes part of the tail at
vdda/2, so the hand-over runs there too and the current is 546 uA at ss_hot. The iq row is
held at tt only.

Saturation margins
------------------

The first sizes failed the margins bench at ss, 105 C, 3.0 V with low rsil. The cascodes now
carry up to 120 uA (PMOS, near 0 V) and 70 uA (NMOS, near 0 V) where they carried 80 and
30 uA, so their gate-source voltage rose and took drain voltage from the sources and sinks
below them:

- The extra fold sources, first drawn 2.4 um long for matching, were 32 mV into triode near
  vdda. They are now 1.2 um long, the length of the other fold sources.
- The folding sinks had 35 mV near 0 V. ncas is now about 0.1 V higher (XRN3 in the bias
  block from 29 um to 48 um), which pre3's cascode and the replica can spare.
- The folding sources had 79 mV near 0 V. Lowering pcas would have cost the PMOS reference
  cascode XMPC0 its margin at the fast corners, so the PMOS cascodes of pre1 went from 16 um
  to 24 um wide instead.

With these changes the least margin over the four analog crossings is 101 mV (the sinks, ss,
105 C, low rsil, common mode 0 V), on the schematic, where it was 116 mV before the
hand-over.
