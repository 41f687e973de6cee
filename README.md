# Dual-band D-band LNA

A two-stage low-noise amplifier for an industrial FMCW radar receiver in IHP SG13G2. Both stages are npn13G2
cascodes. A single npn13G2 shunt switch in the interstage network selects the 125 GHz band (BAND low, switch
off) or the 140 GHz band (BAND high, switch on), and the output network's load reflection is chosen so that the
gain of the two band states is balanced. The amplifier is power-cycled between chirps by EN, and its bias
settles within 100 ns of the enable edge.

```
                                VCC (2.5 V)                              VCC
                                 |  L6                                    |  L8
RFIN -+-[C_in]-[L1]-+-> STAGE1 --A--[C_is]-[L5]---------+-> STAGE2 -------B--[L7]-[C_out]- RFOUT
      |             |    ^  ^    |                      |    ^  ^
   [R_dc]          L2    |  |  [C_sb]-[L_sw]-W          L9   |  |
      |             |    |  |          L11 || SWITCH <------------- drv -+
    L_dc          [C_g]  |  |           |               |    |  |        |
      |             |    |  |          GND            [C9]   |  |        |
     GND           GND  vb1 vcas1                      GND  vb2 vcas2  DRIVER <-- EN, BAND, VDDL
                         +--+------------ BIAS <-- enh, enhb ------------+
```

## Results

<!-- results: written by make results -->
Figures of `signoff run signoff/lna.toml`, read from its `spec/values.csv`. Typical is the tt corner, worst is the value nearest its limit (or past it) over corners and samples.

