# Model proof

murex-tune predicts f and the supply current of every code from the fitted device constants, with f = 1/(2 N t_d) and t_d = C_load V_pp / I_D summed over the five ring nodes. `prove` runs each code as one transient of the ring and compares. No constant of the model comes from a ring transient. This note holds the proof runs at tt on the schematic and on the extracted dco, the comparisons at the other corners, and where the model's error lies.

Every run below used the fit of `make fit` on cells/dco.param as landed (the first cut of the band stage), at commit 4afefde, whose model and benches are those of this landing. The proof list of CI and the chain comparison are named with their own runs.

## Whole grid at tt

| Netlist | Run | Codes | Within 20% | Within 10% | Within 5% | f error, least to greatest | Worst f error | Current error |
|---|---|---|---|---|---|---|---|---|
| schematic, no wiring | `make proof JOBS=2` | 1,632 | 100% | 99.9% | 40.7% | -10.06% to -2.73% | -10.06% at 0 0 0 | +22.3% to +26.9% |
| extracted, its own wiring | `make proof-extracted JOBS=6` | 1,632 | 100% | 100% | 39.0% | +2.16% to +7.40% | +7.40% at 0 31 16 | +36.1% to +39.1% |

Codes are written band, coarse, fine. No code lies outside 20% in either run, so the lists of codes outside are empty. The bar of 20% on 90% of the codes at tt is met on the schematic, and on the extracted dco as well. Each run took every code as one transient of benches/ring_period with its stop floor at 0.8 of the prediction, measured over the last full period from the second rising crossing on. The schematic grid ran 55 minutes on two cores (99.8 CPU minutes), and the extracted grid 104 minutes on six (600 CPU minutes, 22 CPU s a code).

## Other corners, extracted

The fixed proof list (tests/cases/proof_codes.txt: every band with coarse 0 and 31, each coarse bit alone, fine 0, 8 and 16) ran on the extracted dco at ss_hot and ff_cold with `bin/murex-tune prove build/fit/fit.json --corner CORNER --netlist build/extracted/dco.spice --wiring build/extracted/dco.spice --codes tests/cases/proof_codes.txt --jobs 1`.

| Corner | Within 20% | Worst f error | Worst current error |
|---|---|---|---|
| ss_hot | 11 of 11 | +6.50% at 0 31 8 | +38.15% at 2 0 8 |
| ff_cold | 11 of 11 | +7.77% at 0 31 8 | +40.13% at 0 31 8 |

CI compares the prediction with every code that the chain bench measures at the three corners and prints the worst error of each (`murex-tune compare` in .ci/run). In the CI run of commit 2ede1dd on two cores the worst errors were +7.41% at tt, +6.66% at ss_hot and +7.89% at ff_cold over the chain's 36, 42 and 36 codes, each at the chain's slowest code, band 0, coarse 31, fine 16.

## Against the 5% aim

Our aim is 5% on every code at every corner on the extracted dco. The model does not meet it yet. On the extracted dco at tt 39.0% of the codes lie within 5% and every code within 10%, and the slow codes of band 0 read up to 6.5 to 7.8% high at ss_hot and ff_cold. On the schematic every code reads low, by 2.7 to 10.1%.

`tclsh scripts/proof_terms.tcl FIT PROOF tt [WIRING]` splits the error by the model's terms. The figures below are its output at commit 9974a40 on the two grid runs above, with build/extracted/dco.spice as WIRING for the extracted one, and the charge table comes from the same runs. Each term is judged by the step of the period that it makes, simulated over predicted:

| Term | Schematic, band 0 / 1 / 2 | Extracted, band 0 / 1 / 2 |
|---|---|---|
| period at code 0 (inverters, segments, dummy load, banks off, wiring) | 0.899 / 0.904 / 0.919 | 1.022 / 1.025 / 1.039 |
| coarse bank, coarse 0 to 31 | 1.035 / 1.011 / 0.993 | 1.130 / 1.106 / 1.088 |
| fine bank, fine 0 to 16 | 1.055 / 1.039 / 1.022 | 1.153 / 1.136 / 1.123 |
| drive, band 0 against band 2 at code 0 | 0.978 | 0.983 |

