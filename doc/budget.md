# Band DCO: sizing, extracted figures and simulation cost

The band stage replaces the first cut of the paper's stage, which could not cover 100 to 150 MHz at every corner. Its first sizes are set by hand in cells/dco.param from schematic ring runs, before the sizing tool exists. This note holds the figures that the later benches and the sizing tool start from, each with the command and commit that made it.

## First sizes

The plan's first segments (nf 4 of 0.70 / 1.40 um input with 1.40 / 2.80 um enables) put band 2 at 4.0 times the frequency of band 0 at code 0 and left each band a span of only 1.85, because their off-state load is as large as the base inverter's. We halved the segment fingers and narrowed them to nf 2 of 0.42 / 0.84 um input with 0.84 / 1.68 um enables. With the plan's coarse unit (a pair of L 1.0 um fingers) the slowest code at ff_cold then stood at 95.0 MHz with 10 fF of wiring a node, so a better layout would break range_low (R18). A coarse unit of three fingers brings it to 70.0 MHz and keeps 196 MHz at the fastest code at ss_hot.

Schematic ring, 10 fF on every ring node and 100 fF on out (`scripts/run_deck.sh benches/study/bands.sp bands_CORNER_10f PROCESS TEMP WIRE=10f` at commit 4058f4e). Each cell gives f in MHz at coarse and fine 0 and at the full coarse and fine code, and the supply current in uA:

| Corner | Band 0 | Band 1 | Band 2 |
|---|---|---|---|
| tt | 133.0 (114 uA) to 55.0 (99 uA) | 189.3 (159 uA) to 78.4 (140 uA) | 245.7 (202 uA) to 101.9 (181 uA) |
| ss_hot | 106.4 (93 uA) to 43.7 (84 uA) | 151.2 (130 uA) to 62.1 (117 uA) | 196.1 (167 uA) to 80.8 (150 uA) |
| ff_cold | 167.9 (141 uA) to 70.0 (124 uA) | 239.8 (202 uA) to 100.1 (175 uA) | 311.8 (261 uA) to 130.5 (228 uA) |

Each band spans 2.4 on its own, and band 1 starts 1.42 times above band 0 and band 2 1.30 times above band 1, so neighbouring bands overlap widely at every corner. At tt 125 MHz lies in all three bands, and band 0 holds it near 112 uA.
