# Range at the crossings of the corners

The specification's corners are tt, ss_hot (ss, 125 C) and ff_cold (ff, -40 C), all at 1.2 V. The range rows can also be threatened where process, temperature and supply cross in ways the three corners do not cover, and where the extracted wiring spreads against the transistors. `make crossings` (scripts/crossings.sh) runs the range bench on the extracted dco at each such point. It ran once at commit 83b80bc, whose layout is that of a119868, the sized dco.

## Process, temperature and supply

Each point is `signoff sim signoff/dco.toml range` at a corner with its temperature or supply moved by `--at`.

| Point | Run | Threatens | f_max_mhz | f_min_mhz |
|---|---|---|---|---|
| ss, -40 C, 1.2 V | `--corner ss_hot --at temp=-40` | range_high | 193.19 | 57.90 |
| ss, 125 C, 1.15 V | `--corner ss_hot --at vdd=1.15` | range_high | 171.15 | 49.08 |
| ff, 125 C, 1.15 V | `--corner ff_cold --at temp=125 --at vdd=1.15` | range_low | 243.91 | 67.50 |
| ff, -40 C, 1.25 V | `--corner ff_cold --at vdd=1.25` | range_low | 322.18 | 90.49 |

Both range rows hold at every point. The nearest is ff at -40 C and 1.25 V, whose slowest code lies 9.5 MHz under 100 MHz, against 16.1 MHz at ff_cold itself. The fastest code at ss and -40 C runs faster than at ss_hot (185.42 MHz in the sign-off run of the sized DCO at commit a119868, in "Sizing"), so no temperature inversion shows at the fastest code. The 1.15 V point takes 14.27 MHz (7.7%) off the fastest code at ss_hot and leaves it 21.15 MHz above 150 MHz.

## Supply near 125 MHz

The supply step row of the stretch rows asks for a frequency shift under 5% for a 50 mV step near 125 MHz. Its bench is not built yet, but the fine bench at 1.15 and 1.25 V gives the settled shift of the code that holds 125 MHz at tt. `signoff sim signoff/dco.toml fine --corner tt`, alone and with `--at vdd=1.15` and `--at vdd=1.25`, ran at commit f33b83e, and each run measured band 0 coarse 2 over P2 before its search went on (f in MHz from the bench's log):

| Code | 1.15 V | 1.2 V | 1.25 V | Shift at 1.15 V / 1.25 V |
|---|---|---|---|---|
| band 0, coarse 2, fine 0 | 115.30 | 125.83 | 136.31 | -8.37% / +8.33% |
| band 0, coarse 2, fine 16 | 104.84 | 114.21 | 123.49 | -8.20% / +8.13% |

Both ends of this segment and the fastest code at ss_hot (-7.7% at 1.15 V) move by more than 5%, so the built dco misses the row. At 1.15 V band 0 tops out at 121.89 MHz at tt, and the fine bench then holds 125 MHz in band 1 (coarse 11, fine 5) at 130.0 uA.

## Passives against transistors

signoff's res and cap corners change the kit's resistor and capacitor models, not the extracted wiring, so they leave this block unmoved. Every capacitor and resistor line of the extracted dco is scaled instead (scripts/scale_wiring.tcl), by the spread that the kit's OpenRCX rule files for Magic (rules.openrcx.sky130A.min.magic, nom and max in the kit's openlane folder) give between their min and max tables and the nom one:

| Layer | Capacitance to substrate, max / min against nom | Sheet resistance, max / min against nom |
|---|---|---|
| li1 | +24.5% / -16.4% | +32.8% / -18.0% |
| met1 | +28.5% / -17.7% | +16.0% / -16.0% |
| met2 | +27.1% / -14.7% | +16.0% / -16.0% |
| met3 | +46.9% / +6.4% | +19.1% / -19.1% |
| met4 | +17.9% / -12.1% | +19.1% / -19.1% |

The capacitances are the ground terms of each layer's OVER 0 table at its third spacing entry, and the resistances the first entries of its RESOVER 0 table. The coupling terms of those tables read about twice the nom value in both the min and the max file, so they give no spread and were not used. The ring's wiring lies mostly on li1 and met1, so the capacitors are scaled by met1's +28% and -18%, and the resistors by li1's +33% and -18%. The rule files hold metal layers only: poly over field, diffusion and the wells have no spread there, and they are scaled by the same factors as the metal, which is an assumption and not a figure of the kit.

| Point | Wiring | Threatens | f_max_mhz | f_min_mhz |
|---|---|---|---|---|
| ss_hot | capacitors x 1.28, resistors x 1.33 | range_high | 170.57 | 50.24 |
| ff_cold | capacitors and resistors x 0.82 | range_low | 315.89 | 87.14 |

These two ran with `scripts/run_bench.sh benches/range.sp NAME PROCESS TEMP NETLIST` on the scaled copies of the netlist that `signoff extract signoff/dco.toml dco` wrote. The fastest code at ss_hot loses 14.8 MHz (8.0%) and keeps 20.6 MHz above 150 MHz, and the slowest code at ff_cold gains 3.2 MHz and stays 12.9 MHz under 100 MHz. No block stopped or missed a row at any crossing, so no row was added.