On the schematic the varactor banks are predicted within 1 to 5.5%, so the coarse lag of the 0.42 um switches does not show at these edge rates, and the fixed loads carry the largest error of f. At code 0 the period is 10% shorter than predicted, and the coupling terms of the inverters and segments are the likely cause. Each coupling is counted twice on each side of a node, as if both sides swung at once, and the couplings make 11.9 of the 89.8 fF on a ring node at band 0, code 0 (the sum of the fit's *_miller_* terms and the node load of `::murex::predict::nodeLoads` for the tt fit of `make fit` at commit 4afefde). Counted once, the period would drop by 13%. A ring stage's output starts to move only near the middle of its input's edge, so the truth lies between.

On the extracted dco the picture turns round. The period at code 0 lies within 2 to 4% of the prediction, but every step of the banks is 9 to 15% longer than predicted, so the banks carry the largest error there and the slowest codes read highest (+7.4% at 0 31 16). Part of it is the rails. With the vdd and vss resistors of the extracted dco shorted (`tclsh scripts/drop_resistors.tcl build/extracted/dco.spice build/extracted/dco_rails_shorted.spice 'vdd|vss'`, then `bin/murex-tune prove` on the 12 codes of coarse 0 and 31 with fine 0 and 16 in each band, with the wiring of the unshorted netlist, at commit 4afefde), every code lies within 5% (worst +3.57% at 2 31 16), the period at code 0 within 2%, and the coarse and fine steps are 6 to 9% and 9 to 11% longer than predicted. The rails therefore account for about 4 points of the steps' excess.

With every resistor shorted (the same run on `tclsh scripts/drop_resistors.tcl build/extracted/dco.spice build/extracted/dco_all_shorted.spice`) the steps are 2 to 7% (coarse) and 5 to 8% (fine) longer than predicted and the period at code 0 is 4 to 5% shorter, close to the schematic. The other resistance of the layout, in the ring poly and the bank wiring, takes about 4 more points, and the extracted capacitance leaves the steps about 3 points longer than on the schematic. So the largest error of f on the extracted dco is the resistance of the layout, which lengthens every varactor's share of the period and which a charge model cannot see. Which resistance it is, ring poly to the far varactor gates or the bank nodes' own wiring, has not been split.

The current carries a larger error than f, +22 to +27% on the schematic and +36 to +39% on the extracted dco, and its crowbar term carries it. At the codes below the simulated charge of a period lies under the predicted switched charge alone, so almost all of the predicted crowbar charge is excess:

| Code | Simulated charge a period | Predicted switched charge | Predicted crowbar charge |
|---|---|---|---|
| 0 0 0, schematic | 667.6 fC | 711.8 fC | 201.5 fC |
| 0 31 16, schematic | 1,317.2 fC | 1,341.7 fC | 373.7 fC |
| 2 0 0, schematic | 650.7 fC | 681.1 fC | 187.1 fC |
| 0 0 0, extracted | 834.5 fC | 867.7 fC | 254.2 fC |
| 0 31 16, extracted | 1,488.8 fC | 1,497.6 fC | 426.4 fC |

The crowbar current is read from .op along the switching path, with the output held at V_pp - V while the input is at V. In the ring the output lags its input by about half an edge, so while the input passes the middle of the swing the pull-up still has little drain voltage and conducts little. The path therefore overstates the crowbar charge several times. The switched charge reads 2 to 6% high, as the doubled couplings predict. At band 0's top at tt on the extracted dco (0 0 0) the prediction is 146.3 uA at 130.4 MHz, and the proof run measured 106.5 uA at 127.6 MHz, so the current reads 37% high. The band-top study at commit c118ccc gave 105.2 uA at the same code. That study took the current with `meas avg`, which reads 2 to 3% low over one period of this ring at a 50 ps step (see benches/ring_current, whose mean over a period is held to the charge of ten periods by finesecond-current in tests/finesecond.test), so the prove run's own figure is the one to compare.

The sizing step could therefore not take the current from this model as it stood. After a design review (R31) the crowbar path was changed: each edge is taken as a ramp of two stage delays with the next node starting one delay later, so an inverter's output leaves its rail only once its input is past mid-swing. On the fixed proof list at tt on the schematic the current then reads -3.1 to +0.1% against the ring (this list with `bin/murex-tune prove` at commit 440a3d7), and on the extracted sized dco +6.2 to +12.2% over three corners ("Sizing"). The coupling counted twice is still open, and it is now the larger share of the current's error.
