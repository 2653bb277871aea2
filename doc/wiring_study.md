# Ring wiring and area against the column geometry

This study gathers the data for the sizing step's wiring and area models (review R22). It is a study, not the models: scripts/wiring_study.sh has no tests of its own, and the models that `size` will use are still to be built in tool/murex with theirs. Every figure here comes from `scripts/wiring_study.sh`, run from the project root on the tree of commit 1da9ce1, with the script as committed in the commit after it. It writes one line a variant to build/wiring_study/results.txt and the fits to build/wiring_study/fit.txt. The eight variants took 85 s in all on a machine busy with simulations (101 s in an earlier run), and each `signoff extract` took 4.3 to 4.8 s.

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

## Open questions

- c rests on w_cvar 0.84 alone, which also lengthens the bank's contact columns beside the ring gates. There n1's coarse bank share rises by 2.24 fF and its vss share by 0.40 fF, so c carries the varactor width more than the m1 spine. A variant that stretches the foot and leaves the bank alone would separate them.
- b needs a variant with another nf_cvar, which also changes the netlist and the tuning range.
- The length model ignores the width of the ring poly. With the ring poly area over field in place of L (wiring_by_area in fit.txt) the fit gives 0.1343 fF/um2 for the area, c = 0.2285 fF/um and d = 10.17 fF, and l_cvar 0.7 misses by -0.37 fF and w_csw 1.05 by -0.003 fF.
- The wider base inverter adds 0.28 fF to the mean, which no term of the model sees. n1's split puts 0.12 fF of it on vdd and 0.12 fF on the other ring nodes. w_fsw 1.0 leaves every node's wiring unchanged and moves only 0.06 fF of n1's split from the controls to vss.
- Only the mean is fitted. n3 sits 1.24 to 1.28 fF under the mean and n4 0.71 to 0.73 fF over it in every variant, which points at the m3 ring links outside the columns.
- The pitch variants need an added p-tap row before they are real layouts, and its height and ring poly are not in these figures.
