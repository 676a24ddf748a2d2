Gain of pre1 across the input range
===================================

In the first release each current switch of pre1 handed its pair's tail to the fold nodes
when the input common mode turned that pair off. That kept each rsil load at 50 uA, but the
first stage then ran on one pair near either rail, so A1 = (g_mn + g_mp) R_L fell to a
little under half. Code 11 read 62.8 mV at vdda/2, 145 mV at 0.1 V and 109 mV at
vdda - 0.1 V at tt, a spread of 2.3.

Boost
-----

Each switch still hands its tail to the fold nodes where its pair drew it: the NMOS switch
(XMNSA, XMNSB) drains into fa and fb, the PMOS switch (XMPSA, XMPSB) into ga and gb. One more
leg of each switch drains into a diode instead, XMNSR (a quarter of the NMOS switch) into XMPH
at hn, and XMPSR (an eighth of the PMOS switch) into XMNH at hp. Each diode sets a boost of
six times its current on the tail of the pair that stays on. Near 0 V XMPK adds about 32 uA
to the PMOS tail of 32 uA, and near vdda XMNK adds about 24 uA to the NMOS tail of 24 uA.

The pairs are short and wide, so that small tails give the gain and a small boost restores
it: the NMOS pair 64u/0.6u (g_m/I_D about 26 at tt), the PMOS pair 128u/0.5u (about 20). The
two pairs then have about the same g_m. The ratios come from a g_m(I) sweep of each pair at
the rail where it works alone (``benches/gm_pairs.sp``, run by ``make input-sweep``, record
in runs/input-sweep). With its boost, the PMOS pair alone near 0 V is 1.16 to 1.24 times short
of both pairs on their own tails, and the NMOS pair alone near vdda 1.20 to 1.22, over the
five corners. A plain hand-over of the NMOS tail to the PMOS pair would leave it 1.27 to 1.36
short.

Level plan
----------

The boost must not reach the loads, or o1 leaves the window between pre2's floor and the
cascode ceiling (design review R1). Near 0 V each PMOS drain carries half the boost more,
and the hn leg no longer draws its share from the fold nodes. Extra sinks on ga and gb
(XMNXA, XMNXB, mirrored from hn through XMPX and XMNXD) take back (hn + boost)/2 a side.
Near vdda extra fold sources on fa and fb (XMPYA, XMPYB, fed from hp through XMNY and XMPYD)
give back (hp + boost)/2 a side. Every extra current is a fixed multiple of the current in
the switch, so the loads stay at 50 uA through the transition as well. In an operating point
of the whole circuit at tt on the schematic, x1's diode carried 103.6 uA at 0.1 V,
102.2 uA at vdda/2 and 100.8 uA at vdda - 0.1 V.

The folding sinks carry 46 uA, 30 uA over the PMOS half tail, so a side can swing 30 uA
before its NMOS cascode cuts off (design review R2). Near 0 V the extra sinks keep that
margin, since they grow with the boost.

All of the extra current flows only near the rails. It is the boost and the two diode legs,
about 40 uA near 0 V and 30 uA near vdda, while the smaller tails take 24 uA off mid-range
(design note "Supply current across the input range").

Saturation margins
------------------

The first hand-over, with its cascodes at up to 120 uA, failed the margins bench at ss,
105 C, 3.0 V with low rsil. Two of its mends stay: ncas sits about 0.1 V higher (XRN3 in the
bias block 48 um long where it was 29 um), and the PMOS cascodes of pre1 are 24 um wide
where they were 16 um. With the smaller boosts, the least margin of pre1's devices over the
four analog crossings is 164 mV (a folding sink, ss, 105 C, low rsil, common mode 0 V), where
the first hand-over left 101 mV (make crossings, runs/crossings, pre12 on its schematic).
