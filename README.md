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

## Results

RESULTS_TABLE

## Use

    make typ      # trimmed transfer and error over temperature at typical, curvature table, doc/typ_transfer.png
    make check    # the tests, then signoff run on every configuration in signoff/

`make trim MEAS=meas.csv` prints the two trim codes, their range check and the predicted residual error from a measurement file with the columns `temp_c, vout_v, ofs_code, gain_code` and three rows: 25 and 85 °C at the reset codes (offset 256, gain 16), and 25 °C at a second offset code (320 in the testbenches). `make corners`, `make mismatch`, `make layout`, `make model` and `make datasheet` are not built yet and are listed in `signoff/pending`.

The project needs `signoff`, the sign-off command of this flow (`signoff help`), with ngspice 45 and the sky130A PDK under `$PDK_ROOT`. Python 3.11 with the packages of `requirements.txt` runs the trim script, the command testbenches and the tests. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | only supply |
| VSS | ground | 0 V | substrate and ground |
| VREF | input | 1.20 V | reference for the offset string, about 1 µA (at most 1.5 µA at every corner) |
| OFS[8:0] | input | CMOS | offset code, reset value 256, higher code gives higher VOUT |
| GAIN[4:0] | input | CMOS | gain code, reset value 16, higher code gives a steeper VOUT |
| VOUT | output | 0.3 to 1.3 V | buffered temperature voltage, drives the ADC's switch and 2 pF |

The offset string is ratiometric to VREF, but VSENSE is not, so the reading depends on VREF. VOFS is about 0.9 VREF and reaches VOUT times 1 + G, which moves the reading by 0.56 °C per mV of VREF at typical (the VREF bench, printed at every corner as `vref.sensitivity_c_per_mv`). The same figure applies to the drop across VREF's source resistance at the string's 1 µA, -0.56 °C per kΩ. The part must therefore be trimmed on the reference that it uses in operation. Between trim and use, VREF may change by at most ±0.25 mV, drift and source resistance included, and that change is carried as 0.14 °C in the error budget below. A tester's reference that differs from the radio's by 0.3 % (3.6 mV) would cost about 2 °C.

Code pins are static levels. The macro contains no synthesised logic and nothing in it is clocked, so the specification's logic checks have nothing to judge here.

## Error budget

The error after trim is judged on the schematic at each corner, trimmed and checked at the same supply and the same VREF. The budget below adds what the testbenches can't see.

| Contributor | Allowance |
|---|---|
| trimmed transfer at the worst corner (trim bench, curvature, both code steps, loading of VSENSE, OTA gain) | TRIM_WORST |
| VREF change between trim and use, at most ±0.25 mV | 0.14 °C |
| drawn and extracted core (not built yet) | 0.10 °C |

## Trim

The trim script (`romtherm/trim.py`) sorts the three readings by temperature, so their order never changes the result. The output's step per offset code at 25 °C gives the loaded gain, the slope between 25 and 85 °C gives the gain code from the ratios of the gain table, and the offset code puts the trimmed line on the target at 25 °C. Both measured points are corrected by the typical curvature table (`romtherm/curvature_tt.csv`, written by `make typ`), so that the trimmed line is the best fit from -20 to 100 °C rather than the chord through 25 and 85 °C. A missing file, a missing column or row, a garbled number, equal temperatures, gain codes that differ, a code out of range or a result out of range ends with a message on standard error, exit code 2 and no output file.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one block a file, the hand-written top `romtherm_trim.spice`, and `gen_trim.py`, which types out the two trim netlists and their code tables |
| bench/ | ngspice testbenches and the command testbenches that trim and sweep the whole macro |
| romtherm/ | trim script, transfer function, simulation and measurement helpers, curvature table |
| signoff/ | configuration, the locked limits and the list of open items |
| tests/ | pytest tests; `tests/cases/` holds their inputs and the script that writes them |
| doc/ | design review, design failures and plots |
