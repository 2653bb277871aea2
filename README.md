# murex-tune

The design is a ring DCO on SKY130 at 1.2 V. Five dcde stages make the ring, and each stage is an lvt inverter loaded by a 5-bit binary coarse varactor bank and a 16-unit thermometer fine bank. murex-tune is the sizing tool for such varactor-loaded delay elements that is being built on this ring. Its netlist and its Magic layout are drawn from one parameter file, then signed off and simulated again after extraction.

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
| cells/ | the netlist of dcde and dco, and the parameter file cells/dco.param |
| layout/ | Magic scripts that draw dcde and dco from the parameter file |
| scripts/ | build scripts, such as the netlist resolution |
| signoff/ | the signoff configuration and its pending list |
| tool/ | the murex Tcl package: parameter files and the netlist check |
| tests/ | the test suite, its input cases and its known misses |
| doc/ | design notes |

## Ports of dco

| port | direction | function |
| --- | --- | --- |
| vdd | supply | 1.2 V |
| vss | ground | ground, substrate and guard ring |
| c0 to c4 | input | coarse code, binary, c0 is the LSB |
| f0 to f15 | input | fine code, thermometer, f0 switches first |
| out | output | buffered ring node n0, at most 100 fF of load |

A higher code lowers the frequency. Every bench of `dco` puts 100 fF on out.
