# Band DCO: sizing, extracted figures and simulation cost

The band stage replaces the first cut of the paper's stage, which could not cover 100 to 150 MHz at every corner. Its first sizes in cells/dco.param were chosen from schematic ring runs and then checked on the extracted layout, before the sizing tool exists. This note holds the figures that the range bench, the budget and the sizing tool start from. Every run named here prints its figures in build/review/RUN/figures.

## First sizes

The plan's first segments (nf 4 of 0.70 / 1.40 um input with 1.40 / 2.80 um enables) are too strong. At tt with 10 fF on every ring node, band 2 runs 4.03 times faster than band 0 at coarse and fine 0 (465.8 against 115.5 MHz), and band 0 spans only 1.85 (115.5 to 62.4 MHz), because the two disabled segments load the node as much as the base inverter does. The segments were narrowed to nf 2 of 0.42 / 0.84 um input with 0.84 / 1.68 um enables. The base inverter, the coarse pair of L 1.0 um fingers and the single-varactor fine unit are the plan's.

Schematic ring with 10 fF on every ring node and 100 fF on out, f in MHz at coarse and fine 0 and at the full coarse and fine code, with the supply current:

| Corner | Band 0 | Band 1 | Band 2 |
|---|---|---|---|
| tt | 164.0 (118 uA) to 74.6 (102 uA) | 233.6 (166 uA) to 106.3 (144 uA) | 303.0 (212 uA) to 138.3 (186 uA) |
| ss_hot | 130.7 (97 uA) to 59.2 (86 uA) | 185.9 (136 uA) to 84.1 (120 uA) | 241.0 (174 uA) to 109.4 (155 uA) |
| ff_cold | 207.3 (145 uA) to 95.0 (128 uA) | 296.3 (205 uA) to 135.8 (181 uA) | 385.1 (269 uA) to 177.0 (235 uA) |

Runs: `scripts/run_deck.sh benches/study/bands.sp final_CORNER_10f PROCESS TEMP WIRE=10f NETLIST=$PWD/build/netlist/dco.spice` at commit 4a91dfc. The plan's segments are the same run on cells/dco.param with nf_seg, wn_seg, wp_seg, wn_en and wp_en set to 4, 0.70, 1.40, 1.40 and 2.80 (run plan_segments_tt_10f).

Each band spans 2.2 on its own, band 1 starts 1.42 times above band 0 and band 2 1.30 times above band 1, so neighbouring bands overlap widely at every corner.

The slowest code at ff_cold reads 95.0 MHz at 10 fF a node, which is the issue's limit for the extracted ring and not the plan's aim of 90 MHz (R18). A coarse unit of three fingers was tried first. It put the slowest ff_cold code at 70.0 MHz at 10 fF (run `bands_ff_cold_10f` at commit 4058f4e), but on its extracted layout the fastest code at ss_hot ran only 139.9 MHz, under the 150 MHz of range_high (benches/study/ends.sp on the extraction of commit ff3066a). The pair was kept, because the drawn layout carries about 24 fF a node and the extracted ring sits well inside both range rows. A layout that reaches 10 fF a node would put the slowest ff_cold code at the range_low limit, so the sizing step must grow the coarse bank together with the drive band, not on its own.

## Extracted dco

The layout is one column a stage with the ring node as a spine down its middle, five columns side by side (x0, x4, x1, x3, x2) so that no ring connection spans more than two columns, and a p+ guard ring. `make study` extracts dco with `signoff extract` and runs benches/study on the extracted netlist. All figures in this section are from `make study` at commit 471e7a7 unless a run is named.

| Figure | Value |
|---|---|
| dco area (signoff lvs) | 3,326.9 um2 (dcde 524.6 um2) |
| devices, resistors, capacitors | 1,012, 8,167, 6,908 |
| resistors on vdd and vss | 4,519, of which 1,669 are over 1 Mohm |
| wiring on n0, n1, n2, n3, n4 | 24.26, 24.61, 24.90, 23.16, 25.13 fF |
| wiring, all nets | 557.55 fF, equal to signoff's dco.wiring_fF of the same layout (`signoff run signoff/dco.toml --only pex`) |

