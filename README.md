# murex-tune

The design is a ring DCO on SKY130 at 1.2 V. Five dcde stages make the ring. Each stage is an lvt base inverter with two tri-state drive segments beside it (the drive band), loaded by a 5-bit binary coarse varactor bank and a 16-unit thermometer fine bank. Every bank node is held at vss by its switch when its bit is high and at vdd by a pull-up when it is low. murex-tune is the sizing tool for such varactor-loaded delay elements that is being built on this ring. The netlist and the Magic layout are drawn from one parameter file, then signed off and simulated again after extraction. The varactor DCO paper's own stage, with floating bank nodes, is kept as dcde_paper in cells/dcde_paper.spice for comparison. It is not laid out.

## Set-up

```
make
make test
```

`make` is the main job. It sizes the DCO with murex-tune (scripts/size_dco.sh): it fits the reference sizes of cells/reference.param, searches the sizing grid, draws, extracts and characterises the winner, checks it, and writes cells/dco.param, the sizing table cells/dco.size and the benches' expected frequencies benches/expected and benches/fine.expected. It then builds the netlist and the layout of the sized DCO, prints the signoff verdict of drc, lvs and pex and ends with the table of the sized figures, searched against checked. It takes about 8 minutes, most of it the two rounds of `make size` (6.4 minutes at commit d3b0bea). `make test` runs the test suite, its files beside each other on every core (or `MUREX_TEST_JOBS` of them), and ends with a line of the form `N passed, N failed`. A test that is known to fail for now is listed in tests/misses.txt with its reason, and is reported as a known miss without failing the run.

## Tools

The project needs:

- tclsh 8.6 with tcltest and tcllib (cmdline, json), and make
- python3 3.11 or later, whose tomllib reads the corners of signoff/dco.limits.toml
- Magic, netgen and ngspice
- the sky130A kit under `PDK_ROOT` (default /opt/pdk)
- `signoff`, the machine's sign-off command

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails is on signoff/pending.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | the netlist of dcde and dco, its parameter file cells/dco.param (written by murex-tune) with its sizing table cells/dco.size, the reference sizes cells/reference.param, and the paper stage dcde_paper |
| layout/ | Magic scripts that draw dcde and dco from the parameter file |
| scripts/ | build scripts, such as the netlist resolution, and the scripts that run benches outside signoff |
| signoff/ | the signoff configuration and its pending list |
| tool/ | the murex Tcl package: the sizing tool murex-tune (characterisation, fit, prediction, proof, the chain comparison, the switch comparison, and sizing with its check and writer), parameter files, the netlist and bank-node checks, the wiring summary of an extracted netlist, the chain's choice of codes, the fine bench's search and figures, the mono bench's deck and decision, the ngspice session of the benches, and the column geometry with the wiring, area and DRC limits fitted on extracted layouts, described in the note "Ring wiring and area against the column geometry" |
| bin/ | the murex-tune launcher |
| benches/ | the signoff benches, study decks of the extracted ring and the review decks |
| tests/ | the test suite, its input cases and its known misses |
| doc/ | design notes: sizing, the model proof, the fine bank, the mono bench, the crossings, the wiring study and the budget note |

## Ports of dco

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.2 V |
| vss | ground | ground, substrate and guard ring |
| b0, b1 | input | drive band, thermometer, b0 switches first |
| c0 to c4 | input | coarse code, binary, c0 is the LSB |
| f0 to f15 | input | fine code, thermometer, f0 switches first |
| out | output | buffered ring node n0, at most 100 fF of load |

The tuning word is (band, coarse, fine). Frequency rises with the band and falls with the coarse and fine codes. The specification's coarse code is the band and the binary bank together, so the fastest code is band 2 with coarse and fine 0, and the slowest is band 0 with the full coarse and fine code. Every bench of `dco` puts 100 fF on out.

At tt 125 MHz lies in all three bands, and the supply current there grows with the band. A stronger band needs more varactor load to come down to 125 MHz, so it switches more charge each period. The specification's current row is met in the lowest band that holds 125 MHz, which is band 0 at tt (113.9 uA in "Fine bank near 125 MHz"). Between 117 and 137 MHz band 1 draws 145.0 to 148.5 uA, and band 2 draws 177.8 to 180.2 uA, over the 150 uA limit, so the row fails in band 2 (`bin/murex-tune prove build/fit/fit.json --corner tt --netlist build/extracted/dco.spice --codes FILE` at commit f33b83e, with FILE holding band 1 coarse 12 to 16 and band 2 coarse 27 to 31, each at fine 0, 8 and 16). A frequency loop must therefore settle 125 MHz in the lowest band that holds it.

