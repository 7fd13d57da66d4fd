# romtherm_trim

romtherm_trim is a trimmed on-die temperature sensor hard macro for a SKY130 radio transceiver. A self-biased loop extracts the NMOS threshold voltage and presents it as VSENSE, which falls by about 2.2 mV/°C. A two-stage Miller OTA wired as a difference amplifier subtracts VSENSE from VOFS, a tap of a resistor string fed from VREF, and scales the difference by its feedback chain. After a two-point trim at 25 and 85 °C every part follows one transfer function, so the radio's housekeeping ADC reads the die temperature without a table of its own.

The sensing core is the threshold-voltage loop with an active attenuator of the reference paper (Circuit B, section II.A): the diode-connected NMOS of the classic threshold-extracting loop is replaced by a saturated NMOS over a triode NMOS, which lowers the output's sensitivity to the NMOS threshold and buys headroom at slow NMOS and low supply. The mirrors are cascoded, and the stacked NMOS sit in an isolated p-well with bulk tied to source.

    VOUT = VOFS + G (VOFS - VSENSE)
    trimmed: VOUT = 0.710 V + 6.00 mV/°C × (T - 25 °C)     (0.440 V at -20 °C, 1.160 V at 100 °C)
    reading: T = 25 °C + (VOUT - 0.710 V) / 6.00 mV/°C

## Block diagram

                 VREF (1.20 V)
                   |
       OFS[8:0] -> rt_offset_trim  (res_high_po string, 512 taps, binary TG tree)
                   | VOFS
                   +--------------------------(+)
                                              rt_ota (folded cascode, Miller) --+-- VOUT --> rt_sampler --> 2 pF
       rt_startup -> rt_core --VSENSE--+     (-)                                |       (testbench ADC stand-in)
                      |  PBIAS, PCAS   |      ^ VFB                             |
                      +--> rt_ota      +--> rt_gain_trim (32-tap chain VSENSE..VOUT, TG tree)
                                            GAIN[4:0]

The core's mirror also biases the OTA, so the macro has one self-biased loop and one start-up.

| Block | Design |
|---|---|
| rt_core | attenuator branch (saturated NMOS with cascode over two long triode NMOS), level-shifted diode master with a 2 µA follower sink and a 3.5 pF MIM at its dominant node, output branch of nine cascoded unit mirrors into a diode-connected NMOS over 20 series pairs of weak-inversion NMOS driven by the attenuator, PCAS generator; drawn, and every bench simulates its extracted netlist |
| rt_startup | always-on long pull-up against a long NMOS senses the attenuator input and injects into it until the loop runs; 0.24 µA after start; drawn, and every bench simulates its extracted netlist |
| rt_offset_trim | 3,625 identical res_high_po units of 331 Ω from VREF to VSS, 512 taps of 0.331 mV, 9-level tree of 1,022 TGs with its select inverters |
| rt_gain_trim | 4.0 MΩ res_high_po chain from VSENSE to VOUT, 32 taps with G from 2.316 to 3.149 in steps of 0.995 %, 5-level TG tree with PMOS wells tied to the tap side, 200 fF from VOUT and 140 fF to VSENSE at VFB |
| rt_ota | NMOS-input folded cascode, PMOS second stage, 4 pF Miller MIM with a 30 kΩ nulling res_high_po, 1 pF MIM holding the noninverting input against the offset tree's impedance; about 26 I_U |
| rt_sampler | testbench ADC stand-in: TG switch with its PMOS well on the input, 2 pF MIM, reset NMOS, clock inverter |

## Results

