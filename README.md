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

The figures below are those of `.ci/run` on a clean clone of commit cd4c2e1 with an empty HOME, read from signoff's `spec/table.md` and `spec/values.csv` of each configuration. rt_core and rt_startup are drawn, and every testbench of `signoff/romtherm_trim.toml` simulates their extracted netlists (devices and wiring capacitance); the offset trim, gain trim, OTA and sampler are simulated from their SPICE netlists with estimated wire loads. signoff's own wording, "met on the schematic", says only that not every block is extracted. All three configurations gave SIGNOFF PASS, with `signoff/pending` empty, and all three planted faults were caught. A range gives the least and greatest value at that corner (over temperature, supply or gain code and VOFS source impedance). [The datasheet](doc/datasheet.md) gives every figure with its source, the trim codes, the supply current at every corner, supply rejection, noise and the area estimate.

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|---|
| trim_error (°C) | -1.5 to 1.5 | -0.38 to 0.37 | -0.36 to 0.31 | -0.54 to 0.39 | -0.48 to 0.47 | -0.58 to 0.81 |
| trim_error_stretch (°C) | -1.0 to 1.0 (stretch) | met | met | met | met | met |
| output_low (V, at 1.62 V) | at least 0.3 | 0.438 | 0.438 | 0.439 | 0.439 | 0.441 |
| output_high (V, at 1.62 V) | at most 1.3 | 1.162 | 1.161 | 1.163 | 1.159 | 1.165 |
| untrimmed_spread (sigma, °C) | at most 2.67 | 1.02 (30 samples) | | | | |
| untrimmed_spread_stretch (sigma, °C) | at most 1.33 (stretch) | met, 1.02 | | | | |
| offset_step (°C) | at most 0.25 | 0.204 | 0.205 | 0.202 | 0.207 | 0.201 |
| offset_monotonic (smallest step, °C) | at least 0 | 0.204 | 0.204 | 0.202 | 0.206 | 0.200 |
| offset_range (%) | at least 10 | 480 | 402 | 254 | 212 | 60.5 |
| gain_step (%) | at most 1.0 | 0.993 | 0.993 | 0.992 | 0.994 | 0.992 |
| gain_range (%) | at least 15 | 15.19 | 15.20 | 15.18 | 15.20 | 15.18 |
| supply_shift (°C, -20 and 100 °C) | at most 2 | 0.07 to 0.21 | 0.11 to 0.23 | 0.03 to 0.20 | 0.06 to 0.20 | 0.13 to 0.22 |
| startup (°C, -20 and 100 °C) | at most 0.5 | 3e-5 | 8e-4 | 4e-5 | 4e-4 | 0.004 |
| phase_margin (degrees, gain codes 0 and 31, VOFS source 0.15 to 3.3 MΩ) | at least 55 | 115 to 125 | 88.3 to 89.6 | 62.9 to 67.9 | 98.8 to 99.6 | 108 to 112 |
| supply_current (µA) | at most 60 | 45.7 | | | | |
| model_error (°C) | at most 0.3 | 0.041 | 0.042 | 0.031 | 0.028 | 0.042 |
| function_tt (°C) | -1.5 to 1.5 | 0.17 | | | | |
| function (°C) | -1.5 to 1.5 | 0.17 | -0.35 | 0.39 | -0.24 | 0.02 |
| vref_sensitivity (°C/mV, own row) | at most 0.75 | 0.54 | 0.56 | 0.52 | 0.58 | 0.50 |
| core_loop_damping (own row) | at least 0.5 | 0.92 | 0.67 | 0.92 | 0.63 | 0.72 |
| core_headroom (mV below 1.62 V, rt_core's row) | at least 50 | 240 | 90 | 435 | 60 | 335 |
| startup_leak (nA, rt_startup's row) | at most 1 | 2e-6 | 1e-6 | 0.002 | 1e-6 | 1e-6 |

The trimmed codes at the corners were offset 228, 315, 140, 390 and 64 and gain 14, 15, 13, 16 and 11 (tt, ss_cold, ff_hot, fs_cold, sf_cold), inside both windows. At 1.8 V the best-fit nonlinearity of the trimmed output is 0.38 °C at tt, 0.62 °C at sf and 0.39 °C at fs (`make typ`, on the schematic).

From schematic to extracted core at tt (the schematic figures from `signoff sim ... --corner tt --schematic` of each testbench of commit b7c0603, the untrimmed sigma from the schematic run of `make mismatch`): trim_error -0.412 to 0.383 became -0.382 to 0.369 °C (the offset code moved from 225 to 228), untrimmed sigma 1.058 became 1.021 °C over the same 30 seeds, supply_current 45.56 became 45.70 µA, function_tt 0.108 became 0.175 °C, core_loop_damping 1.00 became 0.92, phase_margin 115.0 became 115.3 degrees; offset_range 472 became 480 %, supply_shift at 100 °C 0.072 became 0.073 °C, and offset_step, gain_step, gain_range, output_low, output_high and vref_sensitivity moved by 0.2 % or less.

### Drawn cells

`make layout` draws both cells with `layout/core.py` (klayout.db) and runs signoff's DRC (Magic's rules and the kit's KLayout deck), LVS (netgen) and extraction on each, with its own row on the extracted cell.

| Cell | Area (µm², CELL.area_um2) | Verdict | Matching |
|---|---|---|---|
| rt_core | 9743.9 | SIGNOFF PASS | mirror and cascode units in common-centroid rows with dummies, m1 pairs in one strip with dummies, m6a and m6b side by side, m2, m2c, m3 and the follower in four p-well holes of one deep n-well with an n-well ring on VDD |
| rt_startup | 1030.3 | SIGNOFF PASS | pull-up stack and sense devices in two rows |

![rt_core](doc/rt_core.png)

![rt_startup](doc/rt_startup.png)

The planted layout fault (`tests/faults/core_pwell_to_vss.patch`, the isolated p-well of m2 tapped to VSS) fails rt_core's LVS, the planted circuit fault (`tests/faults/ota_nulling_short.patch`, the OTA's nulling resistor shorted) fails phase_margin, and the planted model fault (`tests/faults/gain_tap_slip.patch`, see Model) fails gain_step; all three were caught in that run.

### Records

`make corners` ran each block's shortest testbench at the five corners and thirteen crossings (both supply ends, slow and fast at the opposite temperature, resistor and capacitor corners against the transistors), all with the extracted core: `records/corners.md` holds every figure and no miss. The least phase margin at any crossing is 63.4 degrees (ff_hot_low), with one 0 dB crossing and at least 14.6 dB of gain margin everywhere; the least core loop damping is 0.58 (ss_cold_rlow); the trimmed error reaches +0.81 °C (sf at 1.62 V) and -0.63 °C (sf_hot at 1.98 V). `records/sweeps/` keeps the trimmed sweep of VOUT at each corner. Both records were made from the tree of commit c083139 (0beeef5 changed how two decks are written, not what they simulate), with ngspice's noopiter set for every testbench; commit b7c0603 keeps it for the trimmed sweep only, which leaves the figures unchanged (the trim at sf_cold moved by 2e-5 °C) and the offset testbench about half as long as recorded.

`make mismatch` (`records/mismatch.md`): 300 untrimmed samples at tt give sigma 1.09 °C, 3 sigma 3.27 °C (stretch 4 °C met); on the schematic the core carries 69 % of the variance (0.88 °C), the OTA 25 % (0.53 °C), the trims under 0.06 °C each. Trimmed by the trim script from their own readings, 30 samples at tt stay within -0.58 °C and 30 at sf_cold within +0.97 °C, so the stretch row of ±1.0 °C is met in every sample. The core's smallest saturation margin is 29.3 mV with sigma 0.39 mV at fs_cold and 31.1 mV with sigma 0.40 mV at ss_cold_rlow, positive at 3 sigma.

### CPU time

Wall time of each testbench's runs in that CI run, from the times of its run folder's files. Each run is one ngspice thread and `make check` ran at most six at once on 8 cores, but simulations outside CI shared the machine for most of the run, so the figures are upper bounds of the CPU time.

| Testbench (runs a corner) | tt | ss_cold | ff_hot | fs_cold | sf_cold | All corners |
|---|---|---|---|---|---|---|
| trim (2: the corner's supply and 1.62 V) | 15.4 min | 19.8 min | 16.9 min | 23.1 min | 17.4 min | 92.6 min |
| untrimmed (30 samples at tt) | 35.8 min | | | | | 35.8 min |
| offset | 10.4 min | 19.0 min | 11.2 min | 14.0 min | 14.4 min | 69.0 min |
| model | 7.3 min | 8.8 min | 7.4 min | 8.9 min | 6.8 min | 39.2 min |
| function | 6.2 min | 7.0 min | 6.0 min | 7.2 min | 7.4 min | 33.8 min |
| startup (2: -20 and 100 °C) | 6.7 min | 6.2 min | 6.3 min | 4.4 min | 5.8 min | 29.4 min |
| vref | 4.6 min | 6.4 min | 4.6 min | 6.7 min | 4.9 min | 27.2 min |
| supply (2: -20 and 100 °C) | 3.6 min | 4.3 min | 4.0 min | 2.8 min | 3.3 min | 18.0 min |
| gain | 3.2 min | 3.3 min | 3.7 min | 3.1 min | 3.2 min | 16.5 min |
| pm | 0.9 min | 1.0 min | 1.4 min | 1.2 min | 1.1 min | 5.5 min |
| core_loop | 0.9 min | 0.9 min | 0.9 min | 0.8 min | 0.8 min | 4.3 min |
| current | 2.3 min | | | | | 2.3 min |

`make check` took 3,641 s (61 minutes) of wall time, and the whole of `.ci/run` 20,236 CPU-seconds of user and 348 of system time (343 CPU-minutes). The three planted faults took 263 s of the macro's configuration. This machine is slower than the one of the earlier run of commit b7c0603 (1,351 s and 145 CPU-minutes without the model testbench and the third fault): the phase-margin testbench at ff_hot, run alone with `signoff sim`, takes 40 to 57 s here against 14 s there, with the same deck. By that ratio, about 2.9, this run would take about 120 CPU-minutes there. On this machine the check misses the aim of 30 minutes on 8 cores and would need about 170 minutes on 2 cores.

The start-up testbench now caps the time step at 100 ns instead of 20 ns, with reltol 1e-4, and takes its settled value from 40 to 45 µs instead of 55 to 60 µs; at sf_cold that cut its CPU time by about a third, and the worst figure (sf_cold, -20 °C) is unchanged at 0.0044 °C, while the small figures of the other corners moved within 1e-3 °C. The model testbench costs about 5 to 9 CPU-minutes a corner here (2 to 3 on the earlier machine); about half of it is the sweep of the whole macro at 13 temperatures. The trim testbench at the cold corners, already at 1.62 V, still runs a second time for the rows judged at 1.62 V.

The core's operating-point table (`bench/core_op.sp`, every device's margin above saturation) reads device probes, so it runs on the schematic only, and no row uses it, so `signoff run` does not run it. It is run with `signoff sim signoff/romtherm_trim.toml core_op --corner fs_cold --schematic`, and `make mismatch` runs it with 30 samples at fs_cold and ss_cold_rlow.

## Use

    make typ       # trimmed transfer at sf, tt and fs, curvature table, doc/typ_transfer.png
    make gds       # draws rt_core and rt_startup into build/layout/ (make pictures: their PNGs in doc/)
    make layout    # draws both cells, then signoff's DRC, LVS, extraction and row of each cell
    make corners   # each block's shortest testbench at the corners and crossings: records/corners.md, records/sweeps/
    make mismatch  # 300 untrimmed samples, each block's share, trimmed samples, core margin: records/mismatch.md
    make model     # model testbench at every corner: model/corners.spice, records/model.md with 1,000 trimmed model parts a corner
    make datasheet # doc/datasheet.md and its plots from the last signoff run, with supply rejection and noise at tt
    make check     # the tests, then signoff run on every configuration in signoff/

`make trim MEAS=meas.csv` prints the two trim codes, their range check and the predicted residual error from a measurement file with the columns `temp_c, vout_v, ofs_code, gain_code` and three rows: 25 and 85 °C at the reset codes (offset 256, gain 16), and 25 °C at a second offset code (320 in the testbenches). `make corners`, `make mismatch` and `make model` run `RECORD_JOBS` simulations at once (default 2; each run of the whole macro holds about 2.2 GB). `make datasheet RUN=build/signoff/romtherm_trim` writes `doc/datasheet.md` from that run of `signoff run signoff/romtherm_trim.toml` and the drawn cells' runs beside it, and runs the supply-rejection and noise testbenches at tt (`DATASHEET_ARGS=--reuse` takes their last runs).

The project needs `signoff`, the sign-off command of this flow (`signoff help`), with ngspice 45, OpenVAF (for the model), Magic, Netgen and the sky130A PDK under `$PDK_ROOT`, and the klayout Python module in `$PYTHON_EXE` for the layout script. Python 3.11 with the packages of `requirements.txt` runs the trim script, the command testbenches, the record scripts and the tests. The test command is `make check`, which `.ci/run` calls. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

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

Code pins are static levels. The macro contains no synthesised logic and nothing in it is clocked, so the specification's logic checks (a self-checking bench, a reset test in Icarus, the OpenROAD flow and its slack) and its planted logic fault have nothing to judge here, and none is configured.

## Error budget

The error after trim is judged at each corner with the extracted core and start-up, trimmed and checked at the same supply and the same VREF. The budget below adds what the testbenches can't see.

| Contributor | Allowance |
|---|---|
| trimmed transfer at the worst corner with mismatch (30 samples at sf_cold in `records/mismatch.md`: curvature, both code steps, loading of VSENSE, OTA gain and offset; 0.81 °C without mismatch) | 0.97 °C |
| VREF change between trim and use, at most ±0.2 mV | 0.12 °C |
| total | 1.09 °C against 1.5 °C, and against the stretch row's 1.0 °C only without the VREF allowance |

The offset trim, the gain trim, the OTA and the sampler are not drawn yet; their netlists carry estimated wire loads, and their extraction is not in these figures.

## Trim

The trim script (`romtherm/trim.py`) sorts the three readings by temperature, so their order never changes the result. The output's step per offset code at 25 °C gives the loaded gain, the slope between 25 and 85 °C gives the gain code from the ratios of the gain table, and the offset code puts the trimmed line on the target at 25 °C. Both measured points are corrected by the curvature table (`romtherm/curvature.csv`, written by `make typ`), so that the trimmed line is the best fit from -20 to 100 °C rather than the chord through 25 and 85 °C. The table holds the bend of three processes (sf, tt and fs at 1.8 V), each under its VSENSE at 25 °C, and the script interpolates between them by the part's own VSENSE, computed from its first reading. The table also gives, for each process, the slope's change per volt of output: the chain's current flows through the core's output resistance, which rises about four times from -20 to 100 °C, so the slope measured at the reset code is corrected to the target's level. The script then tries the neighbouring codes (gain ±1, offset ±3) and keeps the pair whose predicted peak error is least. A missing file, a missing column or row, a garbled number, equal temperatures, gain codes that differ, a code out of range or a result out of range ends with a message on standard error, exit code 2 and no output file.

## Model

`model/romtherm_trim.va` is a DC model of the macro with the macro's own pins, so a radio's top level can take it in place of the netlist. It compiles with OpenVAF and loads in ngspice as an OSDI device (`pre_osdi romtherm_trim.osdi`, an instance name that starts with N). With t = T - 27 °C:

    VSENSE_open = a0 + a1 t + a2 t² + a3 t³ + (p0 + p1 t) (VDD - VDD_fit)
    Rout = R27 exp(r1 t + r2 t²)               Rchain = Rc27 (1 + c1 t + c2 t²)
    VSENSE = (VSENSE_open Rchain + VOUT Rout) / (Rchain + Rout)
    G = G_centre × ratio^(GAIN - 15.5)         tap = 1 / (1 + G)
    VOFS = VREF (k0 + k1 OFS)
    VOUT = A (VOFS + Vos(t) - VSENSE - tap (VOUT - VSENSE))     Vos cubic in t

The code pins are read as logic levels against half of VDD, VREF draws VREF / Rstring and VDD draws a constant current. The model has no dynamics. `model/corners.spice` holds the fitted parameters of every corner as model cards, written by `make model`.

The model testbench (`bench/model_run.py`, testbench `model` of the macro's configuration) fits the parameters at its corner from three block runs and then compares the model with the whole macro.

| Run | Circuit | Parameters |
|---|---|---|
| core into the chain | rt_core, rt_startup and rt_gain_trim, the chain's far end held on the trimmed output line, then 0.1 V above it, then at the other end of the supply range, -20 to 100 °C in 15 °C steps | VSENSE_open, Rout at nine temperatures, Rchain, supply term |
| offset block | rt_offset_trim at codes 0 and 511, VREF through 100 Ω | k0, k1, Rstring |
| gain block | rt_gain_trim and rt_ota with the core and the sampler, VOFS through 700 kΩ, every code at 25 °C, the reset code from -20 to 100 °C in 10 °C steps | G_centre and ratio from the tap voltages, A from the OTA's input against VOUT at a fixed VOFS, Vos against the 25 °C tap ratio |

The trim script then gives the codes from the model's own three readings, the whole macro with its extracted core and the compiled model are swept from -20 to 100 °C in 10 °C steps at those codes, and the largest difference of their readings is `model.error_c`. VSENSE and VOFS of model and macro are printed beside it, and so are the gain fit's largest residual and its code, the figure that the planted gain fault (`tests/faults/gain_tap_slip.patch`, the gate of code 20 on the tap of code 21) moves from 0.002 to 0.96 % while model_error stays at 0.042 °C (`signoff sim` at tt on a patched copy). That fault is judged on gain_step, which it fails with a step of 2.0 %.

`make model` runs the testbench at the five corners and records the model's error and a population of 1,000 trimmed model parts a corner in `records/model.md`. In the run recorded there, made after the chain's resistance came to be taken from the far-end step, the model's largest error was 0.037, 0.042, 0.032, 0.028 and 0.042 °C (tt, ss_cold, ff_hot, fs_cold, sf_cold), and no part of the population fell outside ±1.0 °C. The CI run in the results table above fitted the chain's resistance on the line itself and read 0.041, 0.042, 0.031, 0.028 and 0.042 °C. The population draws VSENSE, the OTA's offset, the string ratio and the gain from each block's share of the untrimmed spread at tt, so it does not show mismatch of the curvature, which the 30 trimmed transistor-level samples of `records/mismatch.md` do.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one block a file, the hand-written top `romtherm_trim.spice`, and `gen_trim.py`, which types out the two trim netlists and their code tables |
| bench/ | ngspice testbenches, the command testbenches that trim and sweep the whole macro, the block netlist of the gain and phase-margin testbenches, the crossings, and the record scripts of `make corners` and `make mismatch` |
| layout/ | `core.py`, the klayout.db script that draws rt_core and rt_startup, and `picture.py`, which draws their PNGs |
| romtherm/ | trim script, transfer function, model parameters and their fit, simulation, measurement and record helpers, curvature table |
| records/ | generated records of `make corners`, `make mismatch` and `make model`, and the trimmed sweeps at each corner |
| signoff/ | configurations, the locked limits and the list of open items |
| tests/ | pytest tests; `tests/cases/` holds their inputs and the script that writes them, `tests/faults/` the planted faults |
| model/ | the Verilog-A model, `corners.py` (`make model`) and the fitted parameters of every corner |
| doc/ | datasheet and its generator, design review, design failures and plots |

Generators write files that are committed beside them, each naming its generator. `circuit/gen_trim.py` writes the trim netlists and code tables, and CI regenerates them and fails if they differ from what is committed. `bench/typ.py` (`make typ`) writes `romtherm/curvature.csv` and `doc/typ_transfer.png`, `bench/make_nodeset.py` writes `bench/nodeset.spice`, the typical operating point that the DC testbenches use as a first guess, `layout/picture.py` writes `doc/rt_core.png` and `doc/rt_startup.png`, and `bench/corners.py` and `bench/mismatch.py` write `records/`. These need simulations of the whole macro, so CI does not regenerate them; they must be rerun after a change to the core, the start-up or the OTA.
