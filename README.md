# murex-tune

The design is a ring DCO on SKY130 at 1.2 V. Five dcde stages make the ring. Each stage is an lvt base inverter with two tri-state drive segments beside it (the drive band), loaded by a 5-bit binary coarse varactor bank and a 16-unit thermometer fine bank. Every bank node is held at vss by its switch when its bit is high and at vdd by a pull-up when it is low. murex-tune is the sizing tool for such varactor-loaded delay elements that is being built on this ring. The netlist and the Magic layout are drawn from one parameter file, then signed off and simulated again after extraction. The varactor DCO paper's own stage, with floating bank nodes, is kept as dcde_paper in cells/dcde_paper.spice for comparison. It is not laid out.

## Set-up

```
make
make test
```

`make` builds the netlist and the layout and prints the signoff verdict of drc, lvs and pex. `make test` runs the test suite, which ends with a line of the form `N passed, N failed`. A test that is known to fail for now is listed in tests/misses.txt with its reason, and is reported as a known miss without failing the run.

## Tools

The project needs:

- tclsh 8.6 with tcltest, and make
- Magic, netgen and ngspice
- the sky130A kit under `PDK_ROOT` (default /opt/pdk)
- `signoff`, the machine's sign-off command

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails is on signoff/pending.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | the netlist of dcde and dco, its parameter file cells/dco.param, and the paper stage dcde_paper |
| layout/ | Magic scripts that draw dcde and dco from the parameter file |
| scripts/ | build scripts, such as the netlist resolution |
| signoff/ | the signoff configuration and its pending list |
| tool/ | the murex Tcl package: parameter files, the netlist and bank-node checks, and the wiring summary of an extracted netlist |
| benches/ | study decks of the extracted ring and the review decks |
| tests/ | the test suite, its input cases and its known misses |
| doc/ | design notes |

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

## Studies

`make study` extracts dco and runs the decks of benches/study on the extracted netlist: the wiring on each ring node, the fastest and slowest codes and the settling at tt, ss_hot and ff_cold, and the simulation cost at tt. `make review` runs the second review's decks on the paper stage. Their figures are in doc/budget.md and doc/design_review.rst.
