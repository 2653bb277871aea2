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

## Device constants

`make fit` runs `bin/murex-tune characterise` at tt, ss_hot and ff_cold and then `bin/murex-tune fit`, on the sizes of cells/dco.param. The three runs and the fit took 17.1 CPU s in all (15.7 s user, 1.4 s sys, at commit 21bc308), against the 2 CPU minutes allowed, and most of it is the model load of each ngspice run.

| Figure | tt | ss_hot | ff_cold | Plan |
|---|---|---|---|---|
| fine unit on / off load (fF) | 0.862 / 0.376 | 0.866 / 0.370 | 0.866 / 0.384 | |
| fine unit r | 2.29 | 2.34 | 2.26 | |
| dC_u, one fine unit (fF) | 0.485 | 0.496 | 0.482 | 0.485 at tt (R20) |
| coarse finger on / off load (fF) | 2.255 / 0.687 | 2.291 / 0.685 | 2.239 / 0.694 | |
| coarse unit r | 3.28 | 3.35 | 3.23 | 3.1 to 4.1 for the first plan's units (R6) |
| id_base_ua | 178.6 | 142.9 | 226.8 | |
| id_segment_ua | 70.0 | 54.9 | 91.2 | |
| segment drive ratio | 0.392 | 0.384 | 0.402 | 1.72 for the plan's first segments |
| disabled segment on its output / input (fF) | 4.81 / 3.42 | 5.28 / 3.52 | 4.51 / 3.44 | |
| Cox (fF/um2) | 7.645 | 7.573 | 7.700 | 8.325 from toxe |
| overlap, one edge (fF/um) | 0.247 | 0.239 | 0.256 | 0.249 from cgso and cf |
| nfet_01v8_lvt Ron x W (ohm um) | 2,298 | 3,311 | 1,641 | |
| nfet_03v3_nvt Ron x W (ohm um) | 1,990 | 3,043 | 1,329 | |
| nfet_03v3_nvt at 0 V gate, W 1 um (kohm) | 15.0 | 15.4 | 13.1 | 7.7 to 80 |

The coarse unit's r is that of one finger, fitted over units of 2 and 8 fingers, and the unit grows by the finger with no fixed part because it is drawn as repeated pairs. The segments are the narrowed ones of First sizes, so one segment adds 0.38 to 0.40 of the base drive, and band 2 adds 0.77 to 0.80.

Cox is taken in inversion at vpp, which is what the varactor reaches. It lies 8.2% under eps_ox / toxe at tt, because BSIM4's capMod 2 puts the inversion charge a little below the oxide. The issue's 5% test of it is therefore listed as a known miss (tests/misses.txt).

Each kind of figure was compared with a second simulation at tt (tests/second.test, at commit a46a143). The fine unit's loads match the settled charge of a 200 ps gate ramp to 0.01%, the 16-finger coarse unit matches eight cunit instances to 0.02%, and 16 fingers carry 12.5% less on-minus-off charge than one 6.72 um device in both the fit and the simulation (R18). The segment drive matches the base inverter's current with and without one segment to 0.01%, the inverter input matches a transient along the switching path to 0.02%, and Ron matches an RC decay within 1.7%. A disabled segment's input and output loads, each with its coupling term, read 1.6% and 2.7% above the same transient (second-segment-off in tests/second.test, at commit 2b3e072). The .ac path sets the segment's floating inner nodes to their DC levels at every bias, which a 1 ns edge may not leave them time to reach. That cause has not been tested.

The coarse unit does not settle within an edge. At the end of a gate ramp, sixteen coarse fingers have taken 77% of their settled on-charge after 200 ps, 91% after 500 ps and 95% after 1 ns, because each pair's 0.42 um switch cannot hold its bank node while the channel fills. The fine unit, with its 2 um switch, takes 99% in 200 ps, and the off states about 99%. The ring's own edges are slow. On the schematic ring at tt in band 0 with 24 fF on every ring node, n1 rises in 1.00 ns and falls in 0.80 ns (10 to 90%) at 142.1 MHz with every code 0, and in 1.55 and 1.23 ns at 95.0 MHz with c4 on (`scripts/run_deck.sh benches/study/edge.sp edge_tt_24f tt 27 WIRE=24f NETLIST=$PWD/build/netlist/dco.spice` at commit 3494ff5). The charge-equivalent on-load therefore overstates the coarse bank's load by about 5% at the end of such an edge. The share at the middle of the edge, where the delay is measured, has not been measured. The sizing step must either widen w_csw or count the lag (tests/cases/second/coarse.sp run with ngspice at commit 21bc308, once as committed and once each with the ramp and its integration window set to 500 and 1000 ps).