## Sizing tool

murex-tune takes its constants from ngspice .op and .ac runs of single devices, one run a corner, with every device drawn as the layout draws it (fingers, ad, as, pd and ps). Its sizes are those of cells/dco.param unless `--params` names another file.

```
bin/murex-tune characterise --corner tt --out build/fit
bin/murex-tune fit build/fit
```

`characterise` writes and runs the deck of one corner of signoff/dco.limits.toml in build/fit/CORNER. `fit` reads the run of every corner and writes build/fit/fit.json. `make fit` does both for tt, ss_hot and ff_cold. A missing run, a garbled or truncated log, an ngspice error or failed measure, an unknown corner or a kit that is not under `PDK_ROOT` stops the tool with a message and exit status 1, and leaves no fit.json.

| key of a corner | meaning |
| --- | --- |
| cox_ff_per_um2 | gate capacitance per area of nfet_01v8_lvt in inversion at vpp, fitted over a W x L grid |
| overlap_ff_per_um | overlap capacitance of one edge per width, in accumulation |
| id_base_ua, id_segment_ua | mean of the pull-down and pull-up currents at vpp of the base inverter and of one enabled segment |
| id_load_ua, id_buffer_ua | the same for the dummy load inverter and the output buffer |
| segment_drive_ratio | id_segment_ua / id_base_ua |
| base_in_ff, base_out_ff, load_in_ff | input and output loads of the base inverter and of the dummy load (buffer_* for the output buffer) |
| segment_on_*, segment_off_* | the same for an enabled and a disabled segment |
| *_miller_in_ff, *_miller_out_ff | coupling of output to input and of input to output |
| *_crowbar_p_ua, *_crowbar_n_ua | mean pull-up current while the input rises and pull-down current while it falls, from .op at each input level, for the base inverter, an enabled segment, the dummy load and the buffer. The output stays at its rail until the input passes mid-swing and reaches mid-swing when the input reaches its rail, as when every edge lasts two stage delays |
| fine unit_on_ff, unit_off_ff, r, dcu_ff | loads of one fine unit with its bank node at vss and at vdd, their ratio and difference |
| coarse finger_on_ff, finger_off_ff, r | the same per L 1.0 um finger, fitted over the finger counts in units |
| switches MODEL ron_ohm_um, r0_ohm_um | resistance times width at vpp and at 0 V on the gate, from 50 mV on the drain |
| switches MODEL cd_on_ff_per_um, cd_off_ff_per_um | drain capacitance per width, the off one only for a switch that turns off |
| switches MODEL off_state | false when the 0 V resistance is under 1000 times the on-resistance at some width |

Every load is charge-equivalent: the integral of C(V) from .ac at 1 MHz over 0 to vpp, divided by vpp. The inverter loads are taken along the switching path, with the input at V and the output at vpp - V. The file also gives the least and greatest of the unit ratios, the drive ratio, the fine step and the base current over the corners. nfet_03v3_nvt has no off state at 1.2 V, so its table holds its 0 V resistance and no off capacitance.

### Prediction and proof

```
bin/murex-tune predict build/fit/fit.json [--wiring build/extracted/dco.spice | --wiring-ff 10] [--corner tt] [--codes FILE]
bin/murex-tune prove build/fit/fit.json --corner tt --netlist build/netlist/dco.spice [--codes FILE] [--jobs 3]
bin/murex-tune compare build/fit/fit.json --log CHAIN_LOG
```

