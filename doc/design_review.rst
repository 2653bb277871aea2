Design review
=============

The DCO is a five-stage single-ended ring on SKY130 at 1.2 V. Its stage is
the band DCDE: an lvt base inverter with two tri-state drive segments beside
it, loaded by a 5-bit binary coarse bank and a 16-unit thermometer fine bank
of nfet varactors. Every bank node has an nfet_01v8_lvt switch to vss and a
pfet_01v8_lvt pull-up to vdd on the same control bit, and all five stages
share one control word. The first table keeps every finding of the design
reviews of the plan (R1 to R15 of the first plan, R16 to R20 of the band
stage, R21 to R24 of the plan's third revision, R25 to R32 of the review
of the sizing step's changes and R33 to R37 of the mono bench), the second every finding
of the second review's short runs, each with the test or run that covers it and the state of that test
in this landing. The figures in the failing cases are the reviews' own, from
their short runs of single devices and small rings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 24 21 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - The ring_node_open fault arrives with the range bench while
       range_high still stands, so signoff reports
       dco:faults:ring_node_open. The locked list held only murex:fault rows
       and accepts no new ones, and every CI run would have failed.
     - The locked list holds a dco:faults:NAME row for every planted fault.
       A murex:fault:NAME row stands while its fault is not built.
     - The CI run, which runs ``make test`` and the whole signoff run and
       fails on SIGNOFF FAIL or SIGNOFF ERROR. The ring_node_open fault
       landed with the range bench, and range_high was met in the same
       landing, so signoff caught the fault and no dco:faults row was needed
       (the CI run of commit 36358f6 on two cores).
     - covered
   * - R2
     - high
     - The first plan's counts give about 2,200 transients. At 745 devices
       and a 5 to 10 ps step this is 17 to 58 CPU hours against 60 minutes
       on 2 cores, and single runs pass signoff's 30-minute limit.
     - Coarse bits are drawn as fingers, about 70 devices a stage. Stop
       times are counted in periods, the step rule is set on differences,
       mono runs on one stage and every bench sets its minutes. The budget
       is recomputed from the first extracted run.
     - CI time per check on two cores and the recomputed budget in
       "Band DCO: sizing, extracted figures and simulation cost", CI time on two cores and Budget (the CI run of commit 36358f6
       on two cores).
     - covered for range, chain and ring_node_open. The fine and mono
       benches are not built, and the budget says what they may cost.
   * - R3
     - high
     - The off-state unit left out the pair's own junctions. The series term
       is 0.37 fF from .ac, but the bank node is 4.4 fF, and a transient
       gives 3.70 fF off against 11.45 fF on. That is a ratio of 3.1 where
       the model assumed about 40, and code 0 would be predicted about 2.5
       times too fast.
     - The whole bank-node capacitance is fitted from .ac. The off state is
       the gate in series with it, plus the gate-to-body term.
     - second-fine-unit (tests/second.test) compares the fit's off-state and
       on-state loads of one fine unit with the charge that a 200 ps gate
       ramp moves through it, with the bank node held by its own pull-up and
       switch: 0.3765 against 0.3764 fF off and 0.8617 against 0.8617 fF on
       at tt, r 2.29 (``tclsh tests/second.test`` at commit a46a143). The fit reads the whole unit from .ac, bank node
       included, so no series term is assumed.
     - covered
   * - R4
     - high
     - For a 1 um pair Cox W L gives 16.6 fF, .ac at 1.2 V gives 15.1 fF
       and the charge over the swing only 11.45 fF. At the planned node the
       full code is predicted 29% low, and only about a third of the 544
       codes fall within 20%.
     - Each load is a charge-equivalent capacitance from .ac at several
       biases. Cox W L is only reported.
     - A unit test of the charge integral against a closed-form value, and
       the model proof.
     - partly covered (fit-integral-linear and fit-integral-quadratic in
       tests/fit.test check the integral against its hand value, and tables
       that are unsorted or have a gap fail. The model proof comes with the
       sizing issue)
   * - R5
     - high
     - A minimum pair at L 0.35 um (dC_u 1.18 fF) with LSB x I = 94 dC_u
       puts the ss_hot LSB at 1.01 MHz for 150 uA. The 0.45 MHz aim would
       need 247 uA.
     - A fine step of about 0.6 fF through a wider fine switch. The LSB x I
       relation is the governing budget, and every lvt device keeps
       L >= 0.35 um.
     - netcheck.test checks L >= 0.35 um and W >= 0.42 um on every lvt
       device of the resolved netlist. The lsb and current rows at every
       corner and the relation printed by the size step come later.
     - partly covered (the L and W check of the netlist, and the same limits
       on every device the tool writes, with fit-lvt-length, fit-lvt-width,
       fit-deck-limits and fit-short-inverter just past them. The rows and
       the printed relation come in the sizing and fine bench issues)
   * - R6
     - high
     - The unit's on/off ratio stays at 3.1 to 4.1 whatever its area. With
       the inverter's share, 165 MHz at ss_hot and 90 MHz at ff_cold have
       no solution, and the rows themselves hold by only about 3 to 5%.
     - The aims are 155 MHz and 93 MHz. The tool prints r, the inverter's
       share and the wiring share at each corner and refuses a sizing with
       no margin.
     - The range rows at every corner with the margin printed by size, and
       the crossings run.
     - to come (sizing issue)
   * - R7
     - medium
     - The first plan's figures came from a ring with no diffusion areas. It
       read 160 MHz at tt and a spread of 1.8, against 127.3 MHz and 1.97
       with them.
     - Extracted-style ad, as, pd and ps are used on every device of the
       plan.
     - netcheck.test checks ad, as, pd and ps on every device of the
       resolved netlist, with a device without diffusion geometry and one
       missing only ps as cases that must fail. Every device murex-tune
       writes carries ad, as, pd and ps from the same rules, and
       fit-geometry-as-drawn checks that its fine varactor, segment enable
       and coarse finger match those of the resolved netlist.
       fit-deck-netcheck runs the same netlist check on all 51 devices of a
       characterisation deck.
     - covered
   * - R8
     - medium
     - At the full code the ring runs near 50 MHz at ss_hot. A 120 ns
       transient then holds 6 periods, the measure fails and signoff voids
       the whole run.
     - The stop time of each transient is a count of periods of its code's
       predicted frequency.
     - The range bench at ss_hot and full code, which measures 49.9 MHz in
       a first run of 71.4 ns (the CI run of commit 36358f6 on two cores). ring.test: range-short-stop runs
       the range bench on the schematic with a stop time too short even
       after its repeat, and the run must fail with a message and print no
       f. ring-period-short does the same on a square wave.
     - covered
   * - R9
     - medium
     - Off bank nodes float and drift for microseconds. At ss_hot the
       frequency moves +0.7% at 120 ns and +2% at 1 us, which is 1 to 3 LSB.
     - A stop-time doubling test at code 0 at each corner sets the settling
       count. Schematic and extracted runs start the same way.
     - ``scripts/settling.sh``, periods 1, 2 and 20 at the fastest code
       of each corner on the extracted dco, in "Band DCO: sizing, extracted figures and simulation cost",
       Step halving and settling. The pull-ups
       hold every bank node, so there is no drift to double the stop time
       for.
     - covered
   * - R10
     - medium
     - Halving a 5 ps step moved f by 12.1 kHz, which is 2.7% of a 0.45 MHz
       LSB, and a rule on absolute f would force 2.5 ps. A fine step moved
       only 0.14% between 10 and 50 ps.
     - The step keeps the fine step within 2% of an LSB for dnl, lsb and
       monotonic, and f within 0.2% for range and the proof.
     - ``scripts/step_halving.sh`` on the extracted dco, in "Band DCO: sizing, extracted figures and simulation cost",
       Step halving and settling:
       f at the fastest range code at ff_cold moves 0.086% from 50 to 25 ps,
       the slowest 0.023% from 100 to 50 ps, band 0 coarse 0 at ff_cold
       (above every code the chain prints) 0.111% from 100 to 50 ps, and one
       fine step at tt 0.16% of an LSB from 50 to 25 ps.
     - covered (range at 50 and 100 ps, chain at 100 ps, the fine bench's
       50 ps)
   * - R11
     - high
     - The 544-code proof takes 1 to 2 CPU hours at the plan's step.
     - The proof uses a 100 ps step and 5 periods. CI runs the whole grid
       while it fits in 10 core-minutes, and past that a fixed list of
       codes, with the whole grid recorded before each release.
     - The proof's run time, recorded.
     - to come (proof issue)
   * - R12
     - medium
     - nfet_03v3_nvt at W 1 um, L 0.5 um reads 7.7 to 80 kohm with its gate
       at 0 V at every corner. Its .ac off-capacitance then describes no off
       state.
     - The switch comparison reports the 0 V resistance and states that the
       native switch has no off state at 1.2 V.
     - second-switch-native (tests/second.test): the fit marks
       nfet_03v3_nvt with no off state and gives no off-capacitance, and its
       0 V resistance at W 1 um reads 15.0 kohm from the fit and 14.0 kohm
       from an RC decay at tt (``tclsh tests/second.test`` at commit a46a143). The switch comparison itself comes with the
       switches step.
     - partly covered (the fit, the comparison to come)
   * - R13
     - medium
     - A layout fault without a build entry leaves the clean GDS in the
       copy, and the fault is never simulated.
     - Each layout fault has a build entry that regenerates the layout. A
       dead ring still prints its figures, with the measures expected to
       fail listed in may_fail.
     - ring_node_open is a [[fault]] entry whose build step runs
       ``make -B layout``, and signoff catches it in CI. The range bench
       counts the crossings at out before it measures, so a dead ring fails
       no measure and nothing is listed in may_fail. It prints its crossing
       count and no f, and signoff reports the fault caught because no
       f_max_mhz line was printed at any corner. The ring nodes are labelled
       in the dco top cell so that the bench's .ic still finds n0 in the
       faulty copy, whose extraction keeps only labelled names.
     - covered
   * - R14
     - medium
     - signoff measures the stretch rows at every corner in every run, and
       200 periods of transient noise at 5 ps take about 28 minutes a
       corner.
     - Each stretch bench stays within 5 core-minutes a run. The noise may
       be scaled, with linearity shown at two factors.
     - The budget table.
     - to come (stretch bench issue)
   * - R15
     - medium
     - With minimum fine units and 1 um coarse units, K rose 8.6% at both ss
       corners and M/K fell to 1.23, under the 25% overlap aim.
     - The tool checks K and the overlap at every corner.
     - range_overlap at every corner.
     - to come (sizing and range overlap issue)

Band stage review
-----------------

The review of the band stage read the requirements and the changed plan and
worked its cases on a study stage in schematic. Its findings, with the test or
run that covers each one in this landing:

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 24 21 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R16
     - high
     - The budget counted mono as one extracted stage, but its driver and
       load are dcde instances that signoff extracts too, and the
       ring_node_open fault ran the whole chain. That came to about 138 CPU
       minutes, 69 minutes on two cores.
     - range and chain are separate benches, mono's driver and load are a
       renamed schematic copy of the stage, and the budget is measured on
       the first redrawn layout with CI held to two cores.
     - The extracted cost of the redrawn dco at a 20 ps and a 50 ps step in
       "Band DCO: sizing, extracted figures and simulation cost", Simulation cost (``make study`` and the cost runs named
       there). It is
       1.6 to 2.1 CPU s per simulated ns at 50 ps, 2.3 to 3.0 times the
       plan's 0.7 s, and 1.42 to 1.46 s after the vss rails of flipped
       columns were kept apart (25e019f). range and chain are separate
       benches, and the fault runs range alone: two codes a corner, and only
       the fastest when the ring has stopped. CI's time per check on two
       cores is in "Band DCO: sizing, extracted figures and simulation cost", CI time on two cores (the CI run of commit
       36358f6 on two cores).
     - covered (range, chain and the fault. mono is not built)
   * - R17
     - medium
     - At tt 125 MHz lies in all three bands, and band 2 fails the current
       row. A chain inside one band can stop short of 150 MHz with no printed
       figure showing it.
     - Fine, LSB and current use the lowest band that holds 125 MHz. The
       chain may span bands, and its two ends are printed as overlaps past
       100 and 150 MHz.
     - The chain bench at every corner, which spans bands and prints both
       ends (the CI run of commit 36358f6 on two cores). chain.test: chain-short-top and chain-short-bottom
       give a negative end overlap when no code passes 150 or 100 MHz,
       chain-skip-none when no band above reaches the chain's top, and
       chain-edge-out a miss of 0.001 MHz at each edge. The fine bench
       takes the lowest band that holds 125 MHz (fine-run-band-above in
       fine.test). Band 2 of the sized dco draws 177.8 to 180.2 uA near
       125 MHz at tt (``bin/murex-tune prove`` at commit f33b83e), so the
       README (Ports of dco) tells a loop to settle in the lowest band.
     - covered (a loop's choice of band is its own)
   * - R18
     - medium
     - The study drew coarse bit k as one wide device, but the layout draws
       0.42 um fingers, which carry 12.5 to 13% less on/off charge. With
       fingers the slowest ff_cold code rises to 101.4 MHz with no wiring,
       so a better layout breaks range_low.
     - The schematic writes every coarse finger as drawn, and the coarse
       bank is sized for 10 fF a node.
     - netlist.test checks that every coarse varactor is one finger of
       w_cvar by l_cvar and that bit k holds 2^k units. On the extracted
       netlist the slowest code at ff_cold runs 80.3 MHz and the fastest at
       ss_hot 183.9 MHz (``make study`` at commit c118ccc).
       second-coarse-unit and second-coarse-narrow (tests/second.test): the
       fit of 16 fingers matches eight cunit instances within 0.02%, and
       carries 12.49% less on-minus-off charge than one 6.72 um device
       where the simulation gives 12.50% (``tclsh tests/second.test`` at
       commit a46a143).
     - partly covered (the schematic draws fingers and the extracted ring
       holds both rows. At 10 fF a node the slowest ff_cold code reads
       95.0 MHz, on the issue's limit, so the coarse bank is not yet sized
       for a better layout, see "Band DCO: sizing, extracted figures and simulation cost", First sizes)
   * - R19
     - medium
     - Rise 3 of out falls 2.13 to 2.27 periods after the start, so a stop
       time of 2.6 predicted periods fails whenever the prediction is more
       than 14.5% high, and signoff voids the whole run.
     - Stop times count periods of a frequency well below the prediction,
       f is taken over the last full period, and a run with too few
       crossings is repeated once with twice the stop time.
     - ring.test: range-expected-high runs the range bench on the schematic
       with both expected frequencies 30% high, and it measures both codes
       within 0.01% of the reference run. range-short-stop and
       ring-period-short must fail loudly, ring-period-repeat shows the
       repeat with twice the stop time, and ring-period-last that the short
       first period is never the one measured.
     - covered
   * - R20
     - medium
     - One fine unit's step is 0.485 fF, so LSB x I = 94 dC_u gives 45.6
       where the ring gives 56 to 60. Sized through the relation, a 0.7 MHz
       aim lands near 0.91 MHz.
     - The relation is a first estimate only. ``size`` works from
       ``predict``, which weighs the load by edge and counts the buffer and
       crowbar current.
     - The model proof at tt and the lsb row at every corner (sizing and
       fine bench issues).
     - to come
   * - R21
     - high
     - The budget summed 106 of 120 CPU minutes as if every stage used both
       cores. Build and tests run on one core, signoff kept two cores only
       84% busy, one mono sample took 19.9 CPU s and a P1 fine code about
       17 CPU s, so CI would end near 63 minutes even with perfect packing.
     - The budget is kept in wall minutes on two cores, with the serial
       stages whole and signoff at 1.7 cores. A sparse chain, the extracted
       dco near 1.1 CPU s per ns, the suite's slow files beside each other
       and shorter mono windows bring CI under 60 minutes.
     - CI held to two cores with each new bench and fault, in "Band DCO:
       sizing, extracted figures and simulation cost", CI time on two
       cores. This landing adds the proof's fixed list to the suite and the
       prediction of the chain's codes to CI, and records that run.
       The chain now measures a sparse cover planned from the prediction
       (chain-sparse-plan and chain-sparse-refill in chain.test), 18 to 20
       codes a corner against 36 to 38 for the dense chain, and the suite
       runs its files beside each other ("CI time on two cores").
       The chain's pairs inside a band and the fine steps now run over P1
       (chain-inner-p1 in chain.test, finebench-periods in
       finebench.test), and CI held to two cores with the fine bench and
       fine_unit_doubled is recorded in the same note. The sized layout
       measures 1.08 and 1.14 CPU s per ns on a quiet machine ("Simulation
       cost of the sized layout"). With the mono bench and
       switch_drain_short, CI held to two cores ended in 2,775 s ("CI with
       the fine and mono benches" in the same note), and mono takes 18.3 s
       a sample.
     - covered
   * - R22
     - high
     - The coarse row pitch is max(w_cvar, w_csw, w_cpu) + 0.28 um, so
       widening w_csw to about 1.05 um for the coarse lag adds about 8.5 fF
       of ring poly over field a node. A wiring model fitted on finger
       count alone misses it, and a candidate sized to 165 MHz at ss_hot
       lands near 149 MHz, under range_high.
     - A geometric wiring model from the drawing rules, checked on a layout
       it was not fitted on. The chosen candidate is characterised, drawn,
       extracted and predicted again before ``write`` accepts it.
     - The wiring model of tool/murex/layout_model.txt takes ring poly
       over field, strap crossings and spine length from the drawing code
       and is checked on a layout it was not fitted on, nf_cvar 4 with
       w_csw 0.52 um (geometry.test, and the note "Ring wiring and area
       against the column geometry"). ``check`` predicts the drawn
       candidate again from its own fit and extracted wiring and refuses a
       table that lost margin (size-accept in size.test). In the sizing
       run the first round's table lost 0.16 points and was refused
       ("Sizing").
     - covered
   * - R23
     - high
     - At tt band 0 tops out at 127.4 MHz, 1.9% over 125 MHz, and band 1
       draws about 1.32 times band 0's current at the same frequency. A
       prediction 2% high moves the fine bench into band 1, where a
       candidate predicted at 115 uA reads about 152 uA and fails the
       current row. The prediction also left out the crowbar current.
     - 125 MHz at least 8% under band 0's top at tt, or the current scored
       as the greater of both bands. Crowbar charge from .op runs along the
       switching path, checked against the extracted 105.2 uA.
     - characterise adds .op runs of the base inverter, an enabled
       segment, the dummy load and the buffer along the switching path,
       fit keeps their mean pull-up and pull-down currents, and predict
       counts them over the edge at each input (predict.test checks the
       crowbar charge against the currents integrated in its comment).
       At band 0's top at tt on the extracted dco the prediction gives
       146.3 uA and the ring 106.5 uA (``make proof-extracted`` at commit
       4afefde), and the crowbar term carries that error ("Model proof").
       The 8% rule comes with ``size``, and the fine-bench case with the
       fine bench.
       The crowbar path was then changed to the lagged one of R31, and on
       the schematic proof list the current reads -3.1 to +0.1% against the
       ring (prove-fixed-current in prove.test). size applies the 8% rule
       (size-band-top in size.test).
       The fine bench moves to band 1 when band 0 tops out just under
       125 MHz, and takes the current there (fine-run-band-above in
       fine.test, finebench-band-above in finebench.test). On the extracted
       sized dco band 0 holds 125 MHz at tt and the current there is
       113.9 uA ("Fine bank near 125 MHz").
     - covered
   * - R24
     - medium
     - The chain's end overlaps compare one code with 100 or 150 MHz, so
       they carry P1's whole offset, which depends on the code. The low end
       at ff_cold would read up to 0.2 MHz high against a least overlap of
       0.304 MHz, so a true gap could pass. Band-entry pairs are off by
       about 0.14 MHz the same way.
     - P2 for the ends, the band-entry pairs, range, the proof and idd_ua.
       P1 only for differences inside a band.
     - range and chain measure the last full period, which starts at the
       second rising crossing or later (ring.test). ``prove`` does the same
       with its floor at 0.8 of the prediction, and takes the supply
       current over that period (finesecond-current in finesecond.test). The
       chain takes its two ends and its band entries over P2 and its pairs
       inside a band over P1 (chain-kinds and chain-inner-p1 in
       chain.test). A chain whose low end lies at 100.05 MHz over P2 and
       99.85 MHz over P1 prints the gap (chain-low-end-p2), and the sparse
       cover inserts the next slower code there (chain-sparse-low-end-p2).
       The fine bench takes the LSB and idd_ua over P2 and the DNL steps
       over P1, divided by their own mean step.
     - covered

   * - R25
     - high
     - The extracted ring reads 2 to 8% slower than the prediction, so a
       band 0 top predicted at 135 MHz could land at 124 to 132 MHz
       (estimate), and the current score jumps about 1.32 times at the
       8% bound, which the maximin will sit on.
     - Require more than 8%, or tie the bound to the bias that the proof
       measures.
     - Not changed. The bias is smallest at band 0's top: +2.2% at 0 0 0
       on the extracted dco at tt (``make proof-extracted`` at commit
       4afefde), against the 8% of the rule, and the 2 to 8% spread
       belongs to the slow codes. size scores the greater current of
       bands 0 and 1 whenever band 0's top lies under 8% (size-band-top
       in size.test with 7.9% and 8.1%).
     - open (the sized ring's own band 0 top is compared in "Sizing")
   * - R26
     - high
     - The limits are judged on a prediction that reads high, and the
       check after extraction predicts again, so the bias is never seen.
       A candidate predicted at 150 to 163 MHz at ss_hot can extract at
       138 to 160 MHz (estimate), and the ss 125 C, 1.15 V crossing runs
       0.923 times ss_hot.
     - Judge the frequency limits on the prediction derated by the worst
       bias, predict the supply crossings, or refuse a drawn candidate on
       a ring run of its range codes.
     - size judges range_high at the prediction over 1.08, the worst f
       error on the extracted dco rounded up (size-fast-bias and
       size-limits in size.test). range_low keeps the raw prediction,
       which reads high and so errs on the safe side. The sized DCO's
       range and chain run on its extracted layout in every CI run.
     - partly covered (the crossings are not predicted, and the check
       predicts and does not simulate)
   * - R27
     - medium
     - The base inverter and the segments are written as single devices of
       nf x w, while extraction may give one device a finger. The lvt nfet
       current per um at W 0.42 / 0.70 / 1.40 um is 110.8 / 122.2 / 128.4 uA
       at tt, so the band 2 drive split into fingers falls 6.7% at ss_hot,
       and linear width scaling misses the narrow-width slope.
     - Check how the fingers are extracted, write and characterise them as
       drawn, and fit drive at two widths.
     - Not checked yet. The chosen candidate is characterised at its own
       sizes before its table is accepted, which catches the scaling error
       of the search but not the device split.
     - open
   * - R28
     - medium
     - The coarse lag's time constant is the switch's on-resistance times
       the unit's inversion capacitance, about Cox W L of its fingers, not
       the bank node's drain capacitance. One unit of two fingers on a
       0.42 um switch holds 96.7% (tt) and 95.9% (ss_hot) of its on-charge
       at the end of a ramp of 2 t_d.
     - tau = R_on(w_csw) x Cox W L of every finger on the bank node.
     - ``::murex::size::lag`` takes tau that way, at the fit's Ron at the
       switch's width, and size cuts each unit's on-load to that share in
       an edge of 1.6 ns before it predicts (size-lag-hand and
       size-lag-coarse in size.test). The lag is counted, not met by
       width, because the wider switch breaks the layout (R29).
     - covered in size. The ring proof keeps the settled load, which the
       schematic ring matches ("Model proof")
   * - R29
     - medium
     - Only w_csw = w_cpu = 0.42 um keeps the coarse row pitch within the
       LU.2 reach, so most of the grid cannot be drawn, and w_fpu is
       refused only because it is tied to w_cpu.
     - Drop those grid points or price a tap row. Untie w_fpu.
     - size asks ``::murex::geometry::drawable`` for every candidate and
       drops those that break LU.2 or psdm.2 as drawn (geometry.test).
       w_fpu is a grid size of its own.
     - covered
   * - R30
     - low
     - The fine unit's loads are linear in W with an intercept of about
       -0.09 fF, so scaling from 0.42 to 0.60 um reads the fine step 2.7 to
       3.9% low.
     - Fit the fine unit at two widths and interpolate.
     - The chosen candidate is characterised at its own sizes and its LSB
       predicted again before the table is accepted ("Sizing").
     - partly covered (the search still scales one fit)
   * - R31
     - low
     - The lagged crowbar path reads 48 to 106% of a chain's simulated
       crowbar charge, but the term is under 2% of the switched charge.
       Its 25 even points put two or three samples where current flows.
     - Keep the path, sample it finely between s 0.45 and 0.75.
     - characterise reads the lagged path at 25 points. On the schematic
       proof list the current now reads -3.1 to +0.1% against the ring,
       where the old path read +23 to +27% (prove-fixed-current in
       prove.test).
     - covered (the finer sampling is not built)
   * - R32
     - low
     - Margins are continuous, so an exact tie never happens, and a wider
       switch can win on rounding.
     - Least margins within 0.005 are a tie, going to the smaller area.
     - ``::murex::size::rank`` (size-rank-tie in size.test).
     - covered
   * - R33
     - high
     - The mono bench's first window (3.0 ns, the driver's input falling
       1.45 ns after it rose) reversed the stage's input before its output
       had settled: at fine 16 the output reached 1.10 V of 1.2 V. The
       mean step read 3.14 ps against 5.67 ps with the edges 8 ns apart,
       and it shrank along the code. A stand-in ring of the review lost
       68% of its step the same way.
     - Each edge runs from the operating point, where every node has
       settled. With the driver's input reversing 3.5, 5.0 and 8.0 ns
       after it rose, the mean step read 5.632, 5.671 and 5.672 ps, and
       the ring leaves a node about 3.2 ns after its last edge.
     - ``::murex::mono::measure`` runs one transient of 2 ns for each
       edge (mono-deck in mono.test, "Mono bench" note).
     - covered
   * - R34
     - high
     - With the driver stepping its fine code together with the stage
       under test, the driver's own bank slows the stage's input edge.
       That change is about 46% of the step, and with switch_drain_short
       planted in the stage alone, step 8 still read 0.46 mean steps, so
       the fault was missed. In the ring the fault is in all five stages.
     - Driver and load hold fine 8 on control lines of their own, so each
       step is the stage's own bank's. The review found the held code to
       move the least step by under 0.3% between fine 0, 8 and 16. A
       stage's bank slows its own edge and the next stage's with the same
       sign, so a ring whose every stage passes is monotonic.
     - switch_drain_short is caught with step 8 at 0.013 mean steps
       (mono-deck and monobench-small-step in mono.test).
     - covered
   * - R35
     - medium
     - ngspice draws mismatch in netlist order, so the ring's five stages
       at one seed draw other devices than the bench's one stage, and a
       ratio of ring step to stage step taken from the same bench partly
       proves itself.
     - The ring step is held to the sum of five stage steps at one seed
       within a band set from the run without mismatch (1.067). Drawing
       each device's offsets from the seed and the instance path in the
       netlist script, so the bench could carry each ring stage's own
       draws, was proposed and is not built.
     - monosecond-tie in monosecond.test.
     - partly covered (per-instance draws not built)
   * - R36
     - low
     - A delay taken to the stage's own output leaves out the change its
       bank makes in the load's delay through the slower edge, about half
       of the stage's share of the ring step.
     - The delay runs from the stage's input to the load's output, and
       five such steps come to 1/1.067 of the ring step.
     - ``::murex::mono::measure``, monosecond-tie.
     - covered
   * - R37
     - low
     - One stage is judged where the ring averages five, so the row is
       stricter than the ring. The least step lies far from 0.1 of the
       mean (0.94 to 0.96 in the review's stand-in over three seeds, 0.983
       on the extracted stage without mismatch), so only a gross defect
       fails.
     - Say that the row judges one stage a sample.
     - The bench prints it on its first line, and the README and the
       "Mono bench" note say so.
     - covered

Second review
-------------

The second review of the plan found five cases by reading the plan and the
specification. We ran the shortest simulation that shows each one on the
first-cut schematic, with the decks in benches/review. Every figure below was
printed by ``make review`` or ``make first-look`` at commit 03781f8, when
they ran on the first cut, which is now the paper stage dcde_paper. The
stage proxy drives one dcde from an ideal 150 MHz source into a second dcde
and measures the stage delay once a period.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 13 20

   * - Case
     - Failing case
     - Run and result
     - Answer
     - Where it stands
   * - 1
     - The budget takes r of about 4 for the fine bank too. With the fine
       bank's real r of 1.9 the ring cannot meet both range rows, which need
       a frequency ratio of about 2.95 between ss_hot code 0 and ff_cold full
       code.
     - The schematic ring (ring.sp) runs 157.8 MHz at ss_hot code 0 and
       stops at 121.3 MHz at ff_cold full code. With the measured spread of
       1.68 between the corners at code 0, the rows need a span of at least
       2.52 at ff_cold, and the ring's own span is only 2.04 to 2.19 at
       every corner. The extracted ring runs 137.7 MHz at tt code 0
       against 201.6 MHz in schematic, because the layout adds about 34 fF
       of wiring to every ring node. The case holds.
     - answered by the band stage
     - The paper stage could not be widened enough, so the band stage
       replaced it. Its extracted ring runs 183.9 MHz at the fastest code at
       ss_hot and 80.3 MHz at the slowest at ff_cold (``make study`` at
       commit c118ccc), and the range bench now measures both rows at every
       corner in CI ("Band DCO: sizing, extracted figures and simulation cost", Range and chain benches).
   * - 2
     - Floating bank nodes drift for microseconds, so a stop-time doubling
       test can pass with most of the drift still to come.
     - At ss_hot code 0 from the operating point (settle.sp), the delay is
       422.9 ps at 80 ns, 416.6 ps at 160 ns and 399.3 ps at 3 us. Doubling
       the stop time moves it by 1.5%, so the test does flag the drift from
       this start, but 5.9% is still to come after 80 ns and the bank nodes
       settle only after several microseconds (b4 averages 0.11 V at 80 ns
       and 0.26 V at 3 us). The case holds in part.
     - answered by the pull-ups
     - Every bank node of the band stage is held by its switch or its
       pull-up, so the ring starts settled. On the extracted ring periods 2
       and 20 agree within 0.002% at every corner, and only the first period
       after the start is 0.04 to 0.05% short ("Band DCO: sizing, extracted figures and simulation cost", Step halving
       and settling). The range
       and chain benches measure the last full period, never the first.
   * - 3
     - After a code change the switched-off bank node floats and the
       frequency drifts by several LSB for microseconds. No bench changes
       code in a running ring.
     - At tt (code_step.sp), switching c4 off at 200 ns leaves 5.5 ps of
       the delay step still to come at 300 ns and 1.8 ps at 1.2 us, against
       a fine step of 1.03 ps (lsb.sp). That is 5.3 and 1.7 LSB. A copy of
       the stage with a pfet_01v8_lvt from each bank node to vdd, gated by
       the bank's own bit (pullup.sp), keeps a switched-off bank at vdd. It
       cuts the code 0 delay at tt from 338.5 ps to 316.7 ps and leaves the
       full-code delay at 585.5 ps, so the span grows from 1.73 to 1.85 at
       tt and from 1.75 to 1.78 at ff_cold. The case holds.
     - fixed in the band stage
     - The band stage has a pull-up on every bank node, on the same bit as
       its switch. It is part of the changed plan that the band stage
       review read (R16 to R20).
       bankcheck.test checks every bank node of the resolved netlist, with a
       missing pull-up and a pull-up on the wrong bit among its failing
       cases. The fine bench that measures dnl comes later.
   * - 4
     - Overlap is taken only between coarse codes whose segments meet 100
       to 150 MHz, so a gap that straddles a band edge is never measured.
     - By reasoning. If code c ends at 151 MHz and code c+1 starts at
       149 MHz, segment c does not meet the band, the pair is skipped, and
       nothing covers 149 to 150 MHz. The case holds.
     - fixed in the chain bench
     - The chain starts at the fastest segment whose slow end lies at or
       below 100 MHz, walks every coarse code up to the first segment whose
       fast end reaches 150 MHz, crossing bands where a band runs out, and
       prints the two ends as overlaps past 100 and 150 MHz beside every
       pair. chain.test holds the cases of a gap, of an end short of an edge
       and of a miss of 0.001 MHz at each edge.
   * - 5
     - No load is defined at out, so the buffer can be signed off into an
       open pin.
     - At ss_hot with 150 MHz into one stage (out_load.sp), the drawn
       buffer of four fingers swings out from -0.004 V to 1.223 V into
       100 fF with a 663 ps rise, and still reaches 1.209 V into 300 fF.
       The claim that the swing is lost near 100 fF does not hold for this
       buffer, but the missing load definition does.
     - fixed
     - The port table of the README limits out to 100 fF, and the first-look
       and ring decks put 100 fF on out. Every later bench of dco does the
       same.

Not examined
------------

The design reviews did not examine the following:

- DRC, LVS and extraction run times, and the cost of simulating the
  extracted ring. drc, lvs and pex run in CI through signoff, in 22 s in
  all. The cost that matters is the simulation of the extracted ring, which
  the budget note ("Band DCO: sizing, extracted figures and simulation cost") records for the band stage: 1.42 to 1.46 CPU s per
  simulated ns at a 50 ps step, against 0.30 s for the schematic, most of it
  in factoring the matrix of the reduced supply network. The chain bench
  alone takes 50 of the about 58 CPU minutes of signoff in the CI run of
  commit 36358f6. Every deck of the extracted ring uses klu. At commit
  204ee7c the first 3 ns of the first cut's extracted ring took 106.8 s with
  ngspice's default solver and 11.8 s with klu.
- The area of a drawn layout. signoff's lvs check prints the area of dcde and
  dco, 517.6 um2 and 3,326.9 um2 for the band stage at commit c118ccc,
  against the 12,000 um2 of the area row.
- The tool's handling of bad inputs. The parameter reader, the netlist
  resolution and the layout script have tests for a missing, garbled or
  incomplete parameter file (param.test, netlist.test, layout.test), and
  characterise, fit, predict, prove, compare and switches have their own
  cases of missing, garbled and truncated inputs (fit.test, predict.test,
  prove.test, compare.test, switches.test), and so do size, check and
  write (size.test) and the geometric models (geometry.test).
- The 3T-NAND study. This is not yet covered.
- The delay line. This is not yet covered.