Every figure below comes from the schematic: all blocks are simulated as transistors from their SPICE netlists with estimated wire loads, and no block is drawn or extracted yet. The figures are those of `signoff run signoff/romtherm_trim.toml` in `.ci/run` on a clean clone of commit f7a29e2 with an empty HOME, read from its `spec/table.md` and `spec/values.csv`. The verdict was SIGNOFF OPEN: every binding row was met except model_error, whose testbench is not built yet and which is listed in `signoff/pending`. An earlier run of commit 6647d91 gave the same figures. A range gives the least and greatest value at that corner (over temperature, supply or gain code).

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|---|
| trim_error (°C) | -1.5 to 1.5 | -0.58 to 0.62 | -0.72 to 0.61 | -0.45 to 0.74 | -0.77 to 0.21 | -0.18 to 1.03 |
| trim_error_stretch (°C) | -1.0 to 1.0 (stretch) | met | met | met | met | missed, 1.03 |
| output_low (V, at 1.62 V) | at least 0.3 | 0.437 | 0.436 | 0.437 | 0.435 | 0.441 |
| output_high (V, at 1.62 V) | at most 1.3 | 1.164 | 1.164 | 1.165 | 1.161 | 1.166 |
| untrimmed_spread (sigma, °C) | at most 2.67 | 1.51 (30 samples) | | | | |
| untrimmed_spread_stretch (sigma, °C) | at most 1.33 (stretch) | missed, 1.51 | | | | |
| offset_step (°C) | at most 0.25 | 0.207 | 0.208 | 0.205 | 0.209 | 0.204 |
| offset_monotonic (smallest step, °C) | at least 0 | 0.206 | 0.207 | 0.205 | 0.209 | 0.203 |
| offset_range (%) | at least 10 | 546 | 326 | 349 | 135 | 155 |
| gain_step (%) | at most 1.0 | 0.993 | 0.994 | 0.993 | 0.994 | 0.993 |
| gain_range (%) | at least 15 | 15.20 | 15.20 | 15.19 | 15.19 | 15.19 |
| supply_shift (°C, -20 and 100 °C) | at most 2 | 0.14 to 0.19 | 0.15 to 0.20 | 0.13 to 0.18 | 0.13 to 0.17 | 0.14 to 0.20 |
| startup (°C, -20 and 100 °C) | at most 0.5 | 5e-5 | 7e-4 | 7e-5 | 1e-5 | 6e-5 |
| phase_margin (degrees, gain codes 0 and 31) | at least 55 | 96.6 to 105 | 128 to 129 | 61.9 to 65.6 | 121 to 126 | 108 to 116 |
| supply_current (µA) | at most 60 | 44.6 | | | | |
| model_error (°C) | at most 0.3 | not measured: the model bench is not built yet (pending) | | | | |
| function_tt (°C) | -1.5 to 1.5 | 0.13 | | | | |
| function (°C) | -1.5 to 1.5 | 0.13 | -0.72 | 0.74 | -0.77 | 0.09 |
| vref_sensitivity (°C/mV, own row) | at most 0.75 | 0.56 | 0.58 | 0.54 | 0.60 | 0.52 |

The trimmed codes at the corners were offset 261, 347, 175, 421 and 100 and gain 17, 18, 16, 19 and 14 (tt, ss_cold, ff_hot, fs_cold, sf_cold), well inside both windows. At typical the best-fit nonlinearity of the trimmed output is 0.45 °C (`make typ`).

CPU time of each testbench in that run, one thread an ngspice run, on 8 cores (the wall time of each run from its files):

| Testbench | Runs | At tt | All corners |
|---|---|---|---|
| trim | 10 (the corner's supply and 1.62 V) | 6.4 min (2 runs) | 37.1 min |
| untrimmed | 30 samples | 8.0 min (30 runs) | 8.0 min |
| offset | 5 | 3.0 min | 21.0 min |
| gain | 5 | 5.5 min | 57.2 min |
| supply | 10 (-20 and 100 °C) | 0.9 min (2 runs) | 4.4 min |
| startup | 10 (-20 and 100 °C) | 4.1 min (2 runs) | 21.0 min |
| pm | 5 | 0.9 min | 4.5 min |
| current | 1 | 0.5 min | 0.5 min |
| function | 5 | 2.3 min | 12.1 min |
| vref | 5 | 0.9 min | 7.2 min |

The spec check took 25.5 minutes of wall time and 170 CPU-minutes for the whole of `.ci/run`, so a machine with 2 cores needs about 85 minutes. One ngspice run of the whole macro holds about 2 GB, because every kit MOSFET instance expands its own binned models, and `make check` sets signoff's job count from memory as well as cores.

The core's operating-point table (`bench/core_op.sp`, every device's margin above saturation) is a testbench of the configuration that no row uses, so `signoff run` does not run it. It is run with `signoff sim signoff/romtherm_trim.toml core_op --corner fs_cold`. At fs_cold it gives VSENSE = 1.385 V and VDD - VSENSE = 0.236 V against the 0.196 V that 2 VDSsat,p + 50 mV asks for, with the smallest margins 39 mV (attenuator NMOS), 47 mV (output mirror) and 43 mV (output cascodes).

## Use

    make typ       # trimmed transfer at sf, tt and fs, curvature table, doc/typ_transfer.png
    make gds       # draws rt_core and rt_startup into build/layout/ (make pictures: their PNGs in doc/)
    make layout    # draws both cells, then signoff's DRC, LVS, extraction and row of each cell
    make corners   # each block's shortest testbench at the corners and crossings: records/corners.md, records/sweeps/
    make mismatch  # 300 untrimmed samples, each block's share, trimmed samples, core margin: records/mismatch.md
    make check     # the tests, then signoff run on every configuration in signoff/

`make trim MEAS=meas.csv` prints the two trim codes, their range check and the predicted residual error from a measurement file with the columns `temp_c, vout_v, ofs_code, gain_code` and three rows: 25 and 85 °C at the reset codes (offset 256, gain 16), and 25 °C at a second offset code (320 in the testbenches). `make corners` and `make mismatch` run `RECORD_JOBS` simulations at once (default 2; each run of the whole macro holds about 2.2 GB). `make model` and `make datasheet` are not built yet and are listed in `signoff/pending`.