## Extracted dco

The layout is one column a stage with the ring node as a spine down its middle, five columns side by side (x0, x4, x1, x3, x2) so that no ring connection spans more than two columns, and a p+ guard ring. Every tap row, outer n-tap and the guard ring is cut into one diffusion island per contact, each on its own li pad and mcon. `make study` extracts dco with `signoff extract` and runs benches/study on the extracted netlist. All figures in this section are from `make study` at commit c118ccc unless a run is named.

| Figure | Value |
|---|---|
| dco area (signoff lvs) | 3,326.9 um2 (dcde 517.6 um2) |
| devices, resistors, capacitors | 1,012, 6,517, 6,934 |
| wiring on n0, n1, n2, n3, n4 | 24.19, 24.54, 24.82, 23.06, 25.05 fF |
| wiring, all nets | 554.01 fF, equal to signoff's dco.wiring_fF of the same layout (`signoff run signoff/dco.toml --only lvs,pex`) |

The wiring misses the 15 fF aim by 8.1 to 10.1 fF. Split by the net at the other end (`tclsh scripts/wiring.tcl -by n1 build/extracted/dco.spice`, here at commit 4a91dfc, whose ring wiring differs by less than 0.1 fF a node), n1 carries 9.80 fF to vss, 5.6 fF to the 31 coarse bank nodes of its stage (about 0.18 fF each, the unnamed net_* pieces), 2.76 fF to the other ring nodes, 1.89 fF to vdd, 1.17 fF to the fine bank nodes, 1.08 fF to the fine controls, 0.92 fF to the coarse controls and 0.53 fF to the band lines. The vss share sits on the ring poly of the coarse bank, which runs over field between the unit rows and in the gaps between the bit groups, and the bank share on the m2 strap of every coarse unit, which crosses its ring gates. Both grow with the number of coarse fingers.

Ring frequency at the end codes (MHz), extracted against schematic without wiring (`benches/study/ends.sp`, 50 ps step):

| Corner | Fastest, extracted | Fastest, schematic | Slowest, extracted | Slowest, schematic |
|---|---|---|---|---|
| tt | 233.6 | 340.9 | 63.2 | 78.6 |
| ss_hot | 183.9 | 270.8 | 49.9 | 62.2 |
| ff_cold | 296.8 | 433.0 | 80.3 | 100.0 |

The fastest code at ss_hot holds 160 MHz with 14.9% to spare and the slowest code at ff_cold sits 14.7 MHz under 95 MHz. Note that the schematic without wiring misses range_low at ff_cold by 0.01 MHz, which is R18's case. At tt band 0 tops out at 127.4 MHz with 105.2 uA and band 1 at 180.8 MHz with 148.1 uA (run band_tops_tt), so 125 MHz lies in band 0, near its fast end.

Settling at the fastest code, one 200 ns run a corner (`benches/study/settle.sp`):

| Corner | Period 1 | Period 2 | Period 20 | Period 1 against 20 | Period 2 against 20 |
|---|---|---|---|---|---|
| tt | 4,279.4 ps | 4,281.0 ps | 4,281.0 ps | -0.038% | -0.00002% |
| ss_hot | 5,435.0 ps | 5,437.6 ps | 5,437.6 ps | -0.048% | +0.0004% |
| ff_cold | 3,367.9 ps | 3,369.4 ps | 3,369.3 ps | -0.041% | +0.0018% |

The first period after the `.ic` start is 0.04 to 0.05% short at every corner, against 6 ppm on the schematic ring of the plan, so the range bench must throw away the first period and measure from the second rising crossing on. From the second period on, every corner agrees with period 20 within 0.002%.

## Tap contacts

Substrate and well taps carry a contact every tap_pitch. The ring at tt, code 0, 30 ns at a 50 ps step (`scripts/tap_pitch.sh 3.0` and `scripts/tap_pitch.sh 0.51` at commit c118ccc). At 0.51 um the islands do not fit and every tap is drawn as one strip with a contact at every pitch.

| tap_pitch | Resistors | f (MHz) | against 0.51 um |
|---|---|---|---|
| 0.51 um | 11,482 | 233.672 | |
| 3.0 um | 6,517 | 233.591 | -0.035% |

