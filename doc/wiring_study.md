# Ring wiring and area against the column geometry

This study gathers the data for the sizing step's wiring and area models (review R22), and its last sections describe the models built on it in tool/murex (package murex::geometry, tested by tests/geometry.test). scripts/wiring_study.sh has no tests of its own. Every figure of the study, up to the section on its fits, comes from `scripts/wiring_study.sh`, run from the project root on the tree of commit 1da9ce1, with the script as committed in the commit after it. It writes one line a variant to build/wiring_study/results.txt and the fits to build/wiring_study/fit.txt. The eight variants took 85 s in all on a machine busy with simulations (101 s in an earlier run), and each `signoff extract` took 4.3 to 4.8 s.

## Geometry of one column

In the table, pitch stands for the coarse row pitch and W and H for the column's width and height. Landed values are in brackets.

| Quantity | Drawn as | Where |
|---|---|---|
| Coarse row pitch | max(w_cvar, w_csw, w_cpu) + 0.28, with the five bit groups 0.81 um apart (0.70 um) | layout/dcde.tcl:349-351, 383, 409 |
| Ring poly over field, a row | pitch - w_cvar between two rows of a group (0.28 um) | layout/dcde.tcl:350, 361, 383 |
| Ring poly over field, a stage | nf_cvar × (31 × (pitch - w_cvar) + 2.43) on the coarse lines and 15 × fine_pitch + 0.26 - 15 × w_fvar on the fine line (22.22 + 12.26 um) | layout/dcde.tcl:385-386, 407, 411-412, 423, 517 |
| Bank strap crossings | one m2 strap a coarse unit over its nf_cvar ring gates, 31 × nf_cvar (62), besides 10 coarse and 16 fine control lines | layout/dcde.tcl:357-375 |
| Spine length | m1 from y(out) - 0.145 to 0.2 um above the last fine ring contact, 31 × pitch + 24.585 with the landed foot and fine bank (46.285 um) | layout/dcde.tcl:233, 507-511, 574 |
| Column width | max(x(cv) + x(cvar), x(ln) + x(load)) + 2.32 rounded up to 0.01, where x(cv) = x(spine) - cvar_left and the foot holds x(spine) at 4.835 (9.24 um) | layout/dcde.tcl:20-23, 29-46, 52-57 |
| Column height | top of the fine bank's tap row + 0.61 rounded up to 0.01, 31 × pitch + 34.32 with the landed foot and fine bank (56.02 um) | layout/dcde.tcl:414, 518, 540-546 |
| dco outline | guard ring of (5 W + 11.01) × (H + 1.8), 5 W + 11.19 wide in GDS with the implants | layout/dco.tcl:161-164 |

The pitch moves the height, the ring poly over field and the spine together. Of the variants only l_cvar moves the width, since w_fsw moves the spine only beyond about 2.89 um (layout/dcde.tcl:35). No variant changes nf_cvar, so every one has 62 crossings. The counts and lengths in results.txt are measured on the drawing code's rectangles and agree with the formulas.

## Variants

Wiring is in fF. The model column gives the fitted mean and the residual, extracted less model. Areas are signoff's in um2 and the box is dcde's in um.