The wiring misses the 15 fF aim by 8.2 to 10.1 fF. Split by the net at the other end (`tclsh scripts/wiring.tcl -by n1 build/extracted/dco.spice` at commit 4a91dfc), n1 carries 9.80 fF to vss, 5.6 fF to the 31 coarse bank nodes of its stage (about 0.18 fF each, the unnamed net_* pieces), 2.76 fF to the other ring nodes, 1.89 fF to vdd, 1.17 fF to the fine bank nodes, 1.08 fF to the fine controls, 0.92 fF to the coarse controls and 0.53 fF to the band lines. The vss share sits on the ring poly of the coarse bank, which runs over field between the unit rows and in the gaps between the bit groups, and the bank share on the m2 strap of every coarse unit, which crosses its ring gates. Both grow with the number of coarse fingers.

Ring frequency at the end codes (MHz), extracted against schematic without wiring (`benches/study/ends.sp`, 50 ps step):

| Corner | Fastest, extracted | Fastest, schematic | Slowest, extracted | Slowest, schematic |
|---|---|---|---|---|
| tt | 233.5 | 340.9 | 63.2 | 78.6 |
| ss_hot | 183.8 | 270.8 | 49.8 | 62.2 |
| ff_cold | 296.8 | 433.0 | 80.3 | 100.0 |

The fastest code at ss_hot holds 160 MHz with 14.9% to spare and the slowest code at ff_cold sits 14.7 MHz under 95 MHz. Note that the schematic without wiring misses range_low at ff_cold by 0.01 MHz, which is R18's case. At tt band 0 tops out at 127.4 MHz with 105.2 uA and band 1 at 180.8 MHz with 146.4 uA (run band_tops_tt), so 125 MHz lies in band 0, near its fast end.

Settling at the fastest code, one 200 ns run a corner (`benches/study/settle.sp`):

| Corner | Period 1 | Period 2 | Period 20 | Period 1 against 20 | Period 2 against 20 |
|---|---|---|---|---|---|
| tt | 4,279.9 ps | 4,282.0 ps | 4,282.2 ps | -0.053% | -0.0035% |
| ss_hot | 5,436.3 ps | 5,439.5 ps | 5,439.5 ps | -0.058% | -0.0006% |
| ff_cold | 3,367.9 ps | 3,369.9 ps | 3,369.8 ps | -0.057% | +0.0030% |

The first period after the `.ic` start is 0.05 to 0.06% short at every corner, against 6 ppm on the schematic ring of the plan, so the range bench must throw away the first period and measure from the second rising crossing on. From the second period on, every corner agrees with period 20 within 0.02%.

## Tap contacts

Substrate and well taps carry a contact every tap_pitch. The ring at tt, code 0, 30 ns at a 50 ps step (`scripts/tap_pitch.sh 3.0 1.5 0.51` at commit 330a8d8):

| tap_pitch | Resistors | f (MHz) | against 0.51 um |
|---|---|---|---|
| 0.51 um (a contact at every pitch) | 13,589 | 233.582 | |
| 1.5 um | 9,651 | 233.565 | -0.007% |
| 3.0 um | 8,166 | 233.534 | -0.021% |
| 6.0 um | 6,967 | 233.516 | -0.028% |

The 6.0 um row is from `scripts/tap_pitch.sh 3.0 6.0` at commit 4a91dfc, which gave the same 233.534 MHz for 3.0 um. Both pitches hold the 0.1% allowed. tap_pitch stays at 3.0 um, because the 6.0 um pitch saves only about 11% of the simulation time (75.4 against 84.5 CPU s, both runs at once) and leaves twice the length of tap diffusion between two contacts. Before the sources were moved off the tap rows onto their own metal straps, the same comparison at commit a7ea4ec read 221.004 against 225.876 MHz, 2.2% apart, because source current then ran along the li of the tap rows.

