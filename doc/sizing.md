# Sizing

The stage sizes of the DCO come from `murex-tune size`. The first cut of the band stage is kept as cells/reference.param, and its fit is the reference that the search scales from. cells/dco.param is written by `murex-tune write` from the accepted sizing table, cells/dco.size. Every figure in this note comes from `make size` (scripts/size_dco.sh) at commit a119868 unless another run is named.

## Method

The grid holds 1,440 candidates:

| Size | Values (um, or a count) | Follows it |
|---|---|---|
| wn_base | 0.70, 0.77, 0.84, 0.91, 0.98 | wp_base at 2 wn_base |
| wn_seg | 0.42, 0.56 | wp_seg, wn_en and wp_en at the reference's ratios |
| nf_cvar | 2, 4 | |
| w_fvar | 0.42, 0.50, 0.60 | |
| w_fsw | 1.0, 2.0 | |
| w_csw | 0.42, 0.52, 0.62 | |
| w_cpu | 0.42, 0.52 | |
| w_fpu | 0.42, 0.52 | |

For each candidate `size` does the following:

- It scales the reference fit. Drive currents, loads, couplings and crowbar currents scale with the widths they come from, a segment's drive with its input device in series with its enable, the fine unit with w_fvar and the coarse unit by its finger count.
- It cuts each bank unit's on-load to the share that its switch lets the bank node take in an edge of 1.6 ns, two stage delays at 125 MHz. The time constant is the switch's on-resistance at its width times Cox W L of the unit's fingers (review R28). For the sized coarse unit on a 0.52 um switch that share is 96.8% at the worst corner.
- It takes the ring wiring and the area from the geometric models of tool/murex/layout_model.txt ("Ring wiring and area against the column geometry"), with the wiring moved net by net onto what the reference's own extracted layout measured, and drops every candidate that the layout cannot draw clean (LU.2, psdm.2).
- It predicts every code at every corner and keeps the candidate when every limit holds. range_high is judged at the prediction over 1.08, the worst f error of the model on the extracted dco (review R26).

The margins are taken against the aims as shares of the limits: (f - 165) / 150 for the fastest code, (90 - f) / 100 for the slowest, (M/K - 1.25) / 1, (LSB - 0.35) / 0.2 and (0.7 - LSB) / 1.0 over the corners, (120 - I) / 150 for the current near 125 MHz at tt, and (6,000 - A) / 12,000 for the area. When band 0's top at tt lies less than 8% above 125 MHz, the current is the greater of bands 0 and 1 near 125 MHz. The greatest least margin wins. Least margins within 0.005 are a tie, which goes to the smaller area, then to the greater least margin, then to the grid's order.

The winner is then drawn, extracted with `signoff extract`, characterised at its own sizes and predicted again with its extracted wiring (`murex-tune check`). Its table is refused when a limit fails or its least margin falls, and the next round searches again from the drawn candidate's fit and layout. In round 2 the winner is that candidate itself, so its searched figures are its checked ones.

## Rounds

| Round | Reference | Winner | Least margin searched | Checked | Outcome |
|---|---|---|---|---|---|
| 1 | cells/reference.param | wn_base 0.77, w_fvar 0.60, w_fsw 2.0, w_csw 0.52, w_cpu 0.52 | -2.48% (slowest code) | -2.64% | refused |
| 2 | the drawn winner of round 1 | the same sizes | -2.64% | -2.64% | accepted |

Round 1 lost 0.16 points, from the fit scaled from other widths (reviews R27 and R30) and from the wiring model, which put 0.16 fF more on n0 than the drawn winner's extraction. The split between the two was not measured.

## The sized stage

| Size | Reference (first cut) | Sized |
|---|---|---|
| wn_base / wp_base | 0.70 / 1.40 | 0.77 / 1.54 |
| segments (wn_seg, wp_seg, wn_en, wp_en) | 0.42, 0.84, 0.84, 1.68 | unchanged |
| nf_cvar | 2 | 2 |
| w_fvar | 0.42 | 0.60 |
| w_fsw / w_fpu | 2.0 / 0.42 | 2.0 / 0.42 |
| w_csw / w_cpu | 0.42 / 0.42 | 0.52 / 0.52 |

The wider base inverter lifts band 0's top at tt above the 8% bound, and the wider fine varactor raises the LSB into the aim's window. The coarse row pitch grows from 0.70 to 0.80 um, which the LU.2 reach allows up to 0.88 um. No candidate with four coarse fingers a unit keeps range_high, because their off-load alone slows the fastest code, and cells/dco.spice could not write one, since it draws a coarse unit as one pair.

## Checked figures against the extracted ring