The project needs `signoff`, the sign-off command of this flow (`signoff help`), with ngspice 45, Magic, Netgen and the sky130A PDK under `$PDK_ROOT`, and the klayout Python module in `$PYTHON_EXE` for the layout script. Python 3.11 with the packages of `requirements.txt` runs the trim script, the command testbenches, the record scripts and the tests. The test command is `make check`, which `.ci/run` calls. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | only supply |
| VSS | ground | 0 V | substrate and ground |
| VREF | input | 1.20 V | reference for the offset string, about 1 µA (at most 1.5 µA at every corner) |
| OFS[8:0] | input | CMOS | offset code, reset value 256, higher code gives higher VOUT |
| GAIN[4:0] | input | CMOS | gain code, reset value 16, higher code gives a steeper VOUT |
| VOUT | output | 0.3 to 1.3 V | buffered temperature voltage, drives the ADC's switch and 2 pF |

The offset string is ratiometric to VREF, but VSENSE is not, so the reading depends on VREF. VOFS is about 0.9 VREF and reaches VOUT times 1 + G, which moves the reading by 0.56 °C per mV of VREF at typical (the VREF bench, printed at every corner as `vref.sensitivity_c_per_mv`). The same figure applies to the drop across VREF's source resistance at the string's 1 µA, -0.56 °C per kΩ. The part must therefore be trimmed on the reference that it uses in operation. Between trim and use, VREF may change by at most ±0.2 mV, drift and source resistance included, and that change is carried as 0.12 °C in the error budget below (0.60 °C/mV at fs_cold, the steepest corner). A tester's reference that differs from the radio's by 0.3 % (3.6 mV) would cost about 2 °C.

Code pins are static levels. The macro contains no synthesised logic and nothing in it is clocked, so the specification's logic checks have nothing to judge here.

## Error budget

The error after trim is judged on the schematic at each corner, trimmed and checked at the same supply and the same VREF. The budget below adds what the testbenches can't see.

| Contributor | Allowance |
|---|---|
| trimmed transfer at the worst corner (trim bench at sf_cold: curvature, both code steps, loading of VSENSE, OTA gain) | 1.03 °C |
| VREF change between trim and use, at most ±0.2 mV | 0.12 °C |
| total | 1.25 °C against 1.5 °C |
| drawn and extracted core (not built yet) | 0.10 °C |

## Trim

The trim script (`romtherm/trim.py`) sorts the three readings by temperature, so their order never changes the result. The output's step per offset code at 25 °C gives the loaded gain, the slope between 25 and 85 °C gives the gain code from the ratios of the gain table, and the offset code puts the trimmed line on the target at 25 °C. Both measured points are corrected by the curvature table (`romtherm/curvature.csv`, written by `make typ`), so that the trimmed line is the best fit from -20 to 100 °C rather than the chord through 25 and 85 °C. The table holds the bend of three processes (sf, tt and fs at 1.8 V), each under its VSENSE at 25 °C, and the script interpolates between them by the part's own VSENSE, computed from its first reading. The table also gives, for each process, the slope's change per volt of output: the chain's current flows through the core's output resistance, which rises about four times from -20 to 100 °C, so the slope measured at the reset code is corrected to the target's level. The script then tries the neighbouring codes (gain ±1, offset ±3) and keeps the pair whose predicted peak error is least. A missing file, a missing column or row, a garbled number, equal temperatures, gain codes that differ, a code out of range or a result out of range ends with a message on standard error, exit code 2 and no output file.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one block a file, the hand-written top `romtherm_trim.spice`, and `gen_trim.py`, which types out the two trim netlists and their code tables |
| bench/ | ngspice testbenches, the command testbenches that trim and sweep the whole macro, the block netlist of the gain and phase-margin testbenches, the crossings, and the record scripts of `make corners` and `make mismatch` |
| layout/ | `core.py`, the klayout.db script that draws rt_core and rt_startup, and `picture.py`, which draws their PNGs |
| romtherm/ | trim script, transfer function, simulation, measurement and record helpers, curvature table |
| records/ | generated records of `make corners` and `make mismatch`, and the trimmed sweeps at each corner |
| signoff/ | configurations, the locked limits and the list of open items |
| tests/ | pytest tests; `tests/cases/` holds their inputs and the script that writes them, `tests/faults/` the planted faults |
| doc/ | design review, design failures and plots |

Generators write files that are committed beside them, each naming its generator. `circuit/gen_trim.py` writes the trim netlists and code tables, and CI regenerates them and fails if they differ from what is committed. `bench/typ.py` (`make typ`) writes `romtherm/curvature.csv` and `doc/typ_transfer.png`, `bench/make_nodeset.py` writes `bench/nodeset.spice`, the typical operating point that the DC testbenches use as a first guess, `layout/picture.py` writes `doc/rt_core.png` and `doc/rt_startup.png`, and `bench/corners.py` and `bench/mismatch.py` write `records/`. These need simulations of the whole macro, so CI does not regenerate them; they must be rerun after a change to the core, the start-up or the OTA.