| Variant | DRC | n0, n1, n2, n3, n4 | Mean | Model, residual | n1 by other net, top five | dcde box | dcde, dco area | Extract (s) |
|---|---|---|---|---|---|---|---|---|
| landed | pass | 24.19, 24.54, 24.82, 23.06, 25.05 | 24.33 | 24.08, +0.25 | vss 9.74, vdd 1.87, n0 1.69, n2 0.64, n4 0.44 | 9.24 × 56.02 | 517.62, 3326.9 | 4.3 |
| w_csw 0.84 | LU.2, psdm.2 | 30.60, 30.95, 31.23, 29.47, 31.46 | 30.74 | 30.73, +0.02 | vss 14.65, vdd 2.27, n0 1.69, n2 0.64, n4 0.44 | 9.24 × 69.04 | 637.93, 4074.0 | 4.4 |
| w_csw 1.05, held back | LU.2 | 33.86, 34.21, 34.49, 32.75, 34.72 | 34.01 | 34.05, -0.04 | vss 17.11, vdd 2.47, n0 1.69, n2 0.64, c4 0.49 | 9.24 × 75.55 | 698.08, 4447.5 | 4.6 |
| w_cpu 0.84 | LU.2 | 30.57, 30.91, 31.20, 29.43, 31.43 | 30.71 | 30.73, -0.02 | vss 14.46, vdd 2.42, n0 1.73, n2 0.64, c4 0.45 | 9.24 × 69.04 | 637.93, 4074.0 | 4.3 |
| w_fsw 1.0 | pass | 24.19, 24.54, 24.82, 23.06, 25.05 | 24.33 | 24.08, +0.25 | vss 9.80, vdd 1.87, n0 1.69, n2 0.64, n4 0.44 | 9.24 × 56.02 | 517.62, 3326.9 | 4.5 |
| w_cvar 0.84 | LU.2, psdm.2 | 27.23, 27.58, 27.86, 26.10, 28.09 | 27.37 | 27.37, 0.00 | vss 10.13, vdd 2.15, n0 1.69, n2 0.64, n4 0.44 | 9.24 × 69.04 | 637.93, 4074.0 | 4.8 |
| l_cvar 0.7 | pass | 22.88, 23.23, 23.52, 21.79, 23.74 | 23.03 | 24.08, -1.05 | vss 9.03, vdd 1.80, n0 1.66, n2 0.64, n4 0.44 | 9.15 × 56.02 | 512.58, 3300.8 | 4.3 |
| wn_base 1.05, wp_base 2.1 | pass | 24.47, 24.82, 25.10, 23.34, 25.34 | 24.61 | 24.08, +0.54 | vss 9.76, vdd 1.99, n0 1.74, n2 0.70, n4 0.45 | 9.24 × 56.02 | 517.62, 3326.9 | 4.4 |

Every variant draws and passes LVS. The four that widen the pitch fail DRC on LU.2, because the coarse rows between the p-tap rows of the foot and of the bank's top span 31 × pitch + 1.84 um, 23.5 um landed and 36.6 um or more here. w_csw 0.84 and w_cvar 0.84 also fail psdm.2 (0.38 um psdm width) at x 7.135 um and y 8.0 to 8.1 um in dcde, between the foot's p-tap row and the first coarse row. Their figures stand for layouts that could not land without another p-tap row in the coarse bank.

## Fits

The mean ring wiring was fitted as a × L + b × N + c × S + d on the seven variants other than w_csw 1.05, where L is the ring poly over field of a stage (coarse and fine lines), N the strap crossings and S the spine length. It gives a = 0.1288 fF/um, c = 0.2530 fF/um and d = 7.93 fF. b cannot be fitted, because N stays at 62, so b × 62 sits in d. The model gives 34.05 fF for w_csw 1.05 against 34.01 fF extracted, an error of -0.04 fF (-0.13%). The seven variants hold only three distinct (L, S) pairs for three constants, so the fit passes through the mean of each pair. The residuals are the scatter inside the landed pair, up to -1.05 fF (-4.5%) for l_cvar 0.7.

The dcde area is W × H in every variant, to signoff's 0.01 um2. The linear fit 9.2404 × H + 56.0 × W - 517.47 um2 misses w_csw 1.05 by 0.005 um2, but it is only the tangent of W × H at the landed column, since l_cvar alone moves W. The dco area fits 57.381 × H + 290 × W - 2567.2 um2 (0.05 um2 on the held-back variant) and equals the GDS width, 5 W + 11.19 um, times H + 1.95 um within 0.3 um2 in all eight.

## Models in tool/murex

