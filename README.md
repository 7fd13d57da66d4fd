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
| rt_core | attenuator branch (saturated NMOS with cascode over two long triode NMOS), level-shifted diode master (a 256/1 NMOS follower in weak inversion) with a 2 µA follower sink and a 3.5 pF MIM at its dominant node, output branch of nine cascoded unit mirrors into a diode-connected NMOS over 20 series pairs of weak-inversion NMOS driven by the attenuator, PCAS generator; drawn, and every bench simulates its extracted netlist |
| rt_startup | always-on long pull-up against a long NMOS senses the attenuator input and injects into it until the loop runs; 0.24 µA after start; drawn, and every bench simulates its extracted netlist |
| rt_offset_trim | res_high_po string from VREF to VSS: ten long 0.35 µm devices below the window, 512 identical tapped units of 331 Ω (2.85 × 1.65 µm) giving taps of 0.331 mV, one long 0.35 µm device above; 9-level tree of 1,022 TGs whose PMOS wells sit on VREF, with its select inverters; 523 resistors |
| rt_gain_trim | 4.0 MΩ res_high_po chain from VSENSE to VOUT, every device 0.35 µm wide: ten long devices below the taps, 31 tap sections, 28 long devices above; 32 taps with G from 2.316 to 3.148 in steps of 0.995 %, 5-level TG tree with PMOS wells tied to the tap side, 200 fF from VOUT and 140 fF to VSENSE at VFB; 69 resistors |
| rt_ota | NMOS-input folded cascode, PMOS second stage, 4 pF Miller MIM with a 25 kΩ nulling res_high_po, 1 pF MIM on the output that keeps the margin while the sampler's switch is open, 1 pF MIM holding the noninverting input against the offset tree's impedance; about 26 I_U |
| rt_sampler | testbench ADC stand-in: TG switch with its PMOS well on the input, 2 pF MIM, reset NMOS, clock inverter |
| rt_pdbuf | two inverters that give every block PD and its complement |

In power-down the core's mirror gate PBIAS is pulled to VDD, its attenuator input SU and the mirror master's drain NB to VSS, and its two sinks are gated off. The start-up's pull-up stack is cut and its sense node held low; while the loop is off that sense node also pulls NB low, so a wake-up starts the mirror from any level that NB was left at. The OTA's stage1 is clamped to VDD, because left to the Miller capacitor it falls at PD entry and the output PMOS then sources hundreds of µA into the pull-down, and its bias, branch mirror and VOUT are pulled to VSS. An NMOS at the VSS end of the offset string stops VREF's current; a switch near VREF would not turn on at sf_cold. The select inverters of both trees keep their minimum length, and their off devices draw most of the power-down current at ff_hot (1.29 µA against the row's 2 µA).

## Results

