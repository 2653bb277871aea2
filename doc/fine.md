# Fine bank near 125 MHz

The fine bench (benches/fine.tcl) measures the LSB, the DNL of each of the 16 fine steps and the supply current of the extracted dco at tt, ss_hot and ff_cold, in the lowest band that holds 125 MHz. Its method is in the README (Benches). This note holds its figures, the checks of its method and the planted fault that it must catch.

## Figures

`signoff sim signoff/dco.toml fine` on the extracted sized dco, with the bench of commit a6ac2f6 (the run was made on its working tree, before the settings check of the two benches moved into murex::ring and the report lost its count of runs):

| Corner | Band and coarse code | Segment (MHz, P2) | lsb_mhz | dnl_lsb, least and greatest | Code nearest 125 MHz | idd_ua |
|---|---|---|---|---|---|---|
| tt | band 0, coarse 2 | 114.205 to 125.833 | 0.7267 | -0.0888 to +0.0959 | fine 1, 125.036 MHz | 113.92 |
| ss_hot | band 1, coarse 5 | 116.262 to 127.552 | 0.7057 | -0.0853 to +0.0922 | fine 3, 125.267 MHz | 124.88 |
| ff_cold | band 0, coarse 10 | 119.852 to 129.657 | 0.6128 | -0.0714 to +0.0770 | fine 7, 125.176 MHz | 135.91 |

Every row holds: the LSB lies between 0.2 and 1.0 MHz, every step within 0.5 LSB, and the current at tt, the only corner of the current row, 36 uA under 150 uA. The current at ss_hot and ff_cold is printed but judged by no row. The DNL runs smoothly from about +0.09 at the first step to -0.09 at the last at every corner, because a fixed step of load moves the frequency by an amount that grows with f squared, so the steps shrink along the segment. No step stands out from that slope.

At tt the expected row (band 0, coarse 2, predicted 119.63 to 130.53 MHz) held 125 MHz on the ring, 3.7% lower than predicted. At ss_hot the bench checked that band 0 tops out under 125 MHz and took band 1 coarse 5 as expected. At ff_cold the expected coarse 13 ran 7% under its prediction (112.9 to 121.6 MHz), and the bench moved to coarse 10 in one step. The bench took 18, 19 and 20 ngspice runs at the three corners.

## Settling of P1

The DNL steps are taken over P1, which ends about 1.2 periods after the start, where the LSB and the current use P2. `make fine-settling` runs the bench at each corner with FINE_SETTLING=1, which measures fine 1 to 15 over P2 as well and compares every step over P1 with the same step over P2, in per cent of the LSB. Run at commit a6ac2f6, each corner on a clone of its own:

| Corner | Worst step difference, P1 against P2 |
|---|---|
| tt | 0.632% of an LSB |
| ss_hot | 0.364% of an LSB |
| ff_cold | 0.990% of an LSB |

Every corner holds the 2% of an LSB that the architecture sets for P1 at the bench's own codes.

## Second simulation

tests/finesecond.test runs the bench on the schematic of the sized dco at tt, where band 0 coarse 11 holds 125 MHz with fine 15 nearest it, and takes the same codes again from long transients at 50 ps: f as the mean of periods 3 to 10 and the current as the charge of periods 3 to 12 over their time. In a run of that file (`tclsh tests/finesecond.test`) at commit 7d80f7b:

| Figure | Bench | Long transients |
|---|---|---|
| LSB (MHz) | 0.77516 | 0.77530 |
| DNL of step 16 (LSB) | -0.08601 | -0.08694 |
| idd_ua at fine 15 (uA) | 121.382 | 121.433 |

The test holds the LSB within 0.5%, the step within 0.03 LSB and the current within 1%, which catches a factor of 2 in the LSB or the current and a step of the wrong sign.

## Planted fault

fine_unit_doubled (tests/faults/fine_unit_doubled.patch) draws the varactor of fine unit f7 in every dcde 1.2 um wide instead of 0.6 um. In a copy of the project with the patch, signoff's DRC passes and its LVS names exactly the five varactors xf7/xvar as W=1.2 against W=0.6 in the schematic, so the patch moves no other device or net.

`signoff run signoff/dco.toml --only faults` at commit a6ac2f6 ran the bench on the faulty copy at the three corners. The eighth step, where f7 switches on, reads +0.965, +0.972 and +0.957 LSB at tt, ss_hot and ff_cold, past the 0.5 LSB of the dnl row, and every other step lies within 0.16 LSB. The run was stopped while it ran the clean bench again for its comparison. In the CI run of commit aa3e7eb ("CI with the fine and mono benches" in the budget note) signoff reports the fault caught by spec:dnl, with three of its 48 values outside the row and the greatest at +0.972 LSB at ss_hot.
