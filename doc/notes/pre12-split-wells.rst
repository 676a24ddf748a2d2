pre12 PMOS wells left apart
===========================

The first pre12 drawing failed LVS with 27 PMOS devices in the layout against 21 in the
schematic, and 13 nets too many. Each PMOS PCell sat in its own small NWell, so Magic gave
every device its own bulk net and could not merge the parallel parts of one device. The
layout script picked a row's kind from its first element to decide where the shared NWell
goes, and the first element of every row is a tap, so no row counted as PMOS and the shared
NWell was never drawn. We now keep each row's kind apart from its elements. One NWell covers
all three PMOS rows, and the cell matched on the next extraction
(`signoff extract signoff/pre12.toml pre12`).