| Row | Figure | Limit | Typical | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| gain_low_typ | S21 at 125 GHz, low state, typical | at least 12 dB | 19.22 | 19.22 | tt | extracted | met |
| gain_high_typ | S21 at 140 GHz, high state, typical | at least 12 dB | 19.03 | 19.03 | tt | extracted | met |
| gain_low | S21 at 125 GHz, low state, extracted core | at least 10 dB | 19.22 | 11.74 | slow_hot | extracted | met |
| gain_high | S21 at 140 GHz, high state, extracted core | at least 10 dB | 19.03 | 10.48 | slow_hot | extracted | met |
| gain_low_mc | S21 at 125 GHz, low state, under mismatch, every corner | at least 10 dB |  | 18.19 | tt sample 12 | extracted | met |
| gain_high_mc | S21 at 140 GHz, high state, under mismatch, every corner | at least 10 dB |  | 17.79 | tt sample 5 | extracted | met |
| s11_low_mc | S11 at 125 GHz, low state, under mismatch, every corner | at most -7 dB |  | -10.79 | tt sample 8 | extracted | met |
| s11_high_mc | S11 at 140 GHz, high state, under mismatch, every corner | at most -7 dB |  | -9.571 | tt sample 14 | extracted | met |
| power_high_mc | supply power, high state, under mismatch | 0 to 40 mW |  | 38.94 | tt sample 4 | extracted | met |
| nf_low | noise figure from .noise at 125 GHz, low state, 290 K source, extracted core | 0 to 9 dB | 6.185 | 8.82 | slow_hot | extracted | met |
| nf_high | noise figure from .noise at 140 GHz, high state, 290 K source, extracted core | 0 to 9 dB | 6.493 | 9.582 | slow_hot | extracted | missed |
| nf_low_mc | noise figure at 125 GHz, low state, under mismatch, every corner | 0 to 9 dB |  | 6.374 | tt sample 20 | extracted | met |
| nf_high_mc | noise figure at 140 GHz, high state, under mismatch, every corner | 0 to 9 dB |  | 6.687 | tt sample 12 | extracted | met |
| s11_low | S11 at 125 GHz, low state, extracted core | at most -7 dB | -12.87 | -7.535 | fast_cold | extracted | met |
| s11_high | S11 at 140 GHz, high state, extracted core | at most -7 dB | -12.44 | -7.557 | fast_cold | extracted | met |
| mu_low | least mu from 1 to 220 GHz, low state | at least 1 | 1.041 | 1.032 | fast_hot | extracted | met |
| mup_low | least mu-prime from 1 to 220 GHz, low state | at least 1 | 1.062 | 1.057 | slow_cold | extracted | met |
| mu_high | least mu from 1 to 220 GHz, high state | at least 1 | 1.041 | 1.032 | fast_hot | extracted | met |
| mup_high | least mu-prime from 1 to 220 GHz, high state | at least 1 | 1.062 | 1.057 | slow_cold | extracted | met |
| wakeup_low | EN edge until both collector currents stay within 3% of final, low state | 0 to 100 ns | 40.55 | 55.7 | slow_cold | extracted | met |
| wakeup_high | EN edge until both collector currents stay within 3% of final, high state | 0 to 100 ns | 40.67 | 55.93 | slow_cold | extracted | met |
| idd_off_low | supply current with EN low, BAND low | 0 to 10 uA |  | 0.02087 | fast_hot | extracted | met |
| idd_off_high | supply current with EN low, BAND high | 0 to 10 uA |  | 0.02664 | fast_hot | extracted | met |
| power_low | supply power, low state | 0 to 40 mW | 34.16 | 34.16 | tt | extracted | met |
| power_high | supply power, high state | 0 to 40 mW | 35.37 | 35.37 | tt | extracted | met |
| model_error_low | model S21 less transistor S21, magnitude, 125 GHz, low state | 0 to 1 dB | 0.02242 | 0.02445 | slow_hot | model on the extracted core | met |
| model_error_high | model S21 less transistor S21, magnitude, 140 GHz, high state | 0 to 1 dB | 0.03255 | 0.03433 | fast_hot | model on the extracted core | met |
| ip1db_low | input-referred 1 dB compression at 125 GHz, low state, extracted core | at least -20 dBm | -21.22 | -21.22 | tt | extracted | missed (stretch) |
| ip1db_high | input-referred 1 dB compression at 140 GHz, high state, extracted core | at least -20 dBm | -17.78 | -17.78 | tt | extracted | met (stretch) |
| gain_balance | model S21 difference between the band states at their centres | 0 to 1.5 dB | 0.2018 | 1.266 | slow_hot | model on the extracted core | met (stretch) |
| idd_off_low_corners | supply current with EN low, BAND low, every corner | 0 to 10 uA | 0.03979 | 0.1799 | slow_hot | extracted | met |
| idd_off_high_corners | supply current with EN low, BAND high, every corner | 0 to 10 uA | 0.05409 | 0.248 | slow_hot | extracted | met |
| idd_powerup_low | supply current 50 ns after a 5 ns VCC ramp with EN low, BAND low, every corner | 0 to 10 uA | 0.1317 | 0.538 | slow_hot | extracted | met |
| idd_powerup_high | supply current 50 ns after a 5 ns VCC ramp with EN low, BAND high, every corner | 0 to 10 uA | 0.1792 | 0.7428 | slow_hot | extracted | met |
| vce_stage1_ce_low | VCE of the stage 1 common-emitter device, low state, settled | 0.9 to 1.6 V | 1.191 | 1.049 | slow_cold | extracted | met |
| vce_stage1_ce_high | VCE of the stage 1 common-emitter device, high state, settled | 0.9 to 1.6 V | 1.191 | 1.049 | slow_cold | extracted | met |
| vce_stage1_cb_low | VCE of the stage 1 common-base device, low state, settled | 0.9 to 1.6 V | 1.099 | 1.008 | fast_hot | extracted | met |
| vce_stage1_cb_high | VCE of the stage 1 common-base device, high state, settled | 0.9 to 1.6 V | 1.099 | 1.008 | fast_hot | extracted | met |
| vce_stage2_ce_low | VCE of the stage 2 common-emitter device, low state, settled | 0.9 to 1.6 V | 1.181 | 1.034 | slow_hot | extracted | met |
| vce_stage2_ce_high | VCE of the stage 2 common-emitter device, high state, settled | 0.9 to 1.6 V | 1.181 | 1.034 | slow_hot | extracted | met |
| vce_stage2_cb_low | VCE of the stage 2 common-base device, low state, settled | 0.9 to 1.6 V | 1.228 | 1.181 | fast_hot | extracted | met |
| vce_stage2_cb_high | VCE of the stage 2 common-base device, high state, settled | 0.9 to 1.6 V | 1.228 | 1.181 | fast_hot | extracted | met |
| overload_vce_low | largest VCE of any RF device at the absolute maximum input, 125 GHz, low state, settled | at most 1.6 V |  | 1.493 | fast_cold | extracted | met |
| overload_vce_high | largest VCE of any RF device at the absolute maximum input, 140 GHz, high state, settled | at most 1.6 V |  | 1.56 | fast_cold | extracted | met |
| peak_low | frequency of the S21 peak, low state, typical | 122 to 128 GHz | 127 | 127 | tt | extracted | met |
| peak_high | frequency of the S21 peak, high state, typical | 137 to 143 GHz | 138 | 138 | tt | extracted | met |
| peak_low_switch_limit | S21 peak, low state, model with the switch off capacitance at 20 fF, typical | 122 to 128 GHz | 124 | 124 | tt | model on the extracted core | met |
| peak_high_switch_limit | S21 peak, high state, model with the switch on resistance at 12 ohm, typical | 137 to 143 GHz | 138 | 138 | tt | model on the extracted core | met |
| idd_vddl_off_low | supply current after VDDL, EN and BAND fall to 0 V from a run, BAND low, every corner | 0 to 10 uA | 0.009608 | 0.02422 | slow_hot | extracted | met |
| idd_vddl_off_high | supply current after VDDL, EN and BAND fall to 0 V from a run, BAND high, every corner | 0 to 10 uA | 0.007853 | 0.01902 | slow_hot | extracted | met |
| idd_open | supply current with EN and BAND open, VCC and VDDL present, every corner | 0 to 10 uA | 0.0001639 | 0.006183 | fast_hot | extracted | met |
<!-- end of results -->