## Simulation cost

CPU seconds of one ngspice run at tt, fastest code, alone on the machine (`scripts/run_deck.sh benches/study/cost.sp ...` at commit 471e7a7), and the cost per simulated ns from a 10 ns and a 30 ns run, which takes the model load and the operating point out:

| Netlist | Step | 10 ns | 30 ns | CPU s per ns |
|---|---|---|---|---|
| extracted | 50 ps | 37.0 | 89.4 | 2.62 |
| extracted | 20 ps | 61.5 | 154.6 | 4.66 |
| extracted, tap islands (commit 5d2c2d8) | 50 ps | 25.86 | 57.92 | 1.60 |
| the same, rail resistors over 100 kohm left out | 50 ps | 23.24 | 45.02 | 1.09 |
| extracted, vdd and vss resistors shorted | 50 ps | 23.7 | 32.8 | 0.45 |
| extracted, every resistor shorted | 50 ps | 17.9 | 30.3 | 0.62 |
| schematic | 50 ps | 11.7 | 17.7 | 0.30 |

The shorted copies are written by `tclsh scripts/drop_resistors.tcl build/extracted/dco.spice OUT 'vdd|vss'` (or with no third argument for every resistor). The copy without the large rail resistors is written by `awk '!(/^R/ && $2 ~ /^(vdd|vss)__/ && $4+0 > 1e5)'`, which leaves out 961 of them. The 20 ps and 50 ps steps give 233.675 and 233.534 MHz, 0.06% apart. The tap islands give 233.591 MHz and the copy without the large resistors 233.556 MHz.

The supply network carries most of the cost. Shorting the 4,519 rail resistors of commit 471e7a7 takes the cost from 2.62 to 0.45 s per ns while f moves by 2.9% (240.4 against 233.5 MHz). Magic's own extraction of the rails holds resistors of at most about 1 kohm. The values up to 1e14 ohm appear when signoff reduces the extracted network, and loops in the rails (tap diffusion, well and metal in parallel) turn into dense meshes there. Cutting the loops of the outer n-tap took the vdd resistors from 4,376 to 2,367 (commit c227718).

Every tap row, outer n-tap and the guard ring are now cut into one diffusion island per contact. A contact under a metal rail has its own li pad and mcon, and the p-tap rows between the banks, which have no rail over them, join their islands with one li line to the mcon on the vss edge. The port-side sources reach the rails through their own mcons, and the foot's vss bridge lands on one via1 area a side. This takes the rail resistors to 1,469 on vdd and 1,370 on vss, and the cost to 1.60 s per ns, which still misses the 0.7 s target by a factor of 2.3.

In the raw network of that layout (rc/flat.spice of the extraction), the metal, li and contacts of vdd form a tree, and those of vss keep seven loops: the closed m1 of the guard ring, the column rails up to its top side and the m4 straps to the foot. About 110 loops are left on each rail, and they run through the wells. Magic extracts the n-well and the p-well as resistive layers (950 and 4,400 ohm per square), so every tap contact closes a loop between its well and the rail metal. These loops stay for as long as tap_pitch sets the number of contacts. In the n-well strips that two mirrored columns share, every n-tap contact joins the same two well nodes. The reduction turns them into four hubs of 72 to 84 resistors, most of them over 1 Mohm. Leaving out the rail resistors over 100 kohm brings the cost from 1.60 to 1.09 s per ns, so that fill accounts for about a third of the cost, and the rest follows from the number of rail nodes.

At 2.62 s per ns, the range bench's 60 ns a corner costs about 8 CPU minutes for three corners, and the chain and fine benches of the plan's budget would take about 30 and 18 CPU minutes a corner, far over the 40 minutes that signoff has in CI. The budget is recomputed with the range bench (issue 9).