`predict` gives f and the supply current of every code at every corner of the fit, or of the codes of a file (one a line as band, coarse and fine). A stage's delay is t_d = C_load V_pp / I_D, and a period is the sum of the rising and falling delays of the five ring nodes, so f = 1/(2 N t_d) when every node carries the same load. I_D is the base inverter's drive plus that of each enabled segment. C_load is every load on the node in its state along the switching path: the driving stage's output and the next stage's input, each with its coupling to the other side, the dummy load's input, each coarse and fine unit on or off, and the node's wiring. `--wiring` takes the wiring of each ring node, monitor net and out from an extracted netlist, and `--wiring-ff` puts one value on every ring node and none on the monitor nets and out. Without either the wiring is 0, as in the schematic. The supply current is f times the charge that every node swings in a period (ring nodes, the dummy loads' outputs, the buffer's input and out with its 100 fF) plus the crowbar charge of every inverter, which is its mean crowbar current along the switching path times the edge at its input.

The table is followed by a summary of each corner: the fastest and slowest code of each band, how far band 0's fastest code lies above 125 MHz, the lowest band that holds 125 MHz with the coarse code whose fine segment holds it (nearest its middle), the LSB and the coarse step in fine steps (K) there, and the code nearest 125 MHz with its current.

Part of the output of `bin/murex-tune predict build/fit/fit.json --wiring build/extracted/dco.spice --corner tt` at commit 1da9ce1, on the extracted first cut:

```
# band coarse fine corner f_mhz idd_ua
0 0 0 tt 130.367 146.26
summary tt band0_fastest_mhz 130.367
summary tt target_band 0
summary tt lsb_mhz 0.519
summary tt k_fine_steps 6.718
```

`prove` simulates the codes on a netlist that holds the subcircuit dco, on `--jobs` ngspice sessions in pipe mode, each with its own folder under build/prove/CORNER and one thread. Each code is one transient of benches/ring_period with its stop floor at 0.8 of the prediction and a step of a 64th of the predicted period, at most 100 ps. f is taken over the last full period, which starts at the second rising crossing or later, and the supply current is the mean over the same period (benches/ring_current). It prints a line a code with the predicted and simulated f and current and their errors, the share of codes whose f lies within 20% of the simulation, the worst f and current errors and the codes outside 20%, and exits with status 1 when that share is under 90%. `make proof` runs the whole grid at tt on the schematic and `make proof-extracted` on the extracted dco with its own wiring, each on every core but one.

Part of the output of `make proof-extracted` at commit 4afefde:

```
# band coarse fine f_predicted_mhz f_simulated_mhz f_error_pct idd_predicted_ua idd_simulated_ua idd_error_pct
0 0 0 130.367 127.615 +2.16 146.26 106.49 +37.35
0 31 16 67.914 63.233 +7.40 130.67 94.14 +38.79
2 0 0 243.515 234.290 +3.94 261.79 191.19 +36.92
share within 20%: 100.0% (1632 of 1632 codes, tt)
worst f error: +7.40% at 0 31 16
worst current error: +39.06% at 0 29 0
codes outside 20.0%: none
```

The whole grids, the comparisons at the other corners and where the model's error lies are in doc/proof.md. In those grids the current read 22 to 39% high (`make proof` and `make proof-extracted` at commit 4afefde), because the crowbar path held the output at vpp - V while the input passed V. The crowbar is now read along a lagged path (see the key table), and on the schematic proof list the current reads -3.1 to +0.1% against the ring (prove-fixed-current in tests/prove.test).

`compare` reads the log of a chain bench run and compares the prediction with every code that the chain measured, on the wiring of the netlist that the chain simulated. CI runs it on the chain of each corner after signoff and prints the worst error. A missing fit, corner, log or netlist, a garbled or truncated input, a code outside the ports (band 3, coarse 32, fine 17), a wiring netlist without the ring nodes, an unknown kit, a missing or dying ngspice and a ring that stops each end the command with a message and exit status 1, before any table is printed.

### Sizing

```
bin/murex-tune size FIT [--limits FILE] [--params FILE] [--grid FILE] [--anchor NETLIST] [--out TABLE] [--top N]
bin/murex-tune check TABLE --fit FIT --wiring NETLIST
bin/murex-tune write TABLE --wiring NETLIST | write TABLE --candidate --params-out FILE
```

