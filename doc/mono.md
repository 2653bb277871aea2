# Mono bench

The monotonic row asks that at least 38 of 40 fixed-seed mismatch samples at tt have a monotonic fine bank. The mono bench (benches/mono.tcl, method in the README) draws one extracted dcde a sample, between a schematic driver and a schematic load held at fine 8, and takes its rising plus falling delay at fine 0 to 16 in band 0, coarse 2. A sample is monotonic when every step is at least 0.1 of the mean step. Each sample draws one stage, not five, so the row judges a stage where the ring averages five.

## Figures

`signoff sim signoff/dco.toml mono -j 2 --out build/mono40` at commit 1a67d7c, on the extracted dcde of the sized layout, seeds 1 to 40:

| Figure | Least | Greatest |
|---|---|---|
| monotonic | 1 in every sample | |
| step_lsb (least step in mean steps) | 0.950 | 0.984 |
| mean step of the rising plus falling delay | 8.530 ps | 9.020 ps |

The row holds with every sample monotonic. The spread of step_lsb over the samples is 0.0075 (one sigma). The run took 789 CPU s for 40 samples on two cores, 19.7 s a sample, with other simulations on the machine. The window was shortened from one transient of about 5.5 ns a code, which a ring-like gap between the two edges needs, to two transients of 2 ns from the operating point. A single window of 3 ns was tried first and gave wrong steps (review R33).

## Window and driver

Two findings shaped the bench (design review rows R33 and R34). The figures in this section come from copies of the bench of commit 83b80bc on its extracted dcde without mismatch, with the driver's input and the step changed in the copy, run by hand and not kept. A 3 ns window that reversed the driver's input 1.45 ns after it rose left the stage's output at 1.10 V when its input turned, so the mean step read 3.14 ps where the settled stage gives 5.67 ps (both measured to the stage's own output). With the input reversing 3.5, 5.0 and 8.0 ns after it rose the mean step read 5.632, 5.671 and 5.672 ps, so each edge now starts from the operating point, where the step differs by 0.4% from a ring node's, which has about 3.2 ns after its last edge. With the driver stepping its fine code along with the stage, 46% of the step came from the driver's bank slowing the stage's input, and the planted fault switch_drain_short, which is in the stage alone, read 0.46 mean steps at its code.

The time step was checked the same way on the settled edges. To the stage's own output the mean step read 5.6703 ps at 50 ps and 5.6700 ps at 20 ps, and step_lsb 0.9805 and 0.9822. To the load's output the mean step read 8.8118 and 8.8145 ps.

## Planted fault

switch_drain_short (tests/faults/switch_drain_short.patch) joins the drain of the switch of fine unit f7 to vss with an li bar beside the switch, as the fine dummies are drawn. In a copy of the project with the patch, signoff's DRC passes and its LVS finds the bank net of xf7 (three nfet and one pfet source or drain) merged into vss in dcde (`signoff run signoff/dco.toml --only drc,lvs` on a copy of 83b80bc). `signoff sim signoff/dco.toml mono --samples 2` on a copy with the bench of 1a67d7c reads step 8 at 0.113 and 0.109 ps against mean steps of 8.15 and 8.44 ps, so monotonic is 0 in both samples. In the CI run of commit aa3e7eb signoff reports it caught by spec:monotonic, with monotonic 0 in the mean of 40 samples.

## Second simulation

tests/monosecond.test runs the bench on the schematic stage at tt with the mismatch of seed 7, and the schematic ring at the same seed at fine 0 and 16 over P2. In a run of that file (`tclsh tests/monosecond.test`) at commit 7d80f7b the ring's mean period step was 46.199 ps and the stage's mean step 8.516 ps, a ratio of 1.085 to the sum of five stage steps. Without mismatch the same bench and ring, with the kit's tt section in place of tt_mm and the ring's floor at 120 MHz, gave 45.957 and 8.614 ps while the test was written at 1a67d7c, a ratio of 1.067, the part of each stage's slower edge that reaches past its load. The test holds the ratio between 1.0 and 1.15, which a factor of 2 in either figure or a step of the wrong sign would leave. The ring's five stages draw other devices than the bench's one at the same seed (review R35), so the tie is no closer than the spread of one stage against five.

## Ring-level run

`make mono-ring` (scripts/mono_ring.tcl) runs the 40 seeds on the whole extracted dco with the kit's tt_mm models, fine 0 to 16 at band 0 coarse 2 over P1 at 50 ps, and judges the period's steps as the bench judges a stage's. Run on a clone of commit 83b80bc, whose ring and script are unchanged since, it took 188 CPU minutes on five cores (46 minutes). Every one of the 40 rings is monotonic. The least step of a ring lies at 0.980 to 0.994 of its mean step, and the mean period step at 49.84 to 51.09 ps.