The figures below come from `.ci/run` on a clean clone of commit 9ef85a6 with an empty HOME, read from signoff's `spec/table.md` and `spec/values.csv`, and from the drawn cells' runs beside it. The records below (`make corners`, `make mismatch`, `make startup-fault`, `make model`) were made on the circuits of commit 1578051, which are those of the run above; `make monitor` was made before power-down was added, on the circuits of 505b300, and not again. rt_core and rt_startup are drawn, and every testbench of `signoff/romtherm_trim.toml` simulates their extracted netlists (devices and wiring capacitance); the offset trim, gain trim, OTA and sampler are simulated from their SPICE netlists with estimated wire loads. signoff's own wording, "met on the schematic", says only that not every block is extracted. Its three configurations (romtherm_trim, rt_core, rt_startup) ended SIGNOFF PASS. A range gives the least and greatest value at that corner (over temperature, supply, the sampler's switch state, or gain code and VOFS source impedance). [The datasheet](doc/datasheet.md) gives every figure with its source, the trim codes, the supply current at every corner, supply rejection, noise and the area estimate.

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|---|
| trim_error (°C) | -1.5 to 1.5 | -0.30 to 0.49 | -0.54 to 0.39 | -0.47 to 0.66 | -0.40 to 0.40 | -0.77 to 0.81 |
| trim_error_stretch (°C) | -1.0 to 1.0 (stretch) | met | met | met | met | met |
| output_low, output_low_cold (V, at 1.62 V) | at least 0.3 | 0.440 | 0.439 | 0.438 | 0.438 | 0.438 |
| output_high, output_high_cold (V, at 1.62 V) | at most 1.3 | 1.162 | 1.160 | 1.163 | 1.160 | 1.165 |
| untrimmed_spread (sigma, °C) | at most 2.67 | 1.16 (30 samples) | | | | |
| untrimmed_spread_stretch (sigma, °C) | at most 1.33 (stretch) | met, 1.16 | | | | |
| offset_step (°C) | at most 0.25 | 0.203 | 0.209 | 0.197 | 0.206 | 0.199 |
| offset_monotonic (smallest step, °C) | at least 0 | 0.202 | 0.208 | 0.196 | 0.205 | 0.198 |
| offset_range (%) | at least 10 | 472 | 409 | 222 | 212 | 48.9 |
| gain_step (%) | at most 1.0 | 0.996 | 0.996 | 0.996 | 0.996 | 0.994 |
| gain_range (%) | at least 15 | 15.23 | 15.23 | 15.23 | 15.24 | 15.21 |
| supply_shift (°C, -20 and 100 °C) | at most 2 | 0.09 to 0.18 | 0.10 to 0.19 | 0.09 to 0.17 | 0.09 to 0.17 | 0.09 to 0.19 |
| startup (°C, -20 and 100 °C) | at most 0.5 | 2e-4 | 3e-4 | 3e-5 | 2e-4 | 3e-4 |
| startup_current (%, -20 and 100 °C, own row) | -10 to 10 | 0.05 to 0.23 | -0.003 to 0.19 | -0.002 to 0.002 | 0.07 to 0.08 | -0.25 to 0.06 |
| startup_trimmed (°C, trimmed codes and 17 codes lower, own row) | at most 0.5 | 3e-4 | 7e-4 | 5e-5 | 0.003 | 0.029 |
| wakeup_trimmed (°C, trimmed codes and 17 codes lower, own row) | at most 0.5 | 4e-4 | 0.004 | 0.002 | 7e-4 | 0.002 |
| startup_trimmed_current (%, own row) | -10 to 10 | -1e-4 | 7e-5 | 3e-5 | 1e-4 | 5e-4 |
| phase_margin (degrees, 1.62 and 1.98 V, switch tracking and open, gain codes 0 and 31, VOFS source 0.15 to 3.3 MΩ) | at least 55 | 97.3 to 110 | 88.1 to 114 | 64.7 to 77.6 | 106 to 127 | 122 to 142 |
| supply_current (µA) | at most 60 | 45.7 | | | | |
| model_error (°C) | at most 0.3 | 0.051 | 0.052 | 0.045 | 0.038 | 0.048 |
| function_tt (°C) | -1.5 to 1.5 | 0.29 | | | | |
| function (°C) | -1.5 to 1.5 | 0.29 | -0.11 | 0.66 | -0.40 | -0.28 |
| vref_sensitivity (°C/mV, own row) | at most 0.75 | 0.54 | 0.56 | 0.52 | 0.58 | 0.50 |
| core_loop_damping (own row) | at least 0.5 | 0.92 | 0.68 | 0.91 | 0.64 | 0.72 |
| core_headroom (mV below 1.62 V, rt_core's row) | at least 50 | 355 | 110 | 520 | 65 | 230 |
| startup_leak (nA, rt_startup's row) | at most 1 | 2e-6 | 1e-6 | 0.002 | 1e-6 | 1e-6 |
| powerdown_current_tt (nA, own row) | at most 50 | 7.9 | | | | |
| powerdown_current (nA, own row) | at most 2000 | 7.9 | 5.2 | 1288 | 5.8 | 5.1 |
| powerdown_vref_current (nA, own row) | at most 10 | 2.12 | 2.12 | 4.34 | 2.14 | 2.14 |
| powerdown_vout (mV, own row) | at most 50 | 0.013 | 0.003 | 0.018 | 6e-4 | 0.013 |
| wakeup (°C, -20 and 100 °C, reset codes, own row) | at most 0.5 | 0.001 to 0.021 | 0.005 to 0.020 | 0.009 to 0.059 | 0.002 to 0.034 | 0.007 to 0.035 |
| wakeup_current (%, -20 and 100 °C, reset codes, own row) | -10 to 10 | -6e-4 to 2e-4 | -0.007 to 5e-4 | -0.002 to -0.001 | -7e-5 to 1e-4 | -0.001 to -1e-4 |
| single_error (°C, own row) | -1.5 to 1.5 | -0.30 to 0.49 | -0.34 to 0.60 | -0.66 to 0.47 | -0.40 to 0.40 | -0.77 to 0.81 |
| single_error_stretch (°C, own row) | -1.0 to 1.0 (stretch) | met | met | met | met | met |

The trimmed codes at the corners were offset 226, 316, 131, 390 and 60 and gain 13, 14, 12, 16 and 10 (tt, ss_cold, ff_hot, fs_cold, sf_cold), inside both windows. Trimmed at one insertion, the codes were the same except at ss_cold, 317/14, and ff_hot, 130/12. At 1.8 V the best-fit nonlinearity of the trimmed output is 0.40 °C at tt, 0.65 °C at sf and 0.37 °C at fs (`make typ`, on the schematic).

### Drawn cells

`make layout` draws both cells with `layout/core.py` (klayout.db) and runs signoff's DRC (Magic's rules and the kit's KLayout deck), LVS (netgen) and extraction on each, with its own row on the extracted cell.

| Cell | Area (µm², CELL.area_um2) | Verdict | Matching |
|---|---|---|---|
| rt_core | 12447 | SIGNOFF PASS | mirror and cascode units in common-centroid rows with dummies, m1 pairs in one strip with dummies, m6a and m6b side by side, m2, m2c, m3 and the follower (16 fingers) in four p-well holes of one deep n-well with an n-well ring on VDD |
| rt_startup | 1188.5 | SIGNOFF PASS | pull-up stack and sense devices in two rows |

![rt_core](doc/rt_core.png)

![rt_startup](doc/rt_startup.png)

The planted layout fault (`tests/faults/core_pwell_to_vss.patch`, the isolated p-well of m2 tapped to VSS) fails rt_core's LVS, the planted circuit fault (`tests/faults/ota_nulling_short.patch`, the OTA's nulling resistor shorted) fails phase_margin, and the planted model fault (`tests/faults/gain_tap_slip.patch`, see Model) fails gain_step; all three were caught in that run.

### Records

`make corners` ran each block's shortest testbench at the five corners and thirteen crossings (both supply ends, slow and fast at the opposite temperature, resistor and capacitor corners against the transistors), all with the extracted core: `records/corners.md` holds every figure and no miss. The phase-margin testbench runs at both supply ends with the sampler's switch tracking and open. The least phase margin is 64.7 degrees with the switch tracking (ff_hot, 1.98 V) and 70.9 degrees with it open (ff_hot); when cold the open switch moves the crossover up to 20.6 MHz and the margin down to 88.1 degrees (ss_cold_high). The gain margin is at least 19.2 dB with the switch tracking and 12.0 dB with it open (both at ss_cold_high), and the loop crosses 0 dB once everywhere. The least core loop damping is 0.605 (ss_cold_rlow). The trimmed error reaches -0.77 and +0.90 °C (sf, at 1.62 and 1.98 V). The offset range keeps at least 48.9 % of margin (sf_hot_low), and offset and gain steps stay within 0.195 to 0.211 °C and 0.993 to 0.999 %. The supply current 30 µs after the start of the ramp is within -0.78 to +1.01 % of the running macro's at every corner and crossing. Started at its trimmed codes (startup_trimmed), the macro is within 0.017 °C of its running output 20 µs after the ramp everywhere, and within 0.029 °C at 17 offset codes lower (sf_cold and sf_hot_low, -20 °C); woken from a settled power-down it is within 0.0036 °C. The offset string's VOFS at code 0 drifts by 2.95 to 3.22 mV from -20 to 100 °C, and a trim through 25 and 85 °C leaves 0.13 °C of it at code 0 and under 0.01 °C at code 511 at every condition. `records/sweeps/` keeps the trimmed sweep of VOUT at each corner, after both trims.

Trimmed at one insertion from the same readings, every corner and crossing stays within -0.77 and +0.81 °C (sf_cold, and sf_hot and sf_hot_low at 1.62 V). The single-insertion codes equal the two-point codes at 11 of the 18 conditions at their own supply; at ff_hot the search takes 130/12 against 131/12 (-0.66 to +0.47 °C against -0.47 to +0.66 °C). `make monitor` (`records/monitor.md`) fits the monitor table on eight crossings with residuals within ±0.135 %, and a process left out of the cubic fit is predicted within 0.175 %. That table and its record were made before power-down was added, on the circuits of 505b300, and have not been made again; the single-insertion figures above use it on the present circuits.

Power-down at every corner and crossing (powerdown and wakeup testbenches): the supply current in power-down is 5.1 to 8.9 nA wherever the die is at 27 °C or colder (7.9 nA at tt), 25 to 208 nA at 100 °C at ss, sf and tt, and 414 to 1,288 nA at 100 °C at fs and ff (1,288 nA at ff_hot and ff_hot_rhigh), within the 2 µA of powerdown_current everywhere. VREF draws 2.1 to 4.4 nA. In power-down the offset tree's nodes float up to VREF, and the current through the tree's NMOS junctions to VSS, about 2.5 nA of it ngspice's 1e-12 S gmin across each junction (the powerdown testbench at a gmin of 1e-15 S reads -0.34 nA at tt and 1.88 nA at ff_hot), comes from VREF, since the tree's PMOS wells sit on VREF as well. VOUT stays within 0.031 mV of VSS. At the entry the supply current peaks at 164 to 345 µA; at sf_hot_low stage1's least value from PD's rise on is VSS, while the current averaged from 6 µs after the rise is 32 nA. At the reset codes, 20 µs after PD falls the output is within 0.069 °C of the running macro's (tt_hot, 100 °C) and the supply current within 0.11 % (sf_hot, 100 °C), woken after 4 µs in power-down or with NB preset at VDD. The sample held on the ADC's 2 pF moves by at most 0.12 °C in the 2 µs of conversion before PD rises (ff_hot_low), and by 0.24 to 239 °C in the 2 µs after, which is why PD waits for the end of the conversion.

The core's cascodes keep at least 50 mV above saturation from -20 to 100 °C at both supply ends at the skews (core_op on the schematic, least margin of mc0a to mc9 and m2c at each supply):

| Process | At 1.62 V | At 1.98 V |
|---|---|---|
| sf | 130.3 mV (m2c at -20 °C) | 188.0 mV (mc0b at 100 °C) |
| fs | 51.3 mV (mc9 at -20 °C) | 81.0 mV (mc0a at 100 °C) |

The output cascodes mc1 to mc9 set the figure at fs and 1.62 V, and the follower does not move it. The follower sets nb, which must be low enough for mc0a and mc0b when hot and high enough for m2c when cold.

`make startup-fault` (`records/startup_fault.md`) runs the start-up testbench on the macro as it is and on two patched copies. The macro meets both start-up rows in all ten runs (supply current within -0.25 to +0.23 % of the running macro's). Without the injector the loop still starts at every corner. With the cascode-bias sink also gated from SU the loop is still off at 30 µs in 9 of 10 runs, and the startup_current row fails in all ten (-99.9 to +12.9 %). At tt and 100 °C that stopped part's output rests 0.227 °C from the running reading, inside the startup row's 0.5 °C, so the output alone does not tell it from a running part there; the startup_current row does.

`make mismatch` (`records/mismatch.md`): 300 untrimmed samples at tt give sigma 1.12 °C, 3 sigma 3.36 °C (stretch 4 °C met). On the schematic the core carries 54 % of the variance (0.86 °C), the OTA 33 % (0.68 °C), the offset trim 2 % (0.15 °C) and the gain trim 1 % (0.08 °C) (the shares add to 90 % over 30 samples). Trimmed by the trim script from their own readings, 30 samples at tt stay within -0.52 and +0.60 °C and 30 at sf_cold within -0.92 and +1.053 °C. One sample at sf_cold (+1.053 °C) misses the stretch row of ±1.0 °C, and every sample meets the row of ±1.5 °C. Trimmed at one insertion, the 30 samples at tt keep their gain code (9 of them move the offset code) and stay within -0.57 and +0.61 °C. At sf_cold the monitor's slope differs from the measured one by -0.37 to +0.34 % (sigma 0.18 %), 8 of the 30 samples take the neighbouring gain code, every sample stays within ±1.5 °C (worst +1.058 °C) and 28 within ±1.0 °C. The 1,000 model parts a corner of `make model` put 1.2 % outside ±1.5 °C and 21.2 % outside ±1.0 °C at sf_cold after a single insertion, and none outside ±1.5 °C at the other corners. The core's smallest saturation margin has a mean of 27.8 mV and a sigma of 0.41 mV at fs_cold (least 26.5 mV), and 29.4 and 0.41 mV at ss_cold_rlow (least 28.1 mV), so it stays positive at 3 sigma.

The gain steps of the same 30 samples exceed the gain_step row's 1.0 % in every part, although each corner's own step is 0.995 %: the largest step lies between 1.019 and 1.040 % at tt and between 1.017 and 1.039 % at sf_cold (sigma 0.006 %), and the smallest between 0.946 and 0.979 %. Each tap section is a short 0.35 µm device, so its mismatch shows in every step, and the largest of 31 steps lies well above their mean. After trim a step leaves at most half of itself as slope error, 0.52 % for the largest recorded step against 0.50 % for a 1.0 % step, which costs about 0.01 °C more at -20 and 100 °C. Cutting the step's sigma enough would take about 25 times the taps' area (the design review, RV-27), so the design keeps the taps and states the steps in the datasheet.

The core's operating-point table (`bench/core_op.sp`, every device's margin above saturation) reads device probes, so it runs on the schematic only, and no row uses it, so `signoff run` does not run it. `make corners` runs it at every corner and crossing with `--schematic`, at the corner's own temperature and then at -20, 27, 85 and 100 °C at the corner's supply for the cascodes, and `make mismatch` runs it with 30 samples at fs_cold and ss_cold_rlow. The offset drift testbench (`bench/offset_drift.sp`) has no row either and runs in `make corners` only.

### CPU time

`.ci/run` ran on clean clones, one after the other on this 8-core machine with nothing else running, each with an empty HOME: first commit bfd044f, the landed commit, then commit 9ef85a6. The landed commit took 4,852 CPU-seconds (4,598 user and 255 system) and 767 s of wall time, and 9ef85a6 took 6,156 CPU-seconds (5,887 and 269) and 1,131 s, a ratio of 1.27. The two new checks account for it: the startup_trimmed testbench adds 999 s of ngspice CPU time at the five corners, and the phase-margin testbench, which now runs both supply ends with the sampler's switch tracking and open, 268 s against 89 s. Counted by testbench the two runs add up to 5,719 and 4,568 s. The longest corner job is now startup_trimmed at fs_cold (269 CPU-seconds), which sets the wall time on 8 cores; on 2 cores the CPU time alone is about 51 minutes.

Seconds of each testbench at each corner in the run of 9ef85a6. For the command testbenches the figure is the CPU time of its ngspice runs, which `romtherm/sim.py` writes beside each run; for the deck testbenches it is the wall time from the deck to the end of its log, one ngspice thread each, with at most six runs at once (`make check` takes its job count from cores and memory). The last column is the same sum in the run of bfd044f. The rest of the CPU time is spent outside the testbench folders: the planted faults' runs, extraction, LVS and DRC of the drawn cells, the tests and the installs. The largest runs, startup_trimmed at fs_cold and the offset testbench at ss_cold, took 269 and 262 CPU-seconds, within the 8 CPU-minutes a bench run may take at a corner; at ss_cold the offset testbench's sweep over the 512 codes fell back to gmin stepping 12 times.

| Testbench | Measure | tt | ss_cold | ff_hot | fs_cold | sf_cold | All corners | bfd044f, all corners |
|---|---|---|---|---|---|---|---|---|
| startup_trimmed (-20 and 100 °C in one run) | CPU | 170 | 191 | 176 | 269 | 193 | 999 | not run |
| offset | CPU | 146 | 262 | 154 | 185 | 227 | 973 | 1045 |
| trim (the corner's supply, and 1.62 V at tt and ff_hot) | CPU | 163 | 163 | 279 | 82 | 96 | 783 | 729 |
| startup (-20 and 100 °C) | wall | 88 | 104 | 109 | 93 | 112 | 505 | 460 |
| function | CPU | 93 | 103 | 97 | 104 | 104 | 500 | 502 |
| model | CPU | 79 | 92 | 82 | 81 | 88 | 422 | 443 |
| wakeup (-20 and 100 °C) | wall | 82 | 83 | 87 | 85 | 72 | 409 | 404 |
| pm (1.62 and 1.98 V) | wall | 59 | 51 | 52 | 55 | 52 | 268 | 89 |
| untrimmed (30 samples at tt) | wall | 266 |  |  |  |  | 266 | 274 |
| vref | CPU | 26 | 43 | 28 | 47 | 38 | 183 | 200 |
| supply (-20 and 100 °C) | wall | 31 | 32 | 32 | 34 | 29 | 157 | 165 |
| powerdown | wall | 17 | 42 | 18 | 36 | 35 | 149 | 152 |
| core_loop | wall | 9 | 9 | 10 | 10 | 9 | 48 | 48 |
| gain | CPU | 6 | 7 | 6 | 6 | 8 | 33 | 34 |
| current | wall | 20 |  |  |  |  | 20 | 22 |

Each command testbench's first DC run in a run folder also solves its own corner's operating point, and its later runs in the same process start from that instead of from the typical nodeset, so a temperature sweep does not fall back to gmin stepping at every point (``doc/failures.rst``, "Gmin stepping carried through a sweep"). The record targets cost far more than CI. On the circuits of 1578051 `make corners` took 298.0 CPU-minutes of testbench runs at seven runs at once (2,736 s of wall time), `make mismatch` 186.4 CPU-minutes at six, `make startup-fault` 1,282 CPU-seconds of start-up runs at five, and `make model` 6.3 CPU-minutes of model testbenches at the five corners at five; `make monitor`, before power-down, took 3.2 CPU-minutes at the eight crossings.

## Use

    make typ       # trimmed transfer at sf, tt and fs, curvature table, doc/typ_transfer.png
    make monitor   # the single-insertion trim's monitor table from the crossings: romtherm/monitor.csv, records/monitor.md
    make gds       # draws rt_core and rt_startup into build/layout/ (make pictures: their PNGs in doc/)
    make layout    # draws both cells, then signoff's DRC, LVS, extraction and row of each cell
    make corners   # each block's shortest testbench at the corners and crossings: records/corners.md, records/sweeps/
    make mismatch  # 300 untrimmed samples, each block's share, trimmed samples and their gain steps, core margin: records/mismatch.md
    make startup-fault  # the start-up testbench on the macro and on copies with the start-up faults of tests/faults: records/startup_fault.md
    make model     # model testbench at every corner: model/corners.spice, records/model.md with 1,000 trimmed model parts a corner
    make datasheet # doc/datasheet.md and its plots from the last signoff run, with supply rejection and noise at tt
    make check     # the tests, then signoff run on every configuration in signoff/

`make trim MEAS=meas.csv` prints the two trim codes, their range check and the predicted residual error from a measurement file with the columns `temp_c, vout_v, ofs_code, gain_code`. Two insertions give three rows: 25 and 85 °C at the reset codes (offset 256, gain 16), and 25 °C at a second offset code (320 in the testbenches). A single insertion gives two rows at one temperature, 25 °C at the reset codes and at the second offset code, and a column `vref_v` with the tester's measured VREF, the same in both rows; the script recognises it by its one temperature and also prints the monitor's reading and the slope that it predicts. `make corners`, `make mismatch`, `make startup-fault` and `make model` run `RECORD_JOBS` simulations at once (default 2; each run of the whole macro holds about 2.2 GB). `make datasheet RUN=build/signoff/romtherm_trim` writes `doc/datasheet.md` from that run of `signoff run signoff/romtherm_trim.toml` and the drawn cells' runs beside it, and runs the supply-rejection and noise testbenches at tt (`DATASHEET_ARGS=--reuse` takes their last runs).

The project needs `signoff`, the sign-off command of this flow (`signoff help`), with ngspice 45, OpenVAF (for the model), Magic, Netgen and the sky130A PDK under `$PDK_ROOT`, and the klayout Python module in `$PYTHON_EXE` for the layout script. Python 3.11 with the packages of `requirements.txt` runs the trim script, the command testbenches, the record scripts and the tests. The test command is `make check`, which `.ci/run` calls. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | only supply |
| VSS | ground | 0 V | substrate and ground |
| VREF | input | 1.20 V | reference for the offset string, about 1 µA (at most 1.5 µA at every corner) |
| OFS[8:0] | input | CMOS | offset code, reset value 256, higher code gives higher VOUT |
| GAIN[4:0] | input | CMOS | gain code, reset value 16, higher code gives a steeper VOUT |
| VOUT | output | 0.3 to 1.3 V | buffered temperature voltage, drives the ADC's switch and 2 pF; pulled to VSS in power-down |
| PD | input | CMOS | power-down, high turns every branch off (leakage of 5 to 8 nA at the corners and 1.3 µA at ff_hot) |

The offset string is ratiometric to VREF, but VSENSE is not, so the reading depends on VREF. VOFS is about 0.9 VREF and reaches VOUT times 1 + G, which moves the reading by 0.54 °C per mV of VREF at typical (the VREF bench, printed at every corner as `vref.sensitivity_c_per_mv`). The same figure applies to the drop across VREF's source resistance at the string's 1 µA, -0.54 °C per kΩ. The part must therefore be trimmed on the reference that it uses in operation. Between trim and use, VREF may change by at most ±0.2 mV, drift and source resistance included, and that change is carried as 0.12 °C in the error budget below (0.58 °C/mV at fs_cold, the steepest corner). A tester's reference that differs from the radio's by 0.3 % (3.6 mV) would cost about 2 °C. The start-up figures are taken with VREF rising with VDD and at 1.20 V before the supply ramp ends. VREF must reach 1.20 V by the end of the ramp for them to hold.

PD may rise only after the ADC's conversion has ended. The ADC's switch holds its sample against VOUT with its PMOS well on VOUT, so a VOUT pulled low during the hold forward-biases that junction and empties the sample. After PD falls the macro starts as it does at power-up, and its output is within 0.5 °C of the running reading 20 µs later.

Code pins are static levels. The macro contains no synthesised logic and nothing in it is clocked, so the specification's logic checks (a self-checking bench, a reset test in Icarus, the OpenROAD flow and its slack) and its planted logic fault have nothing to judge here, and none is configured.

## Error budget

The error after trim is judged at each corner with the extracted core and start-up, trimmed and checked at the same supply and the same VREF. The budget below adds what the testbenches can't see.

| Contributor | Allowance |
|---|---|
| trimmed transfer at the worst corner with mismatch (30 samples at sf_cold in `records/mismatch.md`: curvature, both code steps, loading of VSENSE, OTA gain and offset; 0.81 °C without mismatch) | 1.053 °C |
| VREF change between trim and use, at most ±0.2 mV | 0.12 °C |
| tester's die temperature, known within ±0.12 °C at each insertion, extrapolated to -20 °C (2.5 times) | 0.30 °C |
| total | 1.473 °C against 1.5 °C |

The trim script uses the temperatures written in the measurement file, so an insertion need not sit at exactly 25 or 85 °C, but the die temperature that the tester logs must be right. Errors e1 and e2 of the logged die temperature (logged less true) at the two insertions move the reading after trim by e1 + (e2 - e1)(T - 25 °C)/60 °C, which reaches 2.5 times the error at each insertion at -20 °C and 1.5 times at 100 °C. The budget assumes ±0.12 °C at each insertion, chuck setting and gradient to the die included. A tester that knows the die temperature within ±0.5 °C would cost 1.25 °C on its own. The total leaves 0.027 °C against the limit. It does not meet the stretch row's 1.0 °C: the trimmed transfer alone exceeds it in 1 of the 30 samples at sf_cold (+1.053 °C).

A single insertion has its own budget. The monitor's error is in the transfer line, since the mismatch samples are trimmed by the monitor's codes. The measured VREF moves the monitor by 1.14 gain codes per % at sf_cold (0.65 at tt), so a VREF known within ±0.1 % costs about 0.11 code, 0.09 °C at the ends of the range. The tester's error at the one insertion moves the offset alone, so it is carried once.

| Contributor | Allowance |
|---|---|
| transfer after a single-insertion trim at the worst corner with mismatch (30 samples at sf_cold in `records/mismatch.md`, with the monitor's error; 0.81 °C without mismatch) | 1.06 °C |
| measured VREF within ±0.1 % | 0.09 °C |
| VREF change between trim and use, at most ±0.2 mV | 0.12 °C |
| tester's die temperature, known within ±0.12 °C at the insertion | 0.12 °C |
| total | 1.39 °C against 1.5 °C |

The stretch row's 1.0 °C is not met after a single insertion: 2 of the 30 samples at sf_cold exceed it (+1.034 and +1.058 °C), and the model's population puts 21.2 % of sf_cold parts outside it.

The offset trim, the gain trim, the OTA and the sampler are not drawn yet; their netlists carry estimated wire loads, and their extraction is not in these figures.

## Trim

The trim script (`romtherm/trim.py`) sorts the three readings by temperature, so their order never changes the result. The output's step per offset code at 25 °C gives the loaded gain, the slope between 25 and 85 °C gives the gain code from the ratios of the gain table, and the offset code puts the trimmed line on the target at 25 °C. Both measured points are corrected by the curvature table (`romtherm/curvature.csv`, written by `make typ`), so that the trimmed line is the best fit from -20 to 100 °C rather than the chord through 25 and 85 °C. The table holds the bend of three processes (sf, tt and fs at 1.8 V), each under its VSENSE at 25 °C, and the script interpolates between them by the part's own VSENSE, computed from its first reading. The table also gives, for each process, the slope's change per volt of output: the chain's current flows through the core's output resistance, which rises about four times from -20 to 100 °C, and the offset string's ratio drifts with temperature by an amount that falls with the code (DR-10 in the design review), so the slope measured at the reset code is corrected to the target's level (4.0 % per volt at sf, 3.7 % at fs). The script then tries the neighbouring codes (gain ±1, offset ±3) and keeps the pair whose predicted peak error is least. A missing file, a missing column or row, a garbled number, equal temperatures, gain codes that differ, a code out of range or a result out of range ends with a message on standard error, exit code 2 and no output file.

A single insertion has no second temperature, so the slope comes from a process monitor: VSENSE at 25 °C, which the two readings give together with the loaded gain, through the measured VREF. The monitor table (`romtherm/monitor.csv`) gives the output's slope on the target line per unit of the gain table against VSENSE, and the script then searches the gain and offset codes together as the two-point trim does, with the predicted slope in place of the measured one. The search hedges the monitor's error: each pair is judged by the larger of its predicted peaks for the predicted slope 0.2 % lower and 0.2 % higher, about the sigma of the monitor's error over the mismatch samples and the table's largest error at a process left out of its fit. A part whose slope sits near the middle of two gain codes then gets the pair that is safe for both, and a part in the middle of a code keeps the two-point codes. A reading logged away from 25 °C (within ±5 °C) is first moved to 25 °C along the predicted slope. `make monitor` (`records/monitor.py`) writes the table from the monitor testbench (`bench/monitor_run.py`, the trim's three readings and the slope that the two-point computation derives from them) at the crossings whose process, supply, resistor and capacitor corner differ from those of all five sign-off corners, once for each such set. A crossing that differs from a corner only in its temperature would trim exactly as that corner does, since the trim testbench sweeps temperature itself, so fitting on it would fit the corner that the single-insertion row judges. The logarithm of the slope gets a cubic in VSENSE, written on a 5 mV grid that reaches 20 mV beyond the outermost process; `records/monitor.md` keeps the fit, its residuals, and the error at each inner process when that process is left out of the fit, for degrees 1 to 3. Beyond the table's range the script refuses. A missing or differing `vref_v`, a single insertion more than 5 °C from 25 °C, two readings at the same offset code or at different gain codes, and a monitor reading outside the table end with exit code 2 as well.

## Model

`model/romtherm_trim.va` is a DC model of the macro with the macro's own pins, so a radio's top level can take it in place of the netlist. It compiles with OpenVAF and loads in ngspice as an OSDI device (`pre_osdi romtherm_trim.osdi`, an instance name that starts with N). With t = T - 27 °C:

    VSENSE_open = a0 + a1 t + a2 t² + a3 t³ + (p0 + p1 t) (VDD - VDD_fit)
    Rout = R27 exp(r1 t + r2 t²)               Rchain = Rc27 (1 + c1 t + c2 t²)
    VSENSE = (VSENSE_open Rchain + VOUT Rout) / (Rchain + Rout)
    G = G_centre × ratio^(GAIN - 15.5)         tap = 1 / (1 + G)
    VOFS = VREF (k0 + k1 OFS)                  k0, k1 quadratic in t
    VOUT = A (VOFS + Vos(t) - VSENSE - tap (VOUT - VSENSE))     Vos cubic in t

The code pins and PD are read as logic levels against half of VDD, VREF draws VREF / Rstring and VDD draws a constant current. With PD high VOUT is pulled to VSS through 1 kΩ and both currents are zero. The only dynamics is the wake-up: VOUT follows its DC value through one pole of time constant wake_tau, which the model testbench fits as the time at which the whole macro's output, woken from power-down, reaches 63 % of its final value (2.41 µs at tt, 2.41 to 3.63 µs at the five corners in `model/corners.spice` of the last `make model`). The macro waits about 2 µs for the core to start and then overshoots, so the pole gives the settling time, not the waveform. `model/corners.spice` holds the fitted parameters of every corner as model cards, written by `make model`.

The model testbench (`bench/model_run.py`, testbench `model` of the macro's configuration) fits the parameters at its corner from three block runs and then compares the model with the whole macro.

| Run | Circuit | Parameters |
|---|---|---|
| core into the chain | rt_core, rt_startup and rt_gain_trim, the chain's far end held on the trimmed output line, then 0.1 V above it, then at the other end of the supply range, -20 to 100 °C in 15 °C steps | VSENSE_open, Rout at nine temperatures, Rchain, supply term |
| offset block | rt_offset_trim at codes 0 and 511, VREF through 100 Ω, -20 to 100 °C in 15 °C steps | k0 and k1 over temperature, Rstring at 25 °C |
| gain block | rt_gain_trim and rt_ota with the core and the sampler, VOFS through 700 kΩ, every code at 25 °C, the reset code from -20 to 100 °C in 10 °C steps | G_centre and ratio from the tap voltages, A from the OTA's input against VOUT at a fixed VOFS, Vos against the 25 °C tap ratio |

The trim script then gives the codes from the model's own three readings, the whole macro with its extracted core and the compiled model are swept from -20 to 100 °C in 10 °C steps at those codes, and the largest difference of their readings is `model.error_c`. VSENSE and VOFS of model and macro are printed beside it, and so are the gain fit's largest residual and its code, the figure that the planted gain fault (`tests/faults/gain_tap_slip.patch`, the gate of code 20 on the tap of code 21) moves from 0.002 to 0.96 % while model_error stays at 0.068 °C (`signoff sim` at tt on a patched copy, run before the core's follower became an nfet_01v8 and not repeated since). That fault is judged on gain_step, which it fails with a step of 2.0 % (the clean-clone run of 6927f5a).

`make model` runs the testbench at the five corners and records the model's error and a population of 1,000 trimmed model parts a corner in `records/model.md`. In the run recorded there the model's largest error was 0.051, 0.052, 0.045, 0.038 and 0.048 °C (tt, ss_cold, ff_hot, fs_cold, sf_cold), and after two insertions no part of the population fell outside ±1.0 °C. The population draws VSENSE, the OTA's offset, the string ratio and the gain from each block's share of the untrimmed spread at tt, so it does not show mismatch of the curvature, which the 30 trimmed transistor-level samples of `records/mismatch.md` do.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one block a file, the hand-written top `romtherm_trim.spice`, and `gen_trim.py`, which types out the two trim netlists and their code tables |
| bench/ | the testbenches that signoff runs: ngspice decks, the command testbenches that trim and sweep the whole macro, the block netlist of the gain and phase-margin testbenches, and the typical nodeset |
| layout/ | `core.py`, the klayout.db script that draws rt_core and rt_startup, and `picture.py`, which draws their PNGs |
| romtherm/ | trim script, transfer function, model parameters and their fit, simulation, measurement and record helpers, curvature table |
| records/ | the record scripts of `make typ`, `make corners`, `make mismatch` and `make startup-fault`, the nodeset generator and the crossings, with the records that they write (`make model` writes `model.md` here too) and the trimmed sweeps at each corner |
| signoff/ | configurations, the locked limits and the list of open items |
| tests/ | pytest tests; `tests/cases/` holds their inputs and the script that writes them, `tests/faults/` the planted faults |
| model/ | the Verilog-A model, `corners.py` (`make model`) and the fitted parameters of every corner |
| doc/ | datasheet and its generator, design review, design failures and plots |

Generators write files that are committed beside them, each naming its generator. `circuit/gen_trim.py` writes the trim netlists and code tables, and CI regenerates them and fails if they differ from what is committed. `records/typ.py` (`make typ`) writes `romtherm/curvature.csv` and `doc/typ_transfer.png`, `records/make_nodeset.py` writes `bench/nodeset.spice`, the typical operating point that the DC testbenches use as a first guess (each process of a command testbench then solves its own corner's point once a run folder and starts its later DC runs from it, and never reads a point that another process left there), `layout/picture.py` writes `doc/rt_core.png` and `doc/rt_startup.png`, and `records/corners.py`, `records/mismatch.py` and `records/startup_fault.py` write the rest of `records/`. These need simulations of the whole macro, so CI does not regenerate them; they must be rerun after a change to the core, the start-up or the OTA.