`size` searches a grid of stage sizes (the built-in one, or a file of one size a line with its values) from the fit of the reference sizes in `--params`. It scales the fit's drive, loads and crowbar currents to each candidate's widths, cuts each bank unit's on-load to the share its switch reaches in an edge at 125 MHz, takes the ring wiring and the area from the geometric models of tool/murex/layout_model.txt (moved onto the wiring of the reference's own extracted layout by `--anchor`), drops candidates that the layout cannot draw clean, and predicts every code at every corner. A candidate is kept when every limit of the limits file holds, with range_high judged at the prediction over 1.08, the worst f error on the extracted dco. Its margins are taken against the aims (165 and 90 MHz, M/K 1.25, LSB 0.35 to 0.7 MHz, 120 uA at tt, 6,000 um2) as shares of the limits, and the greatest least margin wins. Least margins within 0.005 are a tie, which goes to the smaller area, then to the greater least margin. When band 0's top at tt lies less than 8% above 125 MHz, the current is scored as the greater of bands 0 and 1 near 125 MHz. `size` prints the ranked candidates with their margins in % of the limit and writes the winner's sizing table. A limits file that no candidate meets, a missing or garbled fit, limits file or grid, a size outside the kit's lvt models (L under 0.35 um, W under 0.42 um) and an unknown kit each end it with a message and exit status 1.

`check` predicts the table's candidate again from a fit made at its own sizes and from the wiring of its extracted layout, and accepts the table only when every limit still holds and the least margin has not fallen. `write` turns a checked table into cells/dco.param, whose first lines name the table and the fits, into benches/expected, the ng_script that gives the range bench its expected frequencies and steps and the chain bench its start floor and step, and into benches/fine.expected, the fine bench's rows. scripts/size_dco.sh runs these steps in rounds, each starting from the last drawn candidate, and `make` runs it.

### Switch comparison

```
bin/murex-tune switches build/fit/fit.json [--off-ff 1.2] [--corner tt]
```

`switches` sizes each bank switch for one off-capacitance (fF) and gives its on-resistance at that width, from the fit's measured widths with the conductance interpolated between them, and names the model with the lower on-resistance. nfet_01v8_lvt is sized by its drain capacitance with its gate at 0 V. nfet_03v3_nvt does not turn off at 1.2 V, so it is sized by its drain capacitance when on, and its resistance with the gate at 0 V is printed beside a statement that it has no off state. A width under the kit's least 0.42 um is refused.

## Benches

signoff runs these benches on the extracted dco at tt, ss_hot and ff_cold.

| bench | prints | method |
| --- | --- | --- |
| range (benches/range.sp) | f_max_mhz, f_min_mhz | the fastest code (band 2, coarse and fine 0) and the slowest (band 0, coarse 31, fine 16) |
| chain (benches/chain.tcl with benches/chain.sp) | overlap_mhz, one for each neighbouring pair of segments and one for each end | the chain of segments that covers 100 to 150 MHz, measured code by code in one ngspice session |
| fine (benches/fine.tcl with benches/chain.sp) | lsb_mhz, dnl_lsb (one for each of the 16 steps), idd_ua | the fine codes 0 to 16 at the coarse code whose fine segment holds 125 MHz, in the lowest band that holds it, and the supply current at the code nearest 125 MHz |
| mono (benches/mono.tcl, on the extracted dcde) | monotonic (0 or 1), step_lsb | at tt for each of 40 mismatch samples: one stage's rising plus falling delay at fine 0 to 16, and whether every step is at least 0.1 of the mean step |

Each code is one transient from `.ic v(xdco.n0)=0`, run by the ngspice script benches/ring_period. Its stop time holds a number of periods of a frequency under the one expected, and a run with too few rising crossings at out is repeated once with twice the stop time. Two periods are used. P1 runs from the first rising crossing to the second, and its stop is 1.35 periods of the floor. P2 is the last full period from the second crossing on, and its stop is 2.5 periods. P1 is longer than the later periods by 0.04 to 0.23%, by an amount that depends on the code, so a figure that compares one code with a fixed number is taken over P2: range, the chain's two ends and its band entries, the LSB and the current. Differences between neighbouring codes of one band, the fine steps and the chain's pairs inside a band, are taken over P1, which costs about 45% less. A ring that has stopped prints no f. A run that is still too short after the repeat fails.

