# Dual-band D-band LNA

A two-stage low-noise amplifier for an industrial FMCW radar receiver in IHP SG13G2. Both stages are npn13G2
cascodes. A single npn13G2 shunt switch in the interstage network selects the 125 GHz band (BAND low, switch
off) or the 140 GHz band (BAND high, switch on), and the output network's load reflection is chosen so that the
gain of the two band states is balanced. The amplifier is power-cycled between chirps by EN, and its bias
settles within 100 ns of the enable edge.

```
             VCC (2.5 V)                                VCC
              |  L6                                      |  L8
RFIN -[C_in]-[L1]-+-> STAGE1 --A--[C_is]-[L5]--> STAGE2 --B--[L7]-[C_out]- RFOUT
                  |    ^  ^    |                 ^  ^
                 L2    |  |  [C_sb]-[L_sw]-W     |  |
                  |    |  |          L11 || SWITCH <-- drv --+
               [C_g]   |  |                 |    |  |        |
                 GND  vb1 vcas1            GND  vb2 vcas2  DRIVER <-- EN, BAND, VDDL
                       +--+------ BIAS <-- enh, enhb -------+
```

## Results

<!-- results: written by make results -->
<!-- end of results -->

## Getting started

The two commands below set up everything on a fresh machine of this kind (a Python virtual environment in
`build/venv` with the packages of `requirements.txt`, and the xschem netlists) and then run.

| Command | What it does |
|---|---|
| `make sparam` | S-parameters of both band states at typical, printed and plotted to `doc/sparam_tt.png` |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending`. `.ci/run` calls this |

`make sim BENCH=noise CORNER=slow_hot` runs one testbench at one corner, and `make signoff` runs the sign-off
alone.

### Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the testbenches at every corner and the mismatch samples and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 | every simulation, with the PDK's OSDI models |
| xschem | netlists of the leaf cells |
| IHP SG13G2 PDK | under `$PDK_ROOT` (default `/opt/pdk`) |
| Python 3.11 | measurements, the model and the plots, with numpy, scipy, scikit-rf and matplotlib |

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| RFIN | RF input | 50 ohm, DC-blocked | |
| RFOUT | RF output | 50 ohm, DC-blocked | drives the following mixer |
| VCC | supply | 2.5 V +-5% | stages, bias, driver output |
| VDDL | supply | 1.2 V +-10% | input inverters of EN and BAND |
| GND | ground | 0 V | substrate and RF ground |
| EN | input | 1.2 V CMOS | 1: amplifier on. 0: every static path off, every HBT base at GND |
| BAND | input | 1.2 V CMOS | 0: low state, 125 GHz. 1: high state, 140 GHz |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: lna_stage1, lna_stage2, lna_switch, lna_driver, lna_bias |
| `netlist/` | the levels above in SPICE: passive models, matching networks and decoupling, the top cell `lna` |
| `benches/` | ngspice testbenches sparam, noise, wakeup, standby and p1db, and the block decks of the model |
| `lna/` | measurements of the testbench results, the cascade model and the plots |
| `signoff/` | the sign-off configuration, the copy of the specification's limits and the open items |
| `tests/` | unit tests of the measurements and the model, with their input cases in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |
