Design failures
===============

Each failure met while the design was built, with its cause and the fix that the design now carries.

Core and start-up
-----------------

Attenuator branch starved at cold
   A plain diode-connected PMOS master held its drain near VDD - VSG, about 0.5 V at 1.62 V and -20 C, which is below the attenuator's own output (about Vtn), because Vtn + abs(Vtp) exceeds VDD at cold. The master is now a level-shifted diode: an NMOS follower drives PBIAS and lifts the drain one gate-source voltage above the mirror gate.

Zero-current deadlock
   With the PCAS generator and the follower sink gated by the loop's own nodes, both stayed off at zero current, the cascodes blocked, and the start-up could not break the state. The sinks are now long NMOS stacks gated by VDD.

Kit model error at a long narrow NMOS
   The nfet_01v8 bin at w = 0.42 um, l = 20 um stops ngspice with a BSIM4 fatal error (Pclm below zero) at ss. The sink stacks use w = 0.6 um.

Follower loop without a dominant pole
   Without a capacitor on the follower's gate node the loop rang at fs_cold and VSENSE sat at 1.597 V. A 1.8 pF MIM capacitor on that node sets its dominant pole.

Start-up on PBIAS
   A start-up that pulled PBIAS could not tell its own forced current from the loop's and fought the follower. With the gain chain returning to 0 V the loop hung at a few nA (VSENSE 0.12 V at sf_cold). Ramp tests with VOUT held at 0.7 V had hidden it, because the chain pulled VSENSE up. The start-up now senses and pulls the attenuator input.

Start-up threshold too low
   An inverter sense tripped at 0.43 to 0.65 V, where the loop's current was still below the chain's 0.3 uA, so the loop stuck. The sense is now an always-on long pull-up against a long NMOS, with its threshold near Vtn + 0.2 V.

Supply sensitivity through the level shift
   The follower's drain follows VDD, and drain-induced barrier lowering in the attenuator's saturated NMOS moved VSENSE by 3.6 mV from 1.62 to 1.98 V. A longer device only halved it. A cascode on that NMOS brings the shift to 0.1 mV or less.

Output cascodes in triode at fs_cold
   The first sizing put VSENSE at 1.44 V at fs_cold with the output cascodes in triode (margin -56 mV). The loop devices were resized and the PCAS diode length (6 um) was chosen to balance the mirror and cascode margins.

Cascode margin at ff_hot
   The attenuator-branch cascode margin was -65 mV at ff_hot because the follower's gate-source voltage put its drain too high. The follower was widened to w = 8 um.

Core mismatch
   With one master unit the sigma of VSENSE was 3.5 mV. Two master units, with the attenuator devices doubled, and nine output units bring it to 2.5 mV.

Sink current
   Eight-device VDD-gated stacks drew about 1 uA each. The stacks have twelve devices.

Core loop ringing after a current step
   With the follower sink at about 0.25 uA (twelve 0.6/20 devices) and 1.8 pF on nb, a 100 nA step pulled from PBIAS made VSENSE ring at about 2 MHz at fs_cold, with successive extremes in a ratio of 0.52 (a damping ratio of about 0.21). The follower's small current put its pole close to the loop's dominant pole. The sink is now three 1.2/20 devices (about 2 uA) and the MIM on nb is 42 x 42 um; the ratio fell to 0.07 and the core_loop row reads a damping ratio of 0.63 at fs_cold.

Untrimmed spread from the core's thresholds
   A run that moved each core device's gate by a small offset gave VSENSE's sensitivity to each threshold. Weighted by the kit's 1/sqrt(W L) mismatch, m1 (0.32), the master PMOS (0.28) and m2 (0.17) led, and m6a and m6b, the follower and the cascodes were small. m1 became 20 series pairs of w = 2, l = 1 (four times the area at the same W/L) and m2 w = 32, l = 8 (four times the area), which cut the core's weighted sum by about a quarter and moved VSENSE by -10 mV at tt.

Mirror margin with the larger m2
   The larger m2 lowered the output mirror's smallest saturation margin at fs_cold from 39 to 29 mV on the schematic. Its sigma under mismatch is about 0.4 mV, so the margin stays positive at 3 sigma at fs_cold and at the slow, cold, low-resistance crossing.

Mirror master's cascode when hot
   With an 8/1 nfet_01v8 follower, nb sat so high that the master's cascodes (mc0a, mc0b) kept only 11 mV above saturation at sf, 1.98 V and 100 C, and fell 64 mV into triode at fs, 1.98 V and 100 C (core operating-point testbench on the schematic). No locked corner is hot at sf or fs, and core_headroom judges each corner at its own temperature, so neither row saw it. The follower then became a 32/1 low-Vt NMOS, which lowered nb by 0.18 V at both skews at 1.98 V and 100 C and left 77.8 mV at fs (mc0a) and 89.8 mV at sf, 1.62 V and -20 C (m2c). nb cannot go lower still, because m2c, whose drain is the same node, then loses its room at sf and -20 C.

Follower outside the specification's devices
   The 32/1 low-Vt follower put an nfet_01v8_lvt and the LVTN implant into the core, while the specification builds the circuits on nfet_01v8, pfet_01v8 and res_high_po. An nfet_01v8 follower lowers nb as well if it is wide enough to work in weak inversion at its 2 uA: its gate-source voltage then also falls faster with temperature, which gives mc0a room when hot and m2c room when cold. At L = 1 um, 256 um of width gives mc0a 81.0 mV at fs, 1.98 V and 100 C and m2c 130.3 mV at sf, 1.62 V and -20 C (core operating-point testbench, schematic). The device is drawn as 16 fingers of 16 um, which reads within 2 mV of the single device in those margins. Its 2 pF of gate oxide between nb and PBIAS lowers the core loop's least damping from 0.62 to 0.60 (ss_cold_rlow), and the drawn core grows from 9,744 to 11,906 um2.

Trimmed error above 85 C at sf
   The trimmed error at sf rises steeply above 85 C (+0.81 C at 100 C at sf_cold before the trims were rebuilt, +0.83 C after, and +0.87 C with the power-down switches, ``make corners``). The cause is the core's own bend. The core alone on the schematic, with the chain's 4 MOhm to 0.7 V as its load, bends by +1.17 C at 100 C about its line through 25 and 85 C at sf, against +0.81 C at tt. Of that, m3's diode carries +0.75 C and m1's drain node nx +0.42 C (+0.58 and +0.23 C at tt), so both gate-source terms of VSENSE bend up hot. The bend is the same within 0.01 C at 1.62, 1.8 and 1.98 V, with every junction area set to zero, with the load removed, and with the old 8/1 follower, so neither leakage, the chain's loading nor the cascode's headroom sets it. The two-point trim corrects offset and gain, and the curvature table then centres the part's bend between its extremes, but it cannot remove it: about the best line, the bend at sf is 0.65 C against 0.40 C at tt (``make typ``). The residual is in the error budget as the trimmed transfer.

Offset and gain trims
---------------------

Sheet resistance of res_high_po
   The generator first sized the chain from the reference model file's 317.4 Ohm/sq, but ngspice loads the kit's continuous model with 325 Ohm/sq and other head scaling. The generator uses the continuous model, and the gain table then matches simulation within 6e-5.

Offset code loop too slow
   An alter-and-op loop over the 512 offset codes took 5 to 8 s a code, because each operating point sets the 19k-equation block up again. The offset testbench sweeps one decoded code source in a DC analysis, which keeps the previous point as its guess, in 3 to 5 minutes a corner.

Gain sweep inside a DC analysis
   Sweeping the gain code inside one DC analysis with a stiff ideal amplifier fell into gmin stepping at bit changes and gave code 31 about 1.7 % high. Each gain code is now set with alter before its own analysis.

Curvature differs by process
   The trim first corrected every part with the typical curvature, which left 1.03 C at sf_cold, because the bend of the trimmed output is larger where the loop current is lower. The curvature table now holds the bend of three processes (sf, tt and fs at 1.8 V), each under VSENSE at the pivot, and the trim script interpolates between them by the part's own VSENSE, which it computes from the part's first reading at the reset codes.

Slope that depends on the output level
   At sf_cold the output's slope was 6.2626, 6.2714 and 6.2807 mV/C at offset codes 256, 180 and 100, because the chain's current flows through the core's output resistance, which rises about four times from -20 to 100 C. The trim measured the slope at the reset code and trimmed to another level. The table carries this loading per volt of output for each process, and the trim script corrects the measured slope by the distance between the reset output and the target. With both corrections the trim bench reads -0.58 to +0.81 C at sf_cold, against -0.38 to +1.00 C before the loading term.

Window against the reference
   With the first core (VSENSE about 1.18 V, G = 3.33) a centred reset code put the top code 55.9 mV below VREF. Once the core's real slope moved G to 2.70 the window is centred and its top code sits 36 mV below VREF. The needed VOFS at fs_cold with 3 sigma mismatch stays below VREF - 60 mV.

Head fraction of the merged sections
   The untapped sections of the offset string are ten long devices 0.35 um wide below the window and one above it, where the window holds 512 units of 2.85 x 1.65 um. The heads of a res_high_po device have their own temperature coefficients, and they make up a far larger part of a short unit than of a long section, so the string's ratio at a tap drifts with temperature by code. From -20 to 100 C, VOFS at code 0 drifts by 2.2 to 3.1 mV over the corners and crossings, and at code 511 by less than 0.1 mV (offset_drift testbench in ``make corners``). The linear part makes the output's slope depend on the code. With the curvature table of the old string, the trim at sf_cold picked its slope at the reset code, moved to code 62, and left +1.21 C at 100 C. ``make typ`` now finds 4.0 % per volt of VOUT at sf against 1.5 % before, and the trim script corrects it with the chain's loading. The curved part that a trim through 25 and 85 C leaves at code 0 is 0.13 to 0.43 C in output temperature over the corners and crossings (0.21 C at tt, 0.36 C at sf_cold, 0.43 C at ff_hot_rhigh). It falls with the count of window units above the tap, so it is largest at sf, where the code is lowest.

Gain chain ends at 0.69 um
   At 0.69 um the chain's untapped ends alone hold 3.76 MOhm, about 32,200 um2 by the datasheet's area rule, twice the block's budget of 16,000 um2. With narrow ends and wider taps, the poly width bias of the process corners would move the ends several times more than the taps, and the steps would then exceed 1 % at ss. Every device of the chain is now 0.35 um wide, the tap sections included. The narrow taps are small, and their mismatch moves a gain step by about 0.016 % (one sigma) against a nominal step of 0.995 % and a limit of 1.0 %, so the largest step of a part can exceed the limit. The gain range (15.2 %) leaves no room to make the nominal step smaller.

Offset string mismatch at 0.35 um
   The narrow sections match worse than the 2.85 um units that they replace. The offset trim's share of the untrimmed spread at tt rose from 0.055 to 0.197 C (30 seeds on the schematic, each block in turn without mismatch), against 1.02 C for the whole part, so the range row still holds its margin.

Start-up at the trimmed codes
   At sf_cold and -20 C a part trimmed to offset 60 and gain 10 read 1.81 C from its running output 20 us after the supply ramp, and 2.18 C at 17 offset codes lower, against the start-up row's 0.5 C, while the start-up testbench at the reset codes read 0.007 C. Near VOFS = 1.01 V and a 1.62 V supply the tree's NMOS are off and its PMOS conduct in weak inversion, and with their wells on VDD they carried 0.6 V of body bias: the tree was 3.4 MOhm, and VOFS charged the amplifier's 1 pF input capacitor with a time constant of about 4 us. At the reset code VOFS sits 65 mV higher, where the tree conducts several times better, and no testbench started the macro at the codes of a trimmed part. The wells of the tree's PMOS now sit on VREF, above every tap: the tree is 1.6 MOhm at code 60 there, the same starts read 0.013 and 0.030 C, and a wake-up from a settled power-down 0.0007 C against 0.16 C before. The startup_trimmed testbench trims the macro and starts and wakes it at its codes at every corner. With the wells on VREF the current through the tree's NMOS junctions in power-down, about 2.5 nA of it ngspice's gmin across those junctions (1.9 nA at ff_hot at a gmin of 1e-15 S), is drawn from VREF rather than VDD: 4.3 nA at ff_hot against 0.7 nA before. The wells on VDD had also coupled supply ripple into VOFS through the PMOS junctions, which partly cancelled the core's own ripple at VSENSE at 1 MHz. Without it the supply rejection at VOUT at tt and 1 MHz is 13.2 dB against 20.6 dB with the wells on VDD (bench/psrr.sp with the present amplifier, both trees), so the ripple that moves the reading by 0.1 C at 1 MHz falls from 5.7 to 2.8 mV. The rejection at 1 kHz is unchanged at 49 dB.

Output amplifier
----------------

Fold-source mismatch
   The fixed PBIAS unit devices of the folded cascode have about 1.8 mV of threshold sigma each and a gm close to the input pair's, so they added about 0.8 mV of offset. 14 of the 26 uA go to the tail and the input pair has 120 um2 a side, which brings the sigma to 0.93 mV over 300 samples.

Phase margin at low bias
   With a 20 kOhm nulling resistor and a wide driver the phase margin was 57 degrees at ff_hot and 0.5 uA, because the resistor equalled 1/gm of the driver there and the zero went to infinity while the output pole fell. The resistor was raised.

Gain margin at high bias
   With a 30 kOhm nulling resistor the zero pushed the crossover to 17 MHz at ss_cold and 2 uA with the switch open, near the pole of the resistor with the driver's gate, and the gain margin was 7 dB. The driver was halved, the sink and fold currents were rebalanced and the resistor set to 25 kOhm, which gives at least 66 degrees and 9.9 dB.

Plain first stage rejected
   At 1.25 V common mode and -20 C the pair's drains must sit at about 0.75 V or above, where no second-stage gate can sit, so the first stage is folded.

Noninverting input driven from the offset tree
   Once the phase-margin testbench fed VOFS from a source through the offset tree's output impedance (0.15 to 3.3 MOhm over codes and corners), the margin at ff_hot fell to 49.5 degrees at 0.7 MOhm. Above a few hundred kHz the noninverting gate followed the tail through its gate capacitance, so the pair's signal current fell away near the crossover. The whole-macro testbench had hidden this, because at ff_hot and offset code 256 the tree is only about 190 kOhm with about 1 pF of its own. A MIM capacitor from INP to VSS holds the gate. With 2 pF the margin no longer depended on the tree's impedance (61.5 to 63.4 degrees at ff_hot with the 25 kOhm resistor), but at sf_cold and -20 C the tree charged it too slowly after the supply ramp and the start-up error was 1.34 C. The capacitor is 1 pF, which gives 0.004 C of start-up error there and about one degree less margin.