`::murex::geometry::measure` gives the geometry of any parameter set without Magic. It sources layout/draw.tcl, layout/dcde.tcl and layout/dco.tcl in a child interpreter with Magic's commands stubbed, runs draw_dcde and draw_dco, and measures the rectangles that they draw. A call took 48 ms on average over the sizing grid, and nothing is cached between calls. `wiring` and `area` take their constants from tool/murex/layout_model.txt, and `drawable` needs no constants.

| Key | Quantity | Landed |
|---|---|---|
| pitch_um | coarse row pitch | 0.70 um |
| ring_field_um (L) | ring poly over field of one column, coarse and fine lines | 22.22 + 12.26 um |
| straps (N) | m2 bank straps over the ring lines | 62 |
| spine_um (S) | m1 spine | 46.285 um |
| column_width_um, column_height_um | dcde box | 9.24 × 56.02 um |
| foot_height_um (F) | bottom of the foot's p-tap row | 7.485 um |
| monitor_track_um (T) | m3 track from the monitor of x4 to the buffer | 20.755 um |
| foot_span_um, coarse_span_um, fine_span_um | farthest n-diffusion from a p-tap contact, as LU.2 measures it | 2.545, 12.295, 11.52 um |
| pullup_step_um | first coarse pull-up above the lowest diffusion of its row | 0 |
| dco_width_um, dco_height_um | outline of the guard ring | 57.22 × 57.82 um |

The models are these. Every ring node carries the mean model plus its own offset, which stands for the m3 ring links outside the columns.

- Mean ring wiring = a × L + b × N + c × S + d.
- mon4 = e + f × T + g × F, since only mon4 leaves its column. mon0 to mon3 and out are constants.
- Area = (dco_width_um + margin_x) × (dco_height_um + margin_y), with the margins fitted to signoff's dco.area_um2.

## Fit of the models

`scripts/layout_model.sh` was run at commit 0d0fa53 and took 190 s for 19 layouts, on a machine busy with simulations. A run at bec5726 gave the same constants to the last digit. Each layout is drawn, checked by `signoff run -j 2 signoff/dco.toml --only drc,lvs`, which also reports the area, and extracted by `signoff extract signoff/dco.toml dco`. The script then writes tool/murex/layout_model.txt and restores the landed layout in build/. Note that cells/dco.spice writes two varactor fingers a coarse unit whatever nf_cvar says, so an nf_cvar 4 layout fails LVS and cannot be extracted. The script adds a copy of the pair to the built netlist of such a layout.

| Constant | Value |
|---|---|
| a, field_ff_per_um | 0.12873 fF/um |
| b, strap_ff | 0.08166 fF |
| c, spine_ff_per_um | 0.24332 fF/um |
| d, constant_ff | 3.435 fF |
| offsets of n0 to n4 | -0.128, +0.214, +0.495, -1.304, +0.723 fF |
| mon0 to mon3, out | 0.375, 0.361, 0.352, 0.361, 1.246 fF |
| e, f, g of mon4 | 4.781 fF, 0.13415 fF/um, -0.26736 fF/um |
| margin_x, margin_y | 0.1595, 0.1605 um |

Every term could be fitted. The pitch variants move L by 2 um for every 1 um of S, so they fix 2a + c. The w_fvar and nf_cvar layouts move L without S, and w_cvar 0.84 moves S without L, and these split a from c. For the landed parameters the mean is 0.12873 × 34.48 + 0.08166 × 62 + 0.24332 × 46.285 + 3.435 = 24.20 fF against 24.33 fF extracted. The offsets spread by 0.06 to 0.37 fF over the fitted layouts, mostly between the two column widths, and mon0 to mon3 and out by 0.012 fF at most.

The errors below are extracted (or reported) less model. DRC names the rules that failed in dco. nf_cvar 4 with w_csw 0.52 was held out of the fit.