tap_pitch stays at 3.0 um, within the 0.1% allowed. At commit 25e019f the same pair reads 233.572 against 233.657 MHz (-0.036%). On the layout before the islands (commit 4a91dfc), 6.0 um read -0.028% against 0.51 um and saved about 11% of the simulation time against 3.0 um, but it leaves twice the length of tap diffusion between two contacts, so it was not taken. Before the sources were moved off the tap rows onto their own metal straps, the same comparison at commit a7ea4ec read 221.004 against 225.876 MHz, 2.2% apart, because source current then ran along the li of the tap rows.

## Simulation cost

CPU seconds of one ngspice run at tt, fastest code, with nothing else running (`scripts/run_deck.sh benches/study/cost.sp NAME tt 27 STEP=... STOP=... NETLIST=$PWD/build/extracted/dco.spice`), and the cost per simulated ns from a 10 ns and a 30 ns run, which takes the model load and the operating point out:

| Netlist | Commit | Step | 10 ns | 30 ns | CPU s per ns |
|---|---|---|---|---|---|
| extracted, tap islands | c118ccc | 50 ps | 24.2 and 26.7 | 65.7 and 60.6 | 2.08 and 1.69 |
| extracted, tap islands | 5d2c2d8 | 50 ps | 25.9 | 57.9 | 1.60 |
| extracted, tap islands | c118ccc | 20 ps | 45.6 | 125.2 | 3.98 |
| the same, rail resistors over 100 kohm left out | 5d2c2d8 | 50 ps | 23.2 | 45.0 | 1.09 |
| extracted, continuous tap rows | 471e7a7 | 50 ps | 37.0 | 89.4 | 2.62 |
| the same, vdd and vss resistors shorted | 471e7a7 | 50 ps | 23.7 | 32.8 | 0.45 |
| the same, every resistor shorted | 471e7a7 | 50 ps | 17.9 | 30.3 | 0.62 |
| schematic | 471e7a7 | 50 ps | 11.7 | 17.7 | 0.30 |

Two runs of the same pair at c118ccc differ by 20%, so the cost per ns is good to about that. The shorted copies are written by `tclsh scripts/drop_resistors.tcl build/extracted/dco.spice OUT 'vdd|vss'` (or with no third argument for every resistor), and the copy without the large rail resistors by `awk '!(/^R/ && $2 ~ /^(vdd|vss)__/ && $4+0 > 1e5)'`, which leaves out 961 of them. The 20 ps and 50 ps steps give 233.741 and 233.591 MHz, 0.06% apart.

The 0.7 s target is missed by a factor of 2.3 to 3.0, and the supply network carries it. Shorting the 4,519 rail resistors of commit 471e7a7 took the cost from 2.62 to 0.45 s per ns while f moved by 2.9% (240.4 against 233.5 MHz). Magic's own extraction of the rails holds resistors of at most about 1 kohm. The values up to 1e14 ohm appear when signoff reduces the extracted network, and loops in the rails (tap diffusion, well and metal in parallel) turn into dense meshes there. Cutting the outer n-tap into pads took the vdd resistors from 4,376 to 2,367 (commit c227718), and the tap islands took the rails to 1,469 resistors on vdd and 1,370 on vss (commit 5d2c2d8).

In the raw network of the islands layout (rc/flat.spice of the extraction), the metal, li and contacts of vdd form a tree, and those of vss keep seven loops: the closed m1 of the guard ring, the column rails up to its top side and the m4 straps to the foot. About 110 loops are left on each rail, and they run through the wells. Magic extracts the n-well and the p-well as resistive layers (950 and 4,400 ohm per square), so every tap contact closes a loop between its well and the rail metal. These loops stay for as long as tap_pitch sets the number of contacts. In the n-well strips that two mirrored columns share, every n-tap contact joins the same two well nodes, and the reduction turns them into four hubs of 72 to 84 resistors, most of them over 1 Mohm. Leaving out the rail resistors over 100 kohm brings the cost from 1.60 to 1.09 s per ns, so that fill accounts for about a third of the cost, and the rest follows from the number of rail nodes.

At 1.6 to 2.1 s per ns, the range bench's 60 ns a corner costs 5 to 6 CPU minutes for three corners, and the chain and fine benches of the plan's budget would take about 19 to 25 and 11 to 15 CPU minutes a corner, far over the 40 minutes that signoff has in CI. The budget is recomputed from the CI run of the range and chain benches in the last section.

### Rail and well layouts tried