Nulling resistor at the hot, low-resistance corners
   With the input filter in place the margin was still 61.5 degrees at ff_hot and 61.5 to 62.0 degrees at ff, 100 C and both supplies, against 77 to 80 degrees with high resistors, because the low-resistance corner brings the 25 kOhm resistor close to 1/gm of the driver at the hot bias. The resistor is now about 30 kOhm (res_high_po w = 0.69 um, l = 64 um, one of the kit's fixed widths). About 35 kOhm gave 67 degrees hot but moved the ss_cold crossover to 19.6 MHz, with 70 degrees and 13.8 dB of gain margin.

Phase margin with the sampler's switch open
   The phase-margin testbench loaded VOUT with the sampler tracking only, and ran each corner at its own supply. The ADC opens its switch at every conversion, and VOUT then keeps only the chain, its feedback capacitor and the wiring, about 0.3 pF. When cold, 1/gm of the driver falls well below the 30 kOhm nulling resistor, so the zero sits below the crossover and the loop's gain above it grows with the resistor less 1/gm. At ss, 1.98 V and -20 C the crossover moved from 18 to 61 MHz with the switch open, where the higher poles left 50.5 degrees and 3.6 dB of gain margin. A 1 pF capacitor on VOUT alone gave 62 degrees, 2 pF gave 75 degrees but 6 degrees less at ff_hot, and a 25 kOhm resistor alone gave 97 degrees with 6.5 dB of gain margin (gain code 0 and 0.7 MOhm of VOFS source at the five corners and both supplies). The resistor is now about 25 kOhm and a 1 pF MIM loads VOUT inside the amplifier: with the switch open at least 88 degrees and 12.0 dB when cold, and at ff_hot, where the resistor nears 1/gm of the driver, 64.7 degrees against 71.5 before. A 5 pF Miller capacitor added only 0.6 degrees there. The testbench now takes the worse of the switch tracking and open at both supply ends.

Architecture
------------

VSENSE slope
   The plan assumed 1.8 mV/C at VSENSE and G = 3.33. The loop current of Circuit B falls by about three from -20 to 100 C, and both weak-inversion gate-source terms add to twice the threshold's slope, so VSENSE falls by 2.17 to 2.28 mV/C. The gain chain is centred on G = 2.70 and the offset step is 0.331 mV, which keeps 6.00 mV/C at VOUT and 0.206 C a code.

VSENSE output resistance at 100 C
   The core's output resistance is 4.4 kOhm at -20 C but 14 to 20 kOhm at 100 C, since it scales as the inverse of the loop current. The chain was raised from 2.4 to 4.0 MOhm, which halves its loading, and the curvature table absorbs the typical part of the remaining bend.

Testbenches
-----------

Slow DC readings of the whole macro
   Every DC point of the whole macro, temperature points of a sweep included, starts from zero and needed about 800 iterations of gmin stepping, about 15 s. The KLU solver cut the analysis time by about three, the DC steps of a testbench share one ngspice process with codes moved by alter, and a nodeset of the typical operating point (bench/nodeset.spice) brings a point to about 50 iterations.

Start-up judged against its own tail
   The start-up figure compared VOUT at 30 us with its own average from 40 to 45 us, so a loop that stayed at zero current read near 0 C and passed. The testbench now compares VOUT at 30 us with an operating point of the running macro at the final supply, solved from the nodeset. A copy without the injector still started at every corner, since the follower sink pulls PBIAS down during the ramp. A copy whose cascode-bias sink is also gated from SU stays off at 30 us in 9 of 10 runs, and the row then fails (``records/startup_fault.md``).

Shunt resistors moved the output
   A global ``rshunt`` of 1 TOhm was tried to help convergence of the tree's high-impedance nodes. It did not remove the gmin stepping and moved VOUT by 1.8 mV, so it was dropped.

Spurious crossings of the double-injection loop gain
   Above about 500 MHz the loop gain computed from the two injections jumped from -60 dB to about -4 dB at ff_hot and gain code 31, and the count of 0 dB crossings read 3 to 7. The cause was not traced, and the models are not meant for that range. The phase-margin sweep ends at 100 MHz, about six times the fastest crossover (16 MHz at ss_cold).

Gain sweep of the whole macro
   The gain testbench of the whole macro set up an operating point of all 2,300 MOSFETs for each of its 32 codes at reltol 1e-7 and took about 16 CPU-minutes at a cold corner, which ran past signoff's 30-minute limit on a loaded machine. The offset tree does not take part in the gain rows, so the gain testbench now simulates the gain block with its real neighbours and a VOFS source, about one CPU-minute a corner. A VOFS sweep in 10 mV steps fell into gmin stepping at every point (47 s at tt), so the source is swept in 50 mV steps, over which VOUT is linear.

Out of memory
   One ngspice run of the whole macro holds about 2.2 GB, because every kit MOSFET instance expands its own binned models. Thirteen parallel runs exceeded the 24 GB machine and the kernel ended some of them. ``make check`` sets signoff's job count from memory as well as cores. A 30-sample run at eight jobs beside three trim runs was ended the same way, so ``make corners`` and ``make mismatch`` take their job count from ``RECORD_JOBS``.

Plain Newton before gmin stepping
   With the first cut's nodeset, every DC point of the whole macro failed its plain Newton attempt and went on to gmin stepping, so ngspice's ``noopiter`` option, which starts with gmin stepping, was set for every testbench. Once the nodeset was written again from the resized core, plain Newton converged from it, and ``noopiter`` doubled the offset testbench's code sweep (476 against 217 CPU-s at tt) while it still cut the trimmed temperature sweep (about 135 against 208 CPU-s at sf_cold). The option was then set only for that sweep, and is no longer set at all (next entry).

Gmin stepping carried through a sweep
   A DC sweep of temperature starts each point from the point before, but once a point had needed gmin stepping, every later point of the same sweep needed it too, about 600 iterations each: at sf_cold 19 of the 25 points of the trimmed sweep did, 206 CPU-s. bench/nodeset.spice holds the operating point at tt, 1.8 V and 27 C, and at the cold corners plain Newton did not converge from it, so the first point of each sweep fell back and took the rest with it. The first DC run of each process in a run folder now also solves the operating point at its own corner and 25 C, and the later DC runs of that process in the folder start from that (``operating_point`` in romtherm/macro.py); the gain and model testbenches do the same for the block deck. A point that an earlier process left in the folder is solved again and overwritten, never read, because it may belong to another circuit, temperature or resistor corner (next entry). The trimmed sweep at sf_cold fell to 58 CPU-s with the same codes and readings, and the model testbench's block run there from 43 to 7 CPU-s.

   Points at -10 C and below still fall back at every corner, even in 1 C steps from 0 C. The core and start-up alone show it: the core alone converges down to -20 C, with the start-up Newton fails from -10 C down, and without the start-up's injector from -12 C down. The start-up's sense node sits 20 to 60 mV above ground in the running macro, where the sense device works at almost zero drain voltage; the cause inside the models was not traced. It costs about 12 CPU-s a sweep and is left as it is.

Two record targets drew the layout at once
   ``make corners`` and ``make mismatch`` were started together, and each first runs ``make gds``, so two copies of the layout script wrote build/layout/rt_core.gds and rt_startup.gds at the same moment (KLayout warned that it could not make or remove its backup files). A run that extracts a cell while the other copy is writing it could simulate a half-written cell. Both record runs were stopped before they had written a record, the cells were drawn again and checked to be the same byte for byte on a second draw, and the layout script now writes each cell under a name of its own process and renames it into place, so a reader sees either the old cell or the new one.

A second DC solution of the core
   Plain Newton without gmin or source stepping found a second solution of the core alone at tt and 1.62 V: VSENSE at 0.573 V instead of 1.194 V, with the follower's node nb at 1.93 V, above the supply. A transient started from it stays near it until about 10 us and reaches 1.194 V by 50 us, so it is not a stable state of the circuit, but a DC analysis can land on it. Every DC run of the whole macro starts from an operating point of the running macro at its own corner, solved by the same process, and a reading on that solution would be off by tens of degrees and fail the trim rows.

Single-insertion trim
---------------------

A single-insertion search that trusted the monitor
   The first single-insertion trim searched its codes as the two-point trim does, with the monitor's predicted slope taken as exact. At sf a part's slope sits near the middle of gain codes 9 and 10, and the monitor's error over the 30 mismatch samples at sf_cold (-0.36 to +0.23 % of slope, sigma 0.16 %) was enough to tip the choice: 8 of the 30 samples took a gain code other than the two-point one, sample 29 read +1.247 C at 100 C with code 10 where the two-point trim took 9, 6 of the 30 were outside 1.0 C, and the single-insertion error budget summed to 1.58 C against 1.5 C (``make mismatch`` on commit ce87d10). The search now judges each pair by the larger of its predicted peaks for the predicted slope 0.2 % lower and higher (``MONITOR_ERROR`` in romtherm/trim.py). Run on the same 30 samples outside the records (a copy of the trim testbench with the hedged search, ``signoff sim`` with samples at sf_cold), the worst became +1.097 C (sample 10, whose codes did not change) and 28 of the 30 stayed within 1.0 C. On 30 held-out samples at sf_cold (seed 1, both searches from the same readings in one run) the hedge changed the codes of 7 parts, lowered the peak of one from 0.956 to 0.710 C and raised five others by 0.01 to 0.07 C, and both searches kept the worst at 1.047 C and 27 of 30 within 1.0 C. The hedge thus costs a few hundredths in parts whose monitor reads well and removes the largest errors where it reads badly; the records were made again with it.

Power-down
----------

Select inverters drew the power-down current
   With every branch switched off, the first power-down netlist still drew 1.45 uA at ff_hot (DC operating point in power-down, schematic). Listing each device's drain current showed the offset and gain trims' 14 select inverters and the PD buffers at 0.06 to 0.16 uA each: minimum-length devices whose off transistor sees the whole supply. At 0.5 um the current at ff_hot fell to 4.8 nA, but the model testbench's DC sweep of the offset block then failed to converge at its first point at ss_cold and fs_cold (gmin stepping and source stepping failed with the testbench's gmin of 1e-15 S, and only ngspice's transient operating point found a solution, which the testbench rejects). The same deck with the select inverters at 0.15 um converged, so they are back at 0.15 um, and the power-down current at ff_hot is 1.29 uA against the row's 2 uA. The PD buffers keep 0.5 um.

A wake-up from nb at VDD
   With only the power-down switches in place, a wake-up that starts with nb at VDD, as a floating master drain could be left, read 19.7 C from the running output 20 us after PD fell at sf_cold and -20 C. At nb near VDD the follower holds PBIAS up and the mirror off, and only the attenuator's small current pulls nb down. The start-up now also pulls nb low through a 1/1 NMOS on its sense node while the loop is off (xmk in rt_startup), and the same wake-up read 0.0005 C. nb is also held at VSS in power-down, so this start is a check of the worst state and not the normal one.

Ringing of the supply current after a PD edge
   The first wake-up testbench read the supply current at one time point 20 us after PD fell and found -8.3 % at ss_cold, while every node had settled within a millivolt. The trapezoidal rule leaves a point-to-point ripple in the supply current after a sharp edge at the default tolerances. Gear integration removed it but took a third more CPU time, so the testbench keeps the trapezoidal rule and averages the supply current over the last 1 us before each reading, which gave -0.0005 % at the same corner.

Weak power-down buffers slowed every start-up
   The first clean-clone CI with power-down took 9,095 CPU-seconds against 3,985 before it, although every row was met. The start-up testbench at 100 C took about 800 s a run at tt, ss_cold and fs_cold against 50 s, and the function testbench 610 CPU-s at tt. The same extracted deck at tt and 100 C took 965 CPU-s as it was, 1,114 with gear integration, 1,094 without the start-up's kick and 792 at the default reltol, but 165 with the PD buffers replaced by ideal sources, 164 with buffers four times as wide and 170 with 1 pF from PDB to VDD. PDB drives the long gates of the core's sinks, about 1.7 pF, and a 2/0.5 PMOS let their coupling from PBIAS and PCAS move it. Both buffer stages are now 8/0.5 and 4/0.5.

A port trunk of one track
   Drawn with its new port NB, rt_startup failed DRC in Magic and in the KLayout deck: a port reached by one met2 track left a 0.16 um2 piece of met3 for its trunk, below the 0.24 um2 minimum area. The layout script now extends such a trunk to meet the rule.

Model
-----

OTA gain from two VOFS levels
   The first fit took the OTA's gain from two VOFS levels 60 mV apart at each temperature. Its input difference changed by about 1 µV, less than the change that the input pair's common mode made, so the gain came out negative at -20 C and 560,000 at 40 C. The gain is now taken from the 32 gain codes at 25 C, which move VOUT by about 110 mV at a fixed VOFS, and the offset from the reset code over temperature.

Drift of VFB against the tap ratio
   With the OTA's offset taken as VOFS - VFB, the model read 0.17 C low at 100 C against the macro at tt. VFB itself drifts against the 25 C tap ratio by +78 µV at -20 C to -321 µV at 100 C, which the gain block shows as well, so it is a property of the chain and its tree, not of the core. The offset is now taken against the 25 C tap ratio at 13 temperatures and fitted with a cubic, and the model's error at tt fell to 0.041 C.

Chain resistance where VOUT crosses VSENSE
   The chain's resistance was first taken as (far end - VSENSE) / current on the trimmed line. Near 85 C the trimmed output crosses VSENSE, the chain carries almost no current, and the estimate read 4.92 MOhm between neighbours of 4.10 and 4.15 MOhm at tt, which bent the quadratic fit. It is now taken from the 0.1 V step of the far end, like the output resistance.

Offset string fitted without the macro's gmin
   The model testbench fitted the offset string's ends at a gmin of 1e-15 S, while every run of the macro keeps the default 1e-12 S. ngspice puts gmin across each junction of the tree's 2,062 devices, and those shunts load the string by a few nA and bow it. With the tree's PMOS wells on VREF they no longer balance the NMOS junctions' shunts to VSS, and the macro's VOFS at code 225 sat 0.18 mV below the model's at tt, which doubled the model's error there to 0.136 C (``make model``). The offset block now runs at the default gmin, as the macro does, and its sweep converges at every corner; the model's error is at most 0.052 C.

Offset string ratio without temperature
   The model took the offset string's ratio from codes 0 and 511 at one temperature. Once the untapped sections became long narrow devices, the ratio at code 225 drifted by about 1.1 mV of VOFS over -20 to 100 C, and the model read 0.67 C low at 100 C against the macro at tt, past the model's row. Both ends of the tap window are now fitted as quadratics in temperature from a sweep of the offset block.