| Layout | Changes | DRC | Mean ring (fF) | Worst node (fF) | mon4 (fF) | Area (um2) |
|---|---|---|---|---|---|---|
| landed | none | pass | +0.129 (+0.53%) | +0.164 | -0.003 | +0.01 |
| w_csw_0.84 | w_csw 0.84 | LU.2, psdm.2 | +0.025 | +0.060 | +0.001 | +0.03 |
| w_csw_1.05 | w_csw 1.05 | LU.2 | +0.028 | +0.071 | +0.001 | -0.01 |
| w_cpu_0.84 | w_cpu 0.84 | LU.2 | -0.012 | -0.025 | +0.001 | +0.03 |
| w_fsw_1.0 | w_fsw 1.0 | pass | +0.131 | +0.165 | -0.003 | +0.01 |
| w_cvar_0.84 | w_cvar 0.84 | LU.2, psdm.2 | +0.008 | +0.037 | +0.001 | +0.03 |
| l_cvar_0.7 | l_cvar 0.7 | pass | -1.169 (-5.08%) | -1.195 | 0.000 | 0.00 |
| base_1.05_2.1 | wn_base 1.05, wp_base 2.1 | pass | +0.417 (+1.69%) | +0.448 | +0.006 | +0.01 |
| base_0.98_1.96 | wn_base 0.98, wp_base 1.96 | pass | +0.327 (+1.33%) | +0.358 | +0.003 | +0.01 |
| wn_seg_0.56 | wn_seg 0.56, wp_seg 1.12, wn_en 1.12, wp_en 2.24 | pass | +0.167 | +0.238 | 0.000 | +0.01 |
| nf_cvar_4 | nf_cvar 4 | pass | +0.060 | -0.240 | -0.001 | +0.03 |
| nf_cvar_4_w_fvar_0.60 | nf_cvar 4, w_fvar 0.60 | pass | -0.060 | -0.360 | +0.001 | +0.04 |
| w_fvar_0.50 | w_fvar 0.50 | pass | +0.104 | +0.139 | -0.003 | +0.01 |
| w_fvar_0.60 | w_fvar 0.60 | pass | +0.013 | +0.047 | 0.000 | -0.02 |
| w_csw_0.52 | w_csw 0.52 | psdm.2 | +0.070 | +0.105 | -0.002 | +0.03 |
| w_csw_0.62 | w_csw 0.62 | LU.2, psdm.2 | -0.002 | +0.032 | -0.002 | -0.04 |
| w_cpu_0.52 | w_cpu 0.52, w_fpu 0.52 | pass | -0.118 | -0.129 | -0.001 | -0.01 |
| w_csw_0.52_w_cpu_0.52 | w_csw 0.52, w_cpu 0.52, w_fpu 0.52 | pass | -0.117 | -0.128 | -0.001 | -0.01 |
| nf_cvar_4_w_csw_0.52, held out | nf_cvar 4, w_csw 0.52 | psdm.2 | +0.189 (+0.55%) | +0.296 | -0.001 | -0.04 (-0.001%) |

The held-out layout's mean ring wiring is 34.66 fF extracted, and the model misses it by +0.189 fF (+0.55%). Its worst node (n4) is off by +0.296 fF and its area of 3898.7 um2 by -0.04 um2. Over the fitted layouts of the sizing grid the mean is within 0.42 fF (1.7%), and the area within 0.04 um2, which is under signoff's rounding to 0.1 um2.

## Drawable limits

`drawable` checks the two rules that the grid's sizes break, LU.2 and psdm.2, and names the first one broken with its margin.

Magic's LU.2 grows each p-tap contact by 14.915 um in square steps, so every point of n-diffusion must lie within 15.0 um of a contact centre in x and in y. The coarse bank lies between the p-tap rows of the foot and of the bank's top, so its reach grows by 1.5 um with every 0.1 um of pitch from 12.295 um landed. The limit lies between a pitch of 0.880 um (a widest coarse device of 0.600 um), which is clean, and 0.885 um, which is not. `scripts/lu2_limit.sh 0.600 0.605 0.62` at commit 7097932 draws dco with w_csw and w_cpu at each width and runs Magic's full DRC on the flattened cell.