The chain is a sparse cover. From the prediction of build/fit/fit.json on the wiring of the netlist that signoff gives it, the bench plans the fewest segments whose predicted overlaps are each at least 1 MHz, starting in the lowest band that reaches under 100 MHz. It measures them, and wherever a measured overlap falls under 0.5 MHz it inserts a skipped code beside it and measures that too. At a chain end it inserts the code whose prediction, scaled by what the end segment measured against its own, passes the edge by 1 MHz. `make chain-dense` runs the dense chain, every coarse code of each band in order, with `signoff sim` at each corner outside CI (CHAIN_DENSE=1), and leaves its output in build/chain-dense.

The fine bench starts from benches/fine.expected, which `murex-tune write` writes from the prediction: for each corner and each band that holds 125 MHz, the coarse code whose fine segment holds it nearest its middle, the segment's ends and the coarse step in fine steps. The bench takes the lowest such band, first checking over P2 that the band under it tops out below 125 MHz, and measures the segment's ends over P2. When the segment does not hold 125 MHz it moves the coarse code by the measured fine span and the coarse step, and to the next band when coarse code 0 of its band is too slow, up to eight segments. Then it measures fine 1 to 15 over P1 at a step of 50 ps. The LSB is (f(0) - f(16)) / 16 over P2, DNL_k is the P1 step from fine k-1 to fine k over the mean P1 step, less 1, and idd_ua is the mean supply current over the P2 period of the code nearest 125 MHz, whose P2 frequency is placed from its P1 frequency by the P2 to P1 ratio at the two ends. `make fine-settling` runs the bench at each corner with FINE_SETTLING=1, which also measures fine 1 to 15 over P2 and prints each step over P1 against P2 in per cent of the LSB.

The mono bench draws one stage a sample, not five. The extracted dcde is driven by a schematic copy of the stage and loaded by another, both dcde_stage from build/netlist/dcde_stage.spice, which scripts/netlist.tcl writes from the same netlist with every subcircuit renamed NAME_stage. The three stages share the band and coarse lines of the tt row of benches/fine.expected (band 0, coarse 2, where the fine bench holds 125 MHz at tt). The driver and the load hold fine code 8 on lines of their own, so a step is the step of the stage's own bank, and the stage under test steps from fine 0 to 16. Each code takes two transients of 2 ns at a 50 ps step, one for each edge, each from the operating point, where every node has settled as it has in the ring about 3 ns after its last edge. An edge's delay runs from the stage's input crossing half the supply to the load's output crossing it, so the change that the stage's bank makes in the load's delay counts too. A step is the change of the rising plus falling delay from one fine code to the next, and step_lsb is the least step over the mean step. The row therefore judges one stage where the ring averages five. `make mono-ring` runs the same 40 seeds on the whole extracted ring outside CI, every fine code over P1, and judges the period's steps the same way.

A missing code, a garbled or truncated answer of ngspice, a ring that stops, too few periods after the repeat, a band with no code near 125 MHz and a missing row of benches/fine.expected each end a bench with a message and exit status 1. `scripts/run_bench.sh` runs a bench deck outside signoff, `scripts/step_halving.sh` and `scripts/settling.sh` print the step-halving and settling figures of the extracted dco.

The planted faults (tests/faults) are patches that signoff applies to a copy of the project:

| fault | patch | row that must fail |
| --- | --- | --- |
| ring_node_open | the m3 track from the output of x1 to the input of x2 is left out of the dco layout, so ring node n2 is cut | range_high |
| fine_unit_doubled | the varactor of fine unit f7 is drawn twice as wide in the dcde layout, 1.2 um against 0.6 um | dnl |
| switch_drain_short | the drain of the switch of fine unit f7 is joined to vss in the dcde layout, so its bank node stays at vss and the unit is always on | monotonic |

`make crossings` runs the range bench on the extracted dco at the crossings of the corners (ss at -40 C, ss at 125 C and 1.15 V, ff at 125 C and 1.15 V, ff at -40 C and 1.25 V) and at ss_hot and ff_cold with every extracted wiring capacitor and resistor scaled up and down by the spread of the kit's extraction rules (scripts/scale_wiring.tcl).

## Studies

`make study` extracts dco and runs the decks of benches/study on the extracted netlist: the wiring on each ring node, the fastest and slowest codes and the settling at tt, ss_hot and ff_cold, and the simulation cost at tt. `make review` runs the second review's decks on the paper stage. Their figures are in the budget note ("Band DCO: sizing, extracted figures and simulation cost", doc/budget.md) and the design review table (doc/design_review.rst).