The table was written from the run at commit dc0aee4 (`.ci/run` on a clean clone). The rows named for the extracted core, and every other
row of the testbenches, are simulated on the extraction
of the drawn core (lna_core, capacitance only) with the networks, bypasses and supply in SPICE around it. The
cascode base bypass loops are explicit inductors whose values are estimated from the drawn route, and the
stability rows hold both at the estimate and at twice it. Each open item is listed with its reason in
`signoff/pending`, which CI prints. `doc/datasheet.rst` has the main curves, the core's area and layout,
`doc/design_review.rst` the review cases and the runs that cover them, `doc/design_notes.rst` the failures met
on the way, and `doc/verification_runs.rst` the planted faults, the corner crossings and the bypass-loop sweep.

## Getting started

The commands below set up everything on a fresh machine of this kind (a Python virtual environment in
`build/venv` with the packages of `requirements.txt`, the xschem netlists and the core's GDS under `build/`) and
then run.

| Command | What it does |
|---|---|
| `make sparam` | S-parameters of both band states at typical, printed and plotted to `doc/sparam_tt.png` |
| `make plots` | the curves of the datasheet on the extracted core, each testbench run in its own folder under `build/plots/` and plotted to `doc/` (S-parameters at tt and slow_hot, noise figure from 110 to 160 GHz at tt and slow_hot, wake-up at tt and slow_cold), outside CI |
| `make check` | the unit tests, then `signoff run` on every configuration in `signoff/` (the core's DRC, LVS and extraction in `signoff/lna_core.toml`, the amplifier's rows in `signoff/lna.toml`), then `make latchup`, then the model's noise figure and wake-up estimate against the testbenches at every corner, then the open items of `signoff/pending`. `.ci/run` calls this |
| `make layout` | the core's GDS, `build/layout/lna_core.gds`, from `layout/lna_core.py` |
| `make latchup` | the latch-up rule LU.b on every part of the core's N+Activ in the substrate (within 20 um of a substrate tie), which the PDK's DRC deck in the sign-off judges only per device; prints the largest distance |
| `make crossing` | the testbenches at the crossings of the corner ranges, outside CI |
| `make bypass-sweep` | the cascode bypass loop from 0 to 30 pH at fast_cold, outside CI |
| `make compression` | compression and the largest VCE of every RF device at every corner, each level held 12 ns, and the overload testbench at the absolute maximum RF input at every corner, outside CI |
| `make touchstone` | the cascade model at every corner, one corner at a time, and its Touchstone files `lna_low.s2p` and `lna_high.s2p` in `build/touchstone/CORNER/`, outside CI |

`make sim BENCH=noise CORNER=slow_hot` runs one testbench at one corner, and `make signoff` runs the sign-off
alone.

### Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the testbenches at every corner and the mismatch samples and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 | every simulation, with the PDK's OSDI models |
| xschem | netlists of lna_core and its leaf cells |
| KLayout 0.30 | the core layout, with the PDK's PCells, and the latch-up check |
| IHP SG13G2 PDK | under `$PDK_ROOT` (default `/opt/pdk`) |
| Python 3.11 | measurements, the model and the plots, with numpy, scipy, scikit-rf and matplotlib |

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| RFIN | RF input | 50 ohm, DC-blocked | 1.7 kohm to GND at DC, which discharges the input |
| RFOUT | RF output | 50 ohm, DC-blocked | drives the following mixer |
| VCC | supply | 2.5 V +-5% | stages, bias, driver output |
| VDDL | supply | 1.2 V +-10% | input inverters of EN and BAND |
| GND | ground | 0 V | substrate and RF ground |
| EN | input | 1.2 V CMOS | 1: amplifier on. 0: every static path off, every HBT base at GND |
| BAND | input | 1.2 V CMOS | 0: low state, 125 GHz. 1: high state, 140 GHz |

## Files

| Path | Contents |
|---|---|
| `xschem/` | the drawn core lna_core and its leaf cells lna_stage1, lna_stage2, lna_switch, lna_driver, lna_bias, with their symbols |
| `layout/` | the KLayout script that draws lna_core, the one that draws its picture, and the latch-up check of every part of its N+Activ |
| `netlist/` | the levels above in SPICE: passive models, matching networks, decoupling, the cascode base bypasses and the top cell `lna` |
| `benches/` | ngspice testbenches sparam, noise, wakeup, standby, p1db, overload and the core's supply, the block decks of the model, and the configurations of the crossing runs and the bypass-loop sweep |
| `lna/` | measurements of the testbench results, the runner of the two band states of the tone testbenches, the cascade model and the plots |
| `signoff/` | the sign-off configurations of the amplifier and of the drawn core, the copy of the specification's limits and the open items |
| `tests/` | unit tests of the measurements, the model and the latch-up check, with their input cases in `tests/cases/`, and the planted faults (two in the layout, two in the circuit) in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and verification runs |