| w_csw = w_cpu (um) | Pitch (um) | coarse_span_um | Magic's LU.2 marks |
|---|---|---|---|
| 0.600 | 0.880 | 14.995 | 0 |
| 0.605 | 0.885 | 15.070 | 8 |
| 0.62 | 0.90 | 15.295 | 22 |

psdm.2 (0.38 um psdm width, a rule of the KLayout deck) fails beside the foot's p-tap row whenever the first coarse pull-up sits above the lowest diffusion of its row, which is whenever w_cpu is under max(w_cvar, w_csw). Every such set of the grid fails (0.05 and 0.10 um steps), as do w_csw 0.84 and w_cvar 0.84 of the study (0.21 um), but w_csw 1.05 of the study (0.315 um) passes. `drawable` refuses every step above zero, which is safe for the grid and may be strict beyond it.

nf_cvar 4 first failed li.6 in every set that an earlier, stopped grid run reached, because the foot's edge vss mcon kept a lone 0.17 um li square once the wider column moved the first p-tap contact beyond the pad that joined them. Commit 10dccac joins the two in li wherever the contact lies. The landed drawing is unchanged rectangle for rectangle, and nf_cvar 4 is then clean in Magic's full DRC and in signoff's DRC.

`scripts/layout_grid.sh` at commit bec5726 drew every one of the grid's 432 sets and ran `signoff run -j 1 signoff/dco.toml --only drc` on each, in 2941 s. Its summary came from scripts/layout_grid.tcl as of commit 4e33b16. Every set draws, and `drawable` agrees with the DRC on all 432. The outcome depends on w_csw and w_cpu alone, with 72 sets each.

| w_csw | w_cpu = w_fpu | DRC of dco | drawable |
|---|---|---|---|
| 0.42 | 0.42 | pass | pass |
| 0.42 | 0.52 | pass | pass |
| 0.52 | 0.42 | psdm.2 | psdm.2, step 0.050 um |
| 0.52 | 0.52 | pass | pass |
| 0.62 | 0.42 | LU.2, psdm.2 | LU.2, 15.295 um |
| 0.62 | 0.52 | LU.2, psdm.2 | LU.2, 15.295 um |

Over the 216 drawable sets the model gives a mean ring wiring of 24.04 to 35.12 fF, mon4 of 5.23 to 5.91 fF and an area of 3326.9 to 4093.4 um2. measure took 48 ms a set on average during the run.

## Open questions

- l_cvar 0.7 misses the mean by -1.17 fF (-5.1%), since L ignores the width of the ring poly. l_cvar is fixed in the sizing grid, so the model was left in the study's length form.
- The wider base inverter adds 0.33 fF (wn_base 0.98) and 0.42 fF (wn_base 1.05) that no term sees. A term for the foot's drain length would take it.
- b rests on the two fitted nf_cvar 4 layouts. A wider column also lengthens the m3 ring links, and N and the column width move together in the grid, so b carries both.
- c still leans on w_cvar 0.84, whose longer contact columns beside the ring gates may be what c carries. A variant that stretches the foot and leaves the bank alone would tell.
- g rests on wn_seg 0.56 alone, which moves mon4 by -0.33 fF without moving its own route.
- The node offsets do not follow the column width, so the nodes of an nf_cvar 4 layout are off by up to 0.36 fF.
- A pitch over 0.88 um needs another p-tap row in the coarse bank before it can land, and that row's height and ring poly are in no figure here.
- cells/dco.spice does not follow nf_cvar, so an nf_cvar 4 candidate cannot pass LVS or sign-off until the netlist writes nf_cvar fingers a coarse unit.