Most of the CPU time goes into factoring the matrix. With `rusage all` after the tran of the cost deck, a 10 ns run at commit ca3d621 (the layout of c118ccc) spends 10.2 of its 17.9 s of analysis in the factor and 5.0 s in the device load, over 750 Newton iterations. Shorting vss alone takes the factor to 4.2 s. The wiring changes the factor and not the number of timepoints, so the layouts below were first ranked by the factor time of the 10 ns run and then measured with the cost pair.

The pair was run twice on one core for each layout (`taskset -c 5` or `6`), with the layout of ca3d621 run again beside 25e019f because the machine load moves the figures by up to 20%. f is the cost deck's at 30 ns.

| Layout | Commit | vdd, vss resistors | CPU s, 10 and 30 ns | CPU s per ns | f (MHz) |
|---|---|---|---|---|---|
| tap islands | ca3d621 | 1,469, 1,370 | 24.6, 58.8 and 23.8, 65.0 | 1.71 and 2.06 | 233.591 |
| the same, beside 25e019f | ca3d621 | 1,469, 1,370 | 28.6, 60.0 and 27.9, 64.2 | 1.57 and 1.81 | 233.591 |
| own nwell for each column | 5c8fbac | 1,550, 1,549 | 33.2, 68.5 and 27.0, 62.7 | 1.76 and 1.79 | 232.995 |
| n-taps of a column on one li line and one mcon | not kept | 957, 1,370 | 26.5, 63.6 and 29.1, 58.3 | 1.86 and 1.46 | 233.473 |
| guard ring m1 opened, column rails off the ring | not kept | 1,469, 1,429 | 29.9, 79.0 and 35.3, 70.8 | 2.45 and 1.77 | 233.138 |
| vss rails and switch source li of flipped columns apart | 25e019f | 1,469, 1,664 | 28.3, 57.4 and 26.5, 54.9 | 1.46 and 1.42 | 233.572 |

The nwell of each column ends half the well spacing short of the shared edge, which makes the column 0.64 um wider (dco 3,509.5 um2). It removes the four vdd hubs, but the factor grows (13.7 against 10.2 s), so it was reverted (adb201f). Joining the n-taps of a column on one li line cuts the raw vdd loops from 109 to 43 and the vdd resistors by a third, yet the factor does not drop (9.6 against 9.0 s side by side). On top of 25e019f, putting the foot p-tap row on its li line or opening the guard ring's m1 does not help either (11.4 against 9.5 s for the open ring).

The one change kept separates the vss of two flipped columns above the foot. Their m1 rails stop 0.07 um short of the shared edge, the source li of the coarse and fine switches starts at the rail's mcon instead of the edge, and every column has its own rail up to the guard ring. The two columns' vss then meet only in the foot and through the substrate. The factor of the 10 ns run drops from 9.9 to 7.8 s (run side by side), and the cost per ns from 1.57 and 1.81 to 1.42 and 1.46 s. The area, the tap contacts and the ring wiring are unchanged. Separating the vdd rails of a shared nwell strip in the same way makes the factor worse.