The checked table's figures are predictions from the sized fit and the extracted wiring (25.6 fF a ring node on average). The ring figures come from `bin/murex-tune prove build/size/round2/candidate/fit.json --corner CORNER --netlist build/sized/dco_extracted.spice --wiring build/sized/dco_extracted.spice --codes build/sized/codes.txt --jobs 2` on the extracted sized dco at commit a119868, one transient a code over the last full period.

| Figure | Aim | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| fastest code (MHz), predicted / ring | 165 | 150 | 245.4 / 234.3 | 192.1 / 185.3 | 314.3 / 296.8 |
| slowest code (MHz), predicted / ring | 90 | 100 | 72.0 / 66.4 | 56.5 / 52.8 | 91.9 / 84.0 |
| band 0 top (MHz), predicted / ring | 135 at tt | | 137.4 / 133.0 | 108.1 / not run | 173.9 / 166.3 |
| code nearest 125 MHz, predicted | | | 0 2 8 | 1 6 6 | 0 14 6 |
| that code (MHz), predicted / ring | | | 124.8 / 119.7 | 124.3 / 120.0 | 124.6 / 115.8 |
| current there (uA), predicted / ring | 120 | 150 | 122.8 / 112.6 | | |
| LSB near 125 MHz (MHz), predicted | 0.35 to 0.7 | 0.2 to 1.0 | 0.682 | 0.637 | 0.523 |
| M/K, predicted | 1.25 | 1 | 3.53 at least | | |
| area (um2), drawn | 6,000 | 12,000 | 3,539.2 | | |

Every f on the ring lies 2.4 to 9.5% under its prediction, widest at the slowest codes (+9.45% at 0 31 16 at ff_cold), so both range rows hold on the ring with more margin than predicted, and the slowest code at ff_cold meets the 90 MHz aim on the ring although the prediction misses it by 2.6%. The current near 125 MHz reads 112.6 uA on the ring at 119.7 MHz against 122.8 uA predicted.

Band 0's top at tt lies 6.4% above 125 MHz on the ring, against 9.9% predicted, so the 8% rule holds in the prediction and not on the ring (review R25). 125 MHz still lies in band 0, so the fine bench will measure the current in band 0. The ring's error at band 0's top grew from +2.2% on the first cut to +3.3% here.

## Sign-off of the sized DCO

`signoff run signoff/dco.toml` on the sized DCO at commit a119868, with cells/dco.param, cells/dco.size and benches/expected as committed after it, ended SIGNOFF OPEN with only the rows of signoff/pending open. drc, lvs and pex passed, and the planted fault ring_node_open was caught.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| range_high, f_max_mhz | 234.44 | 185.42 | 296.88 | at least 150 |
| range_low, f_min_mhz | 66.42 | 52.77 | 83.94 | at most 100 |
| range_overlap, least overlap_mhz | | 0.328 (the least over the corners) | | at least 0 |
| chain codes measured | 36 | 38 | 38 | |
| worst f error of the prediction over the chain's codes | +8.39% | +6.97% | +9.44% | |
| area (um2) | 3,539.2 | | | at most 12,000 |

The worst errors come from `bin/murex-tune compare build/fit/fit.json --log build/signoff/dco/spec/chain/CORNER/chain.log` after `make fit`, the comparison that CI prints, and each lies at the chain's slowest code, band 0, coarse 31, fine 16.

## Cost

`size` took 180 CPU s for the 1,440 candidates of the grid (`time bin/murex-tune size build/size/reference/fit.json --limits signoff/dco.limits.toml --params cells/reference.param --anchor build/size/reference.spice` at commit a119868), 0.125 s a candidate, of which the drawing code's stubbed geometry takes about 0.05 s. The brute-force counterpart simulates each candidate's schematic with ngspice at the ten codes a corner from which the figures could be read (band ends and the first coarse codes of band 0). `tclsh scripts/size_sweep.tcl build/size/round2/ranked.txt cells/reference.param 2` took 97.5 and 82.2 s on one worker for the first two ranked candidates, 89.8 s a candidate, after characterising each. The sweep of the whole grid would take about 36 CPU hours, 720 times as long as `size`, and more on the extracted ring, which costs about five times the schematic per simulated ns. The whole `make size`, with its two rounds of characterisation, drawing and extraction, took 6.7 minutes of wall time.

## Open

- The search scales one fit, which lost 0.16 points in round 1. Fitting the drive and the fine unit at two widths each (reviews R27 and R30) would shrink it.
- The prediction reads 2.4 to 9.5% high on the extracted ring. The range_high bias of 1.08 covers the fastest codes (+3.7 to +5.9%), but the slowest codes read up to 9.45% high.
- The base inverter and the segments are written as single devices of nf fingers. Whether extraction splits them, and how the model bins move with it, is not checked (review R27).
