Design review
=============

The plan of romtherm_trim was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan at the worst corner and reported only faults that they could show. The table keeps each finding with its failing case, its severity, the fix that the design carries and the test or run of this project that covers it. A later review of the plan added DR-17. A review of the first cut (every block as transistors, on the schematic) and of the revised plan added RV-1 to RV-11. A review of the landed design, with runs of its own outside CI, and of the plan's part on power-down, the drawn macro and a single-insertion trim added RV-12 to RV-23. RV-18 to RV-21 concern those modes, so they are covered by the work that builds them, and the table says so. A review of the design with its rebuilt trims added RV-24 to RV-27, and a review of the plan's revised part beyond the specification RV-28 to RV-33. RV-29 to RV-31 concern the single-insertion trim and RV-19 to RV-21 and RV-32 power-down, which are built; RV-28 and RV-33 concern the drawn macro, so they are covered by the work that builds it, and the table says so. RV-34 and RV-35 record faults found in the built design after those reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At fs, 1.62 V and -20 C two stacked gate-source voltages with body effect leave the cascoded PMOS output 0.1 to 0.2 V, so VSENSE follows VDD.
     - serious
     - The stacked NMOS sit in an isolated p-well with bulk tied to source and run in weak inversion, cascodes sit about 0.1 V above saturation, and VDD - VSENSE must be at least 2 VDSsat,p + 50 mV at fs_cold.
     - The core operating-point bench (every device's margin, run with signoff sim at fs_cold and ss_cold, since no row uses it) and the supply bench at -20 C.
   * - DR-2
     - The trimmed VOFS at fs can exceed VREF, and a plain NMOS pair with a diode-connected PMOS load accepts only about 1.1 V at ss_cold.
     - serious
     - The needed VOFS at fs_cold with 3 sigma mismatch stays below VREF - 60 mV, and the OTA's first stage is a folded cascode whose gain stays above 100 dB from 1.0 to 1.35 V of common mode at the three cold corners.
     - The trim bench at fs_cold and sf_cold, which prints the trimmed VOFS, and the OTA input-range runs at the three cold corners.
   * - DR-3
     - A 10 kOhm core output into a 0.5 to 0.8 MOhm chain lowers the gain by 4.5 to 7.4 %, so a table-based offset correction misses by about 1.8 C.
     - serious
     - A second trim reading at 25 C measures the output's step per offset code, and the chain is 4.0 MOhm. The core's output resistance is 4.4 kOhm at -20 C but 14 to 20 kOhm at 100 C, against the plan's 5 kOhm, so the loading still varies by about 1.1 % over temperature and the curvature table carries its typical part.
     - The trim-script test with a sensor of 0.93 times the tables' gain, the gain bench through the real core, and the trim bench at every corner.
   * - DR-4
     - The gain tree's PMOS near 1.05 V at sf_cold put a pole of 0.2 to 1.6 MHz at the OTA's inverting input.
     - serious
     - The gain tree's PMOS sit in n-wells tied to their tap side, and two MIM capacitors at the inverting input (200 fF from VOUT, 140 fF to VSENSE, with the OTA's 0.4 pF of input gate) keep the feedback factor near 1/(1+G) above the tree's pole.
     - The phase-margin bench at both extreme gain codes, and the function bench's settled capacitor voltage at every corner.
   * - DR-5
     - A chord trim through 25 and 85 C turns a best-fit nonlinearity of 0.23 to 0.38 C into 0.6 to 1.0 C at -20 C.
     - serious
     - The trim script aims at the best-fit line by correcting both points with the typical curvature table that ``make typ`` writes.
     - The trim bench at every corner, and ``make typ``, which prints the best-fit nonlinearity at typical.
   * - DR-6
     - The offset window of +-45 C gave a margin of 9 % where 10 % is required.
     - serious
     - A window of +-52 C in 512 codes of 0.204 C.
     - The offset bench's range margin at every corner.
   * - DR-7
     - Sweeping every offset code of the whole circuit clips the OTA for about 216 codes at fs_cold, and the clipped steps fail monotonicity.
     - serious
     - The offset bench measures VOFS on the trim block and converts through the whole circuit's step and slope at 25 C and the trimmed gain; the gain bench runs at 25 C and the trimmed offset code.
     - The offset and gain benches at fs_cold and sf_cold.
   * - DR-8
     - The lock's rows over five corners and 30 samples cost 100 to 250 CPU-minutes, which fits 30 minutes on 8 cores only if a transient of the whole circuit costs about 2 minutes.
     - serious
     - Transient cost is measured first, each corner runs one function transient and two start-up transients, and faults aim at short benches.
     - The CPU time of each bench, recorded in the README.
   * - DR-9
     - Taking the first row as the pivot gave codes that differed by one or two when the rows were swapped.
     - minor
     - Rows are sorted by temperature.
     - The trim-script test of swapped rows in every order.
   * - DR-10
     - res_high_po heads move differently from bodies at the resistor corners, so networks that mix head fractions drift and change their steps.
     - minor
     - Identical units in the offset string, one width and head fraction in the gain chain.
     - The offset and gain benches at ss_cold (res high) and ff_hot (res low).
   * - DR-11
     - At 4 uA the offset string needs 66 Ohm segments, below one device, and VREF draws 4.7 uA at the low resistor corner.
     - minor
     - The string runs at about 1 uA from 3,625 identical segments of about 331 Ohm.
     - The offset bench prints the VREF current at every corner.
   * - DR-12
     - A 30-sample sigma has about 13 % standard error, so a design at 2.4 C fails the 2.67 C row about one run in five.
     - minor
     - The design aims at sigma at most 2.1 C, and ``make mismatch`` records 300 samples.
     - The untrimmed testbench's 30 samples in CI, and ``make mismatch``'s 300 samples in ``records/mismatch.md``.
   * - DR-13
     - Between 0.85 and 1.15 V at 1.62 V and -20 C both switch devices of the sampler are below threshold.
     - minor
     - The sampler's PMOS well is tied to its source, its on-resistance is at most 100 kOhm over the trimmed range, and the function row reads the capacitor before the switch opens.
     - The function bench.
   * - DR-14
     - One offset step is 0.26 mV at VOFS, close to ngspice's default tolerance at 1.07 V.
     - minor
     - Benches that resolve such steps set reltol to 1e-6 or less.
     - The offset bench (reltol 1e-7).
   * - DR-15
     - The offset tree's weak-inversion gates at sf_cold take 0.7 to 2 us to settle.
     - minor
     - The tree's PMOS wells sit on VREF, above every tap, which takes 0.4 V of body bias off them at the low taps. At sf_cold the tree is 1.6 MOhm at the trimmed code 60 and 2.1 MOhm at code 0, into the amplifier's 1 pF input capacitor.
     - The start-up testbench at the reset codes, and startup_trimmed and wakeup_trimmed at each corner's trimmed codes and at 17 offset codes lower (sf_cold, -20 C: 0.013 and 0.030 C, see RV-34).
   * - DR-16
     - Moving the gain code shifts the VOFS that the trim needs by about 29 mV per unit of G.
     - minor
     - The offset range is judged at the trimmed gain code.
     - The offset bench.
   * - DR-17
     - VOFS is about 0.9 VREF and reaches VOUT times 1+G, so the reading moves by about 0.65 C per mV of VREF. A part trimmed on a tester's reference and used on the radio's own reference 0.3 % away reads 2.3 C wrong, and every bench passes because each trims and checks with the same VREF.
     - serious
     - The pin table gives VREF's sensitivity and the largest change between trim and use, and the error budget carries that change.
     - The VREF bench, which prints the reading's shift per mV of VREF and per kOhm of source resistance at every corner, and the configuration's own row vref_sensitivity (at most 0.75 C/mV, which keeps the 0.2 mV allowance at 0.15 C).
   * - RV-1
     - On a machine shared with other ngspice runs, the gain testbench of the whole macro (32 operating points of 2,300 MOSFETs at reltol 1e-7, about 16 CPU-minutes at a cold corner) ran past signoff's 30-minute limit at ss_cold and fs_cold.
     - serious
     - Every testbench run stays within about 8 CPU-minutes at every corner. The gain and phase-margin testbenches simulate the gain block with the core, start-up, OTA and sampler as transistors, and feed VOFS from a source through the offset tree's measured output impedance. DC points start with gmin stepping (ngspice option noopiter) from the typical nodeset.
     - The CPU time of each testbench at each corner in the README and in ``records/corners.md``, and the CI time in the README.
   * - RV-2
     - The core's level-shifted diode master is a loop (follower, mirror, attenuator) with no stability figure. After a 100 nA step at PBIAS the first cut rang at about 2 MHz at fs_cold with a damping ratio of about 0.21.
     - serious
     - The follower sink carries about 2 uA (three 1.2/20 devices) and the MIM on nb is 42 x 42 um.
     - The configuration's own row core_loop_damping (at least 0.5), judged at the ports PBIAS and VSENSE, so that it runs on the extracted core at the five corners; ``make corners`` runs it at the crossings (least 0.605 at ss_cold_rlow in the last ``make corners``).
   * - RV-3
     - The OTA's bias follows the core's loop current, which falls about three times from -20 to 100 C, so the buffer's margin was 61.9 degrees at ff_hot and 58.7 to 60.4 degrees at hot crossings. With VOFS fed through the offset tree's impedance the margin at ff_hot fell to 49.5 degrees, because the noninverting gate followed the tail.
     - serious
     - A 1 pF MIM capacitor holds the OTA's noninverting input and the nulling resistor is about 25 kOhm, with 1 pF on VOUT (RV-35). The phase-margin testbench prints the gain margin and the number of 0 dB crossings at both extreme gain codes, at 0.15, 0.7 and 3.3 MOhm of VOFS source impedance, at both supply ends and with the sampler's switch tracking and open.
     - The phase-margin testbench at the five corners and, through ``make corners``, at the thirteen crossings, all with the extracted core: at least 64.7 degrees with the switch tracking and 70.9 degrees with it open (ff_hot), gain margin at least 12.0 dB (ss_cold_high, switch open), one 0 dB crossing everywhere (last ``make corners``). The planted fault that shorts the nulling resistor fails the phase_margin row.
   * - RV-4
     - The trim corrected every part with the typical curvature, which left 1.03 C at sf_cold and up to 1.17 C on held-out mismatch samples there.
     - serious for the stretch row
     - The curvature table holds the bend of sf, tt and fs under VSENSE at the pivot, and the trim script interpolates by each part's VSENSE, computed from its reading at the reset codes. The table also holds the slope's change per volt of output (the chain's current through the core's output resistance), and the script corrects the measured slope by the distance from the reset output to the target.
     - The trim testbench at the five corners with the extracted core and ``make corners`` at the crossings (last run: -0.77 to +0.90 C, sf at 1.62 and 1.98 V); the trimmed samples of ``make mismatch``, 30 at tt (worst +0.60 C) and 30 at sf_cold (worst +1.053 C, 1 of the 30 outside the stretch row's 1.0 C); the trim script's tests of the table family and the loading term.
   * - RV-5
     - 3 sigma of the untrimmed reading was 3.4 C over 100 held-out samples and 4.5 C over the project's 30, set mostly by the core's threshold mismatch.
     - minor
     - m1 is 20 series pairs of w = 2, l = 1 and m2 is w = 32, l = 8 (four times the area of each); a gate-offset run ranked m1, the master PMOS and m2 as the largest contributors.
     - untrimmed_spread on the extracted core (sigma 1.16 C over the 30 samples of CI on 9ef85a6), and ``make mismatch``: sigma 1.12 C, 3 sigma 3.36 C over 300 samples; the core's share 0.86 C and the OTA's 0.68 C on the schematic.
   * - RV-6
     - At ss, 1.62 V, -20 C with low resistors the output mirror's saturation margin was 35 mV before mismatch.
     - minor
     - The core's operating-point testbench prints the smallest margin over the devices that must stay saturated, and a headroom row reads node voltages only.
     - ``make mismatch``: the operating-point testbench on the schematic with 30 samples, smallest margin with a mean of 27.8 mV and a sigma of 0.41 mV at fs_cold (least 26.5 mV) and 29.4 and 0.41 mV at ss_cold_rlow (least 28.1 mV), on the power-down circuits; the row core_headroom of the rt_core configuration (at least 50 mV below 1.62 V) on the extracted cell, least 60 mV at fs_cold.
   * - RV-7
     - The core's loops close inside rt_core and the extracted netlist renumbers devices, so device probes and a loop break inside the cell cannot run on the extracted core.
     - serious
     - The loop is judged closed at its ports (a current step at PBIAS, ringing read at VSENSE), and headroom from node voltages: the lowest VDD at which VSENSE still rejects the supply, printed as margin below 1.62 V.
     - core_loop_damping in the macro's configuration and core_headroom in the rt_core configuration, both on the extracted core.
   * - RV-8
     - One output resistance in the model misses 0.38 to 0.70 C, since the core's output resistance rises 3.4 to 3.9 times from -20 to 100 C.
     - serious
     - The model's output resistance is ln R quadratic in temperature, fitted from a 0.1 V step of the chain's far end at nine temperatures, and the chain's current through it sets VSENSE at the pin.
     - model_error on the whole macro with the extracted core at every corner (``bench/model_run.py``), worst 0.042 C in the runs recorded in ``records/model.md``.
   * - RV-9
     - The planned NMOS matching group shares no unit, and its isolated p-wells cannot sit close together.
     - serious
     - m1 is one strip of series pairs with a dummy at each end, m6a and m6b sit side by side, the mirror and cascode units are common-centroid rows with dummies, and m2, m2c, m3 and the follower sit in one deep n-well as four p-well holes split by n-well bars tied to VDD.
     - LVS of rt_core in its analog configuration, and untrimmed_spread on the extracted core.
   * - RV-10
     - The kit's KLayout device cells do not load in the Python that has the klayout module.
     - serious
     - ``layout/core.py`` draws every device, tap, resistor, MIM and isolated well with klayout.db.
     - ``make layout`` (DRC in Magic's rules and the kit's KLayout deck, LVS, extraction) on a clean clone, and the same checks in CI.
   * - RV-11
     - The CPU estimate was low, the model's planted fault must be judged on a short row, the datasheet's curves need recorded sweeps, and a block testbench must feed its block through the real source impedance with IP blocks as transistors.
     - minor
     - The CPU time is measured; the layout and circuit faults are judged on DRC/LVS, on the phase-margin row and on gain_step; ``make corners`` keeps the trimmed sweeps at every corner; the gain and phase-margin testbenches feed VOFS through the offset tree's measured impedance.
     - The README's CPU table, ``records/corners.md`` and ``records/sweeps/``; the model's fault (``tests/faults/gain_tap_slip.patch``) is judged on gain_step, about one CPU-minute a corner, and moves the model testbench's gain fit residual from 0.002 to 0.96 %.
   * - RV-12
     - Every run of the whole macro spent most of its time expanding the trims' 4,138 res_high_po instances (35.1 CPU-s for an operating point and two temperature points at tt), so the clean-clone CI took 319 to 343 CPU-minutes on the slower machine.
     - serious
     - The untapped sections of both trims are few long devices 0.35 um wide (``circuit/gen_trim.py``): 523 devices in the offset trim, 69 in the gain trim.
     - The README's CPU table (every testbench at every corner) and the clean-clone CI time against commit 733d79a on the same machine.
   * - RV-13
     - output_low and output_high were judged at 1.62 V at every corner, so the trim testbench ran twice at the three cold corners.
     - minor
     - The limits judge these rows at 1.62 V at tt and ff_hot only, and as output_low_cold and output_high_cold at the cold corners' own supply.
     - The macro's configuration with the current limits.
   * - RV-14
     - The start-up figure compared VOUT at 30 us with its own later average, so a loop that stays at zero current read near 0 C.
     - serious
     - The start-up testbench compares VOUT at 30 us with an operating point of the running macro at the final supply, solved from the typical running state.
     - The startup row, and ``make startup-fault`` (``records/startup_fault.md``). Without the injector the loop still starts at every corner, because the follower sink pulls PBIAS down during the ramp, so the row passes that copy (at most 0.006 C). With the cascode-bias sink also gated from SU, the loop is still off at 30 us in 9 of 10 runs. At tt and 100 C a stopped part's VOUT happens to sit near the running value (0.06 C away with the low-Vt follower, 0.227 C in the last ``make startup-fault``), so this row hardly sees it there, and the startup_current row does (RV-25).
   * - RV-15
     - A two-point trim extrapolates the tester's temperature error at each insertion, up to 2.5 times at -20 C, and the error budget had no line for it.
     - serious
     - The error budget assumes the die temperature is known within +/-0.12 C at each insertion, and the datasheet's trim section states it. The review's +/-0.16 C held with 1.09 C in the budget; the rebuilt trims leave 1.17 C, so the tester must be closer. The trim script takes the measured temperatures.
     - The trim-script test with readings at 25.4 and 84.7 C, and the error budget in the README.
   * - RV-16
     - The datasheet named the folder of its run, gave no tolerated supply ripple, and two rows (phase margin 59.6 degrees at one crossing, core loop damping 0.58 at ss_cold_rlow) had little room.
     - minor
     - The datasheet names its run by commit and configuration and gives the ripple that moves the reading by 0.1 C at 1 kHz and 1 MHz.
     - The datasheet test, and ``records/corners.md`` for the phase margin and damping at every crossing.
   * - RV-17
     - Merging the untapped units removes heads, not body, so the offset trim would still take about 125,000 um2 at 2.85 um.
     - serious
     - The merged sections are 0.35 um wide, which brings the offset trim to about 42,000 um2 and the gain trim to about 14,800 um2 by the datasheet's area rule. Their head fraction and temperature coefficient differ from the units', and the offset drift testbench shows the effect at the end codes over temperature and the resistor corners.
     - The datasheet's area table, ``bench/offset_drift.sp`` and trim_error at every corner and crossing.
   * - RV-18
     - One gain code of monitor error breaks a single-insertion trim at sf (+1.55 C at 100 C).
     - serious
     - The single-insertion trim is judged at the codes that the trim script picks from the monitor table, and the monitor reads VSENSE through the measured VREF, which the measurement file carries. The table is the output's slope against VSENSE at 25 C, so a monitor that reads a part exactly gives the two-point codes: at sf_cold both trims pick offset 60 and gain 10. Over the 30 mismatch samples at sf_cold the monitor's slope differs from the measured one by -0.36 to +0.23 %, about a third of a gain code at most.
     - single_error and single_error_stretch at the five corners (last ``make corners``: -0.77 to +0.81 C, sf_cold), the same rows at the thirteen crossings (-0.77 to +0.81 C, sf_hot and sf_hot_low at 1.62 V), and the single-insertion section of ``make mismatch`` (30 samples at tt within -0.57 to +0.61 C, 30 at sf_cold within -0.92 to +1.058 C).
   * - RV-19
     - In power-down as planned the OTA's stage1 floats and its output device sources hundreds of uA, and the start-up's pull-up stack stays on.
     - serious
     - stage1 is clamped to VDD by a PMOS on PDB, nbias, casa and VOUT are pulled to VSS, and the start-up's stack is cut at its top gate with its sense node held low. The PD buffers are 0.5 um long; the select inverters of both trees keep 0.15 um (their leakage sets the power-down current at ff_hot), because at 0.5 um the offset block's DC point no longer converged at ss_cold and fs_cold.
     - powerdown_current_tt, powerdown_current, powerdown_vref_current and powerdown_vout at the five corners, entered in a transient from the running macro at codes 511/31 (CI on 2b9fbd3: 5.9 to 9.1 nA from the supply at four corners and 1,292 nA at ff_hot, 0.69 to 1.28 nA from VREF); the planted fault ``tests/faults/ota_stage1_unclamped.patch`` leaves stage1 unclamped and fails powerdown_current_tt (CI on 2b9fbd3: 361,747 nA at tt).
   * - RV-20
     - Power-down during the ADC's hold forward-biases the sampler's well and empties the held sample.
     - serious
     - The pin tables of the README and the datasheet let PD rise only after the conversion ends.
     - ``bench/powerdown.sp`` holds a sample for 2 us of conversion and raises PD when it ends: the sample moves by at most 0.033 C during the conversion and by 0.24 to 221 C within 2 us after PD rises (CI on 2b9fbd3).
   * - RV-21
     - A string switch near VREF is not on at sf_cold.
     - minor
     - A 10/1 NMOS on PDB at the VSS end of the lower untapped section, about 0.4 kOhm against the string's 1.2 MOhm.
     - trim_error, offset_range and offset_step at the five corners with the switch in place (CI on 2b9fbd3: trim_error -0.72 to +0.87 C, worst at sf_cold, against -0.76 to +0.83 C before power-down).
   * - RV-22
     - The plan's cost figures added overlapping ngspice timers.
     - minor
     - Costs are quoted as whole-process CPU time.
     - The README's CPU table.
   * - RV-23
     - At sf, 1.98 V and 100 C the mirror master's cascode (mc0a, mc0b) sat 11 mV above saturation.
     - serious
     - The follower that sets nb was made wide enough to lower nb and give the cascodes room when hot at sf, while m2c keeps its room at -20 C: first a 32/1 low-Vt NMOS, now a 256/1 nfet_01v8 (RV-24).
     - The core operating-point testbench over -20 to 100 C at the corners and crossings (``make corners``, cascode_margin_min_mv in ``records/corners.md``), and trim_error at sf_cold.
   * - RV-24
     - The follower xmf of rt_core was a 32/1 nfet_01v8_lvt, a device outside the specification's set, which added the LVTN implant to the drawn core. The window for nb is narrow on both sides: low enough for mc0a and mc0b at fs, 1.98 V and 100 C (77.8 mV of margin), high enough for m2c at sf, 1.62 V and -20 C (89.8 mV).
     - serious
     - The follower is a 256/1 nfet_01v8 drawn as 16 fingers of 16 um. It runs in weak inversion at its 2 uA, so its gate-source voltage falls faster with temperature than the low-Vt device's, and both ends of the window gain room: mc0a keeps 81.0 mV at fs, 1.98 V and 100 C and m2c 130.3 mV at sf, 1.62 V and -20 C (schematic). Its gate oxide adds about 2 pF between nb and PBIAS, and the core loop's least damping falls from 0.62 to 0.60 (ss_cold_rlow). rt_core is drawn again without LVTN, DRC and LVS clean, at 11,906 um2.
     - core_op in ``make corners`` (least cascode margin at sf and fs over -20 to 100 C at both supplies, 51.3 mV, mc1 to mc9 at fs, 1.62 V and -20 C, which the follower does not set; 81.0 mV at fs and 188.0 mV at sf at 1.98 V, mc0a and mc0b at 100 C; 130.3 mV at sf and 1.62 V, m2c at -20 C), core_loop_damping at the five corners and in ``make corners``, and rt_core's DRC and LVS.
   * - RV-25
     - With the injector out and the cascode-bias sink gated from SU, the loop is still off 30 us after the ramp starts at tt and 100 C (0.37 uA against 24.7 uA running), yet VOUT rests within 0.06 C of the running macro's, so the startup row passes a dead part there.
     - serious
     - The configuration's own row startup_current holds the supply current 30 us after the ramp starts within +/-10 % of the running macro's, at -20 and 100 C at every corner. It reads the same runs as the startup row, so it costs no simulation.
     - startup_current at the five corners, and ``make startup-fault`` (``records/startup_fault.md``): the unpatched macro stays within -0.25 to +0.23 %, and the patched copy fails the row in all ten runs (-99.9 to +12.9 %).
   * - RV-26
     - romtherm/macro.py read back any operating point that it found in the run folder, so a bench run by hand in build/runs/sim after a circuit change, or at another temperature or resistor corner, could start from a stale point and land on the core's second DC solution (VSENSE near 0.573 V).
     - minor
     - Each process solves its own point and reads only a file that it wrote itself for the same folder and corner. One solve still serves every later DC run of the process.
     - tests/test_macro.py: a foreign point left in the folder is not included and is solved again, and two DC runs of one process share one solve.
   * - RV-27
     - The gain step is 0.995 % at the corners, but under mismatch the largest of each part's 31 steps exceeds 1.0 %, because each tap section is a short 0.35 um device with about 1.6 % sigma. Cutting that sigma enough would take about 25 times the taps' area, beyond the gain trim's budget.
     - minor
     - None in the circuit. The largest step leaves at most half a step of slope error after trim, and the datasheet states the recorded steps and what the largest costs against a 1.0 % step (0.015 C at the ends of the range for the largest recorded step, 1.051 %).
     - ``make mismatch`` (``records/mismatch.md``, gain steps of the 30 trimmed samples at tt and sf_cold: largest 1.040 % at tt and 1.039 % at sf_cold in the last run) and the datasheet's gain trim section.
   * - RV-28
     - The offset tree's 2,062 MOSFETs set the memory of every run: 1.65 GB for rt_offset_trim alone and 1.95 GB for the whole macro, since each kit MOSFET expands its own binned models.
     - observation
     - ``make check`` and the record targets take their job count from memory as well as cores. Not built yet for the drawn macro, whose extracted tree adds its wiring.
     - The CPU and memory figures of the drawn macro's CI run, when the macro is drawn.
   * - RV-29
     - With one insertion the offset set from the 25 C reading alone moves sf's error band up by about 0.4 C, so keeping the two-point gain code 10 gives about +1.25 C at 100 C; only one code passes at sf, and the plan's rule (the two-point code or its shallower neighbour) admits a failing one.
     - serious
     - The trim script does not keep a code from a rule: it takes the slope that the monitor predicts and searches the gain and offset codes together exactly as the two-point trim does, so the offset is placed for the chosen code. At sf_cold it picks 60/10, the two-point codes, with the same error, -0.76 to +0.83 C; at ff_hot it picks 129/11 against 130/12 (-0.67 to +0.60 C against -0.61 to +0.54 C), and at ff_hot_rhigh and 1.62 V 127/12 against 126/11 (-0.58 to +0.75 C).
     - single_error at the five corners (CI) and ``make corners`` at the thirteen crossings and both supply ends of tt and ff_hot (``records/corners.md``: -0.77 to +0.81 C in all).
   * - RV-30
     - A single-insertion row judged where its table was fitted cannot fail, and the monitor cannot see the slope spread of mismatch; at sf the samples split between two gain codes while their VSENSE moves the monitor by about 0.15 code.
     - serious
     - ``make monitor`` fits the table on the crossings whose process, supply, resistor and capacitor corner no sign-off corner has (eight of the thirteen; the five that differ from a corner only in temperature trim exactly as that corner does and are left out), so the five corners test it. Its record gives the error at each inner process left out of the fit: at most 0.18 % for the cubic that the table uses. The trim testbench trims every mismatch sample both ways from the same readings, and the records state the monitor's error and the share within 1.5 C. The search judges each pair at the predicted slope 0.2 % lower and higher, the sigma of the monitor's error, so a part near the middle of two gain codes gets the pair that is safe for both. At sf_cold 8 of the 30 samples take a gain code other than the two-point one, every sample stays within 1.5 C (worst +1.058 C) and 28 within 1.0 C (last ``make mismatch``). The model's 1,000 parts at sf_cold, whose slope does not follow VSENSE, put 1.2 % outside 1.5 C.
     - single_error at the five corners, ``records/monitor.md``, the single-insertion section of ``records/mismatch.md``, the single-insertion table of ``records/model.md``, and the datasheet's single-insertion section.
   * - RV-31
     - A relative VREF error moves the computed VSENSE by that error times VSENSE (1 + G)/G, 0.7 gain code per 1 % at tt, more than the plan said.
     - minor
     - The measurement file carries the measured VREF. The datasheet computes the monitor's move per 1 % of VREF at each corner from the trim testbench's readings: -0.65 code at tt and -1.14 code at sf_cold, where the table is steepest, so the measured VREF must be known within 0.1 % (1.2 mV) to hold the monitor within 0.11 code everywhere; the 0.15 % of the review would give 0.17 code at sf. The offset code does not depend on the measured VREF, since the string is ratiometric to it.
     - The datasheet's single-insertion section and the error budget in the README; the trim script's tests of a missing, differing or garbled vref_v.
   * - RV-32
     - Power-down as planned leaves nb floating on its 3.5 pF MIM, and a wake-up from nb at VDD reaches its final VSENSE only at about 17 us at sf and ss, -20 C and 1.62 V.
     - minor
     - An NMOS on PD holds NB at VSS in power-down. Before the start-up also pulled NB low, a wake-up from NB at VDD read 19.7 C from the running output 20 us after PD fell at sf_cold and -20 C; the start-up's sense node now also drives a 1/1 NMOS on NB while the loop is off.
     - wakeup and wakeup_current at the five corners at -20 and 100 C, each the worse of a wake-up after 4 us in power-down and one with NB preset at VDD (CI on 2b9fbd3: within 0.07 C and 0.01 % of the running macro at every corner and temperature).
   * - RV-33
     - Drawing the macro before power-down would reopen four drawn blocks and the top cell's LEF, and the monitor table would be written on the drawn macro before those changes.
     - minor
     - Power-down is in the netlists, and rt_core (12,447 um2) and rt_startup (1,188.5 um2) are drawn again with their switches, DRC and LVS clean. The other blocks carry their switches in their netlists. The monitor table has not been written again; that is left for the drawn macro.
     - The order of that work, and ``make monitor`` on the drawn macro, not run yet.
   * - RV-34
     - Trimmed to 60/10 at sf_cold, -20 C, the output read 1.81 C off 20 us after the ramp; start-ups ran only at reset codes.
     - serious
     - Offset tree PMOS wells on VREF (DR-15).
     - startup_trimmed and wakeup_trimmed, every corner.
   * - RV-35
     - At ss, 1.98 V, -20 C with the sampler's switch open the buffer had 50.5 degrees; the testbench held it tracking only.
     - minor
     - Nulling resistor 25 kOhm, 1 pF on VOUT.
     - phase_margin, both supplies and switch states.