The tap contacts are those of c118ccc. Every n-diffusion lies within 12.5 um of a p-tap contact (the middle of the coarse bank, between the p-tap rows of the foot and of the bank's top), under the 15 um of LU.2, and every p-diffusion within 2 um of an n-tap contact.

The 0.7 s target is still missed by a factor of two. The remaining cost sits in the reduction of the rails more than in their layout. Magic's unreduced network of 25e019f (rc/flat.spice, wrapped in a dco subcircuit) runs the cost deck at 0.71 s per ns (15.4 and 29.6 CPU s), with a factor of 2.7 ms an iteration against about 10 ms for signoff's netlist. The unreduced netlist carries 4,303 capacitors against 6,934 and runs at 260.5 MHz, so it bounds the cost but cannot stand in for the extraction. In signoff's netlist the nfet bulks of a column fall on four substrate nodes, one for each vertical line of gates: the 49 varactor gates on the spine (31 coarse, 18 fine), the 31 coarse switches, the 31 second coarse fingers and the 18 fine switches. The 49 pull-ups of a column in a shared nwell strip also share one bulk node.

### Simulation cost of the sized layout

The sized dco (commit 4925dfe, the layout of a119868) was measured with the same cost pair (`taskset -c N scripts/run_deck.sh benches/study/cost.sp NAME tt 27 STEP=50p STOP=10n NETLIST=...`, and STOP=30n), each run pinned to a core of its own with `taskset`, and each try run side by side with the layout before it so that both see the same load. Other simulations shared the machine during most of these runs, and the same netlist then moved by 15 to 25% between pairs, more than the 20% seen before, so only side-by-side pairs are compared.

| Layout | Resistors, capacitors | vdd, vss resistors | CPU s at 10 and 30 ns | CPU s per ns | f at the fastest tt code (MHz) |
|---|---|---|---|---|---|
| landed, quiet machine | 6,743, 6,978 | 1,472, 1,667 | 21.80, 43.33 and 23.53, 46.31 | 1.08 and 1.14 | 234.403 |
| try 1: guard-ring contacts 20 um apart | 6,695, 6,978 | 1,472, 1,619 | 18.63, 41.30 and 16.88, 40.87 | 1.13 and 1.20 | 234.417 |
| landed, beside try 1 | | | 23.43, 49.59 and 20.48, 48.34 | 1.31 and 1.39 | |
| try 2: try 1 with outer n-tap contacts 30 um apart | 6,152, 6,968 | 929, 1,619 | 19.55, 45.54 | 1.30 | 234.425 |
| try 1, beside try 2 | | | 18.70, 43.05 | 1.22 | |

The landed layout runs at about 1.1 CPU s per ns on a quiet machine, so the fine bench's issue needs no layout change to reach about 1.1 s. Try 1 took 14% off the cost beside the landed layout, and the factor time of a 10 ns run fell from 10.52 to 8.77 ms an iteration (`rusage all`). It was not kept: it leaves one contact every 20 um on the guard ring, which then ties the substrate around the block through long runs of p+ diffusion, and the ring is there to hold the substrate at vss for the oscillator. Try 2 cut the vdd resistors by 37% but was no cheaper than try 1 or the landed layout in three pairs. Both kept DRC, LVS and extraction clean (`signoff run signoff/dco.toml --only drc,lvs,pex`) and the area at 3,539.2 um2. Neither change is on main.

The 0.7 s aim is out of reach through the rails alone. With vss shorted the cost falls only to 0.97 s per ns (factor 4.3 against 9.8 ms an iteration), and with vdd shorted to 0.84, while the device load alone takes about 4.9 ms an iteration, about 0.36 s per ns. The substrate is extracted as tall strips whose links of 10 to 70 ohm run from the bulk nodes at the foot to the p-tap and guard-ring contacts at the top of each column, so every metal tie at the top closes loops over about 53 um. Leaving the top p-tap row of a column untied cut the factor time by 19%, but then dcde alone fails LU.2, so it was not tried further.

## Range and chain benches

Both benches run one transient for each code from `.ic v(xdco.n0)=0`, through the ngspice script benches/ring_period. The stop time holds 2.5 periods of a floor frequency under the one expected. A run with fewer than three rising crossings of vdd/2 at out is repeated once with twice the stop time, and f is taken over the last full period, so the short first period is never used. A ring that crossed vdd/2 at most once has stopped: it is not repeated, because its third rise would lie beyond the doubled stop time too, and no f is printed. A run that is still short after the repeat ends with an error.

The range bench expects at least 180 MHz at the fastest code and 50 MHz at the slowest (the lowest of the three corners) and takes 0.7 of each as its floor, so its runs are 19.8 and 71.4 ns. The chain bench is a command bench (benches/chain.tcl), because its codes depend on what it has measured. One ngspice session in pipe mode holds the models and the extracted dco, and ::murex::chain::build asks it for one code at a time. The start segment and the entry segment of the next band are found by interpolating in 1/f over the coarse code, and every code is measured once. The floor of a code is 0.9 of the fastest code measured that cannot be faster, or 0.7 of a line in 1/f through the two nearest codes measured in the same band and fine code, whichever is higher, and 35 MHz before anything is measured.

The steps come from the step-halving test below. The range bench runs its fastest code at 50 ps and its slowest at 100 ps, and the chain runs at 100 ps, because every code it prints lies under about 155 MHz. That is about 64 points a period or more.

Figures of the CI run of commit 36358f6 on a clean clone, held to two cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`), from signoff's report:

| Corner | f_max_mhz | f_min_mhz | chain segments | codes measured | least overlap (MHz) |
|---|---|---|---|---|---|
| tt | 234.378 | 63.228 | 16, band 0 coarse 7 to band 1 coarse 6 | 36 | 1.036, low end |
| ss_hot | 184.379 | 49.893 | 18, band 0 coarse 0 to band 2 coarse 7 | 42 | 1.989 |
| ff_cold | 298.060 | 80.405 | 17, band 0 coarse 18 to coarse 2 | 36 | 0.304, low end |

range_high holds with 34.4 MHz to spare at ss_hot and range_low with 19.6 MHz at ff_cold. Every overlap of the three chains is positive. The least ones are the low ends, where the chain starts at the nearest coarse code under 100 MHz, and the largest gap the chain can have is the overlap of neighbouring segments, 3.9 to 5.5 MHz inside a band at tt, because the fine span covers about 2.4 coarse steps.

The ring nodes n0 to n4 are now labelled in the dco top cell, so that the extraction of a faulty copy keeps the name n0 for the benches' `.ic`. With the same wiring capacitance the label moved the extracted ring by 0.2 to 0.4%: the fastest code at ff_cold reads 298.09 MHz against 296.78 MHz before (`signoff sim signoff/dco.toml range --corner ff_cold`, before and after the label, both at a 50 ps step).

### Dense chain of the sized dco

The chain now takes its pairs inside a band over P1 and its two ends and its band entries over P2 (review R24). The dense chain, every coarse code of each band in order, ran once at each corner with `make chain-dense` at commit a6ac2f6, each corner on a clone of its own (`CHAIN_DENSE=1 signoff sim signoff/dco.toml chain --corner CORNER`), with other simulations sharing the machine:

| Corner | Segments | Codes measured | Least overlap (MHz) | Least overlap inside a band (MHz) | CPU s |
|---|---|---|---|---|---|
| tt | 16 | 36 | 0.609, low end at band 0 coarse 8 (99.391 MHz) | 6.453 | 827 |
| ss_hot | 16 | 38 | 0.329, high end at band 2 coarse 8 (150.329 MHz) | 6.142 | 864 |
| ff_cold | 18 | 38 | 0.418, low end at band 0 coarse 20 (99.582 MHz) | 4.924 | 782 |

Every overlap is positive at every corner, so the dense chain covers 100 to 150 MHz. Its least overlaps are its ends, where it takes the nearest coarse code past each edge, while the sparse cover plans its ends 1 MHz past the edges.

As a second simulation of the chain's figures, `scripts/chain_check.sh` runs three of its codes in long transients and takes f as the mean of periods 3 to 10 at a 50 ps step (benches/study/pair.sp). Run at commit d3f26c9, whose layout is that of the CI run above, it gives:

| Corner and figure | Chain bench, 100 ps | Long transient, 50 ps |
|---|---|---|
| tt, band 0 coarse 0 fine 0 | 127.594 MHz | 127.709 MHz |
| tt, band 1 coarse 13 fine 16 | 123.207 MHz | 123.301 MHz |
| tt, overlap where the chain enters band 1 | 4.387 MHz | 4.408 MHz |
| ff_cold, band 0 coarse 18 fine 16 | 99.696 MHz | 99.746 MHz |
| ff_cold, band 0 coarse 18 fine 0 | 104.569 MHz | 104.628 MHz |
| ff_cold, low-end overlap | 0.304 MHz | 0.254 MHz |

The chain reads every f 0.05 to 0.09% lower, which is the shift of its 100 ps step that the halving test shows, and its overlaps agree within 0.05 MHz.

## Planted fault

ring_node_open leaves out the m3 track that joins the output of x1 to the input of x2 (tests/faults/ring_node_open.patch), and its build entry runs `make -B layout`. In the faulty copy n2 is cut, the input of x2 floats, and ngspice reaches the operating point only through its transient op. out never crosses vdd/2 in the 19.8 ns of the fastest code, so the range bench prints no f and skips the slowest code, and signoff reports the fault caught by range_high at all three corners. No measure fails, so the bench lists nothing in may_fail. The whole faults check took 65 s in the CI run above.

## Step halving and settling

`scripts/step_halving.sh` at commit 36358f6 (its runs read the layout of 5b5ab5a, which 36358f6 leaves unchanged), each step against half of it on the extracted dco:

| Code | Step | f (MHz) | Half step | f (MHz) | Shift |
|---|---|---|---|---|---|
| range fastest, ff_cold | 50 ps | 298.115 | 25 ps | 298.371 | -0.086% |
| range slowest, ff_cold | 100 ps | 80.413 | 50 ps | 80.431 | -0.023% |
| band 0, coarse 0, ff_cold (above every chain code) | 100 ps | 160.462 | 50 ps | 160.641 | -0.111% |
| band 0, coarse 0, tt | 50 ps | 127.709 | 25 ps | 127.732 | -0.018% |
| one fine step there, tt | 50 ps | 0.613 | 25 ps | 0.612 | 0.16% of an LSB |

Every f moves by less than the 0.2% of the range rows and the chain, and the fine step by less than the 2% of an LSB that the fine bench will need at 50 ps. A 100 ps step fails at the fastest range code, where it moves f by 0.32% (297.148 against 298.093 MHz at 100 and 50 ps), and it moves the fine step at tt by 1.77% of an LSB (0.623 against 0.612 MHz), too close to 2% for the fine bench. Those two figures come from a first version of the script that compared 100 ps with 50 ps at every code, run on the layout of 80da286. The shift grows about as the square of the step times f, near 400 (step f)^2 percent.

`scripts/settling.sh` at commit 36358f6, the fastest code of each corner on the extracted dco, 120 ns at 50 ps:

| Corner | Period 1 | Period 2 | Period 20 | Period 1 against 20 | Period 2 against 20 |
|---|---|---|---|---|---|
| tt | 4,263.90 ps | 4,266.15 ps | 4,266.05 ps | -0.050% | +0.0024% |
| ss_hot | 5,419.66 ps | 5,422.95 ps | 5,422.80 ps | -0.058% | +0.0027% |
| ff_cold | 3,352.68 ps | 3,354.45 ps | 3,354.36 ps | -0.050% | +0.0028% |

Period 2 and every later one agree with period 20 within 0.003%, so the benches keep their start and never measure period 1.

## CI time on two cores

The CI run of commit 36358f6 above ended green in 2,117 s, of which signoff took 2,036 s and the test suite 80 s. signoff runs two simulations at a time on two cores, so each run below had a core to itself and its wall time is its CPU time.

| Check or run | tt | ss_hot | ff_cold | All |
|---|---|---|---|---|
| lock, drc, lvs and pex of dcde and dco | | | | 22 s |
| range bench | 100 s | 99 s | 100 s | 299 s |
| chain bench | 954 s | 1,140 s | 905 s | 2,999 s |
| faults (ring_node_open: build, extraction, dead ring at 3 corners) | | | | 65 s |
| spec check in all | | | | 1,970 s |
| signoff in all | | | | 2,036 s (33.9 min) |
| CI in all | | | | 2,117 s (35.3 min) |

The chain costs 25 to 27 s a code, and the range bench about 50 s a code with the model load. Bench minutes are set from these times with room for a slower machine: 6 for range and 40 for chain.

The CI run of commit dff015b, which adds the tests of murex-tune characterise and fit, ended green in 1,658 s on two cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone), with signoff 1,564 s and the test suite 93 s. The two test files of the fit take 51 s of that (fit.test 23.4 s, second.test 28.0 s), most of it four characterisation runs and the second simulations.

The CI run of commit 8f3c3a2, which adds the prediction, its proof and the switch comparison, ended green in 1,665 s on two cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone with a read-only copy of the shared folder beside it), with nothing else running on those cores.

| Stage | Seconds |
|---|---|
| build, with `make fit` of three corners | 22 |
| test suite, 305 tests, one core | 158 |
| signoff | 1,484 |
| prediction against the chain's codes | 1 |
| in all | 1,665 (27.8 min) |

The suite grew from 100 to 158 s. prove.test (27 s) proves the fixed list of 11 codes on the schematic with two workers, 49 CPU s of ngspice, and second.test (51 s) gained the ring's supply current over ten periods and the switch comparison. The budget's five minutes for build and tests hold. An earlier run of commit 2ede1dd took 1,992 s, with signoff at 1,798 s, because the extracted proof grid ran on the other six cores and the runs shared the machine's memory.

The sized DCO landed first with the dense chain. The CI run of commit e45686e ended green in 1,923 s on two cores (`CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run` on a fresh clone), with the test suite at 144 s and signoff at 1,760 s, while other runs shared the machine. The dense chain measured 36, 38 and 38 codes at tt, ss_hot and ff_cold, at a step of 80 ps from benches/expected instead of the earlier 100 ps.

The CI run of commit 58ee192, which adds the sparse chain and runs the test files beside each other, ended green in 1,075 s (17.9 min) on two cores (`CI=true HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run` on a fresh clone with a read-only copy of the shared folder beside it).

| Stage or check | tt | ss_hot | ff_cold | All |
|---|---|---|---|---|
| build, with `make fit` | | | | 17 s |
| test suite, 364 tests, files beside each other | | | | 86 s |
| range bench | about 70 s | about 62 s | about 73 s | about 205 s |
| chain bench, sparse | 403 s, 18 codes | 363 s, 18 codes | 446 s, 20 codes | 1,212 s, 56 codes |
| spec check in all | | | | 924 s |
| faults (ring_node_open) | | | | 46 s |
| signoff in all | | | | 971 s |
| CI in all | | | | 1,075 s (17.9 min) |

The chain times run from the chain's deck to the end of its log. The sparse chain costs 21.6 s a code and measures 56 codes where the dense one measured 112, and the suite takes 86 s on two cores against 158 s one file at a time. The fine bench and its fault, about 40 CPU minutes at today's cost per ns, would bring CI to about 40 minutes on two cores, so the cost per ns is no longer needed to fit them, but mono and the stretch benches still count against the rest.

## CI with the fine and mono benches

The CI run of commit 6c2314d, which adds the fine bench, fine_unit_doubled and the chain over P1 inside a band, ended green in 2,923 s on two cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone with a read-only copy of the shared folder beside it), with the test suite at 211 s and signoff at 2,685 s. The ring-level mismatch run and the crossings run shared the machine's other cores during its faults check, whose fine runs then took 15 to 19 minutes a corner against 6 to 7 in the spec check, so its time is not the one to plan by.

The CI run of commit aa3e7eb, which adds the mono bench and switch_drain_short, ran with nothing else on the machine and ended green in 2,775 s (46.3 min), with SIGNOFF PASS for dco.

| Stage or check | tt | ss_hot | ff_cold | All |
|---|---|---|---|---|
| build, with `make fit` | | | | 21 s |
| test suite, 453 tests, files beside each other | | | | 154 s |
| lock, drc, lvs and pex | | | | 15 s |
| range bench | 73 s | 65 s | 77 s | |
| chain bench, sparse | 281 s, 16 codes | 241 s, 14 codes | 265 s, 18 codes | |
| fine bench | 355 s, 18 runs | 353 s, 19 runs | 407 s, 20 runs | |
| mono bench, 40 samples at tt | 733 s, 18.3 s a sample | | | |
| spec check in all, two runs at a time | | | | 1,440 s |
| faults: ring_node_open, fine_unit_doubled and switch_drain_short, with their builds and extractions | | | | 1,160 s |
| signoff in all | | | | 2,600 s |
| CI in all | | | | 2,775 s (46.3 min) |

The bench times run from each run's command line to the end of its log, and each run had a core of its own in the spec check. In the faults check the copies of fine_unit_doubled and switch_drain_short ran beside each other, so their runs shared the two cores and took about twice as long as in the spec check (fine_unit_doubled 19.3 minutes, switch_drain_short 12.5 minutes). The suite took 159 s on two cores with nothing else running (`MUREX_TEST_JOBS=2 taskset -c 0,1 tclsh tests/run.tcl` at commit aa3e7eb), under the 3 minutes it is allowed.

The chain now measures 14 to 18 codes a corner and costs 15 to 18 s a code, where it measured 18 to 20 at 21.6 s a code before P1 and the scaled ends. The fine bench costs 5.9 to 6.8 minutes a corner, and mono 18.3 s a sample, so the two new benches with their faults add about 62 CPU minutes.

## Budget

The architecture's budget in wall minutes on two cores against the run of commit aa3e7eb:

| Work | Plan (wall minutes) | Measured (wall minutes) |
|---|---|---|
| build, test suite | 5 | 2.9 |
| drc, lvs, pex | 1 | 0.3 |
| range, chain, fine and mono, 3 corners and 40 samples | 32 | 24.0 |
| faults with their copies | 17 | 19.3 |
| stretch benches | 7 | not built |
| in all | 62 | 46.3 |

The checks' own times add up to 15 s more than signoff's 2,600 s in all, so the rows sum to 46.5 minutes.

The faults take more than the plan gave them, because fine_unit_doubled runs the whole fine bench at three corners, and the spec check takes less, because the chain measures fewer codes. The stretch benches, about 7 wall minutes in the plan, would bring CI to about 53 minutes. The extracted dco runs at about 1.1 CPU s per ns (Simulation cost of the sized layout), and the figures above are measured at that cost.
