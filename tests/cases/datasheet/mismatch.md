# Mismatch records

## Trimmed error

Not run by this invocation (`--only gain`).

## Single-insertion error

The same samples, trimmed by the trim script from their two readings at 25 °C alone, with the slope that the monitor table predicts from VSENSE, and swept from -20 to 100 °C in the same run. The slope is that of the output on the target line at gain code 16: measured is what the two-point trim derives from the readings at 25 and 85 °C, predicted is the monitor's. One gain code steepens the output by about 1 %, so their difference in % is about the monitor's error in gain codes.

| Corner | Samples | Worst error (°C) | Sigma of each sample's worst (°C) | Within ±1.5 °C | Within ±1.0 °C | Sigma of VSENSE at 25 °C (mV) | Predicted less measured slope (%) |
|---|---|---|---|---|---|---|---|
| tt | 3 of 3 | -0.620 | 0.115 | 3 of 3 | 3 of 3 | 0.35 | -0.58 to +0.42 (sigma 0.50) |
| sf_cold | 3 of 3 | +1.620 | 0.426 | 2 of 3 | 2 of 3 | 0.25 | -0.22 to +0.53 (sigma 0.40) |

Every sample (two-point codes, single-insertion codes, measured and predicted slope in mV/°C, their difference, the single-insertion error over temperature):

| Corner | Sample | Two-point codes | Single codes | Slope measured / predicted | Difference (%) | Error (°C) | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 1 | 225/13 | 225/13 | 6.1757 / 6.1750 | -0.01 | -0.45 to 0.36 | met |
| tt | 2 | 226/14 | 226/13 | 6.2101 / 6.1742 | -0.58 | -0.62 to 0.51 | met |
| tt | 3 | 224/13 | 224/13 | 6.1500 / 6.1760 | +0.42 | -0.4 to 0.3 | met |
| sf_cold | 1 | 60/10 | 60/10 | 6.4094 / 6.4052 | -0.07 | -0.76 to 0.83 | met |
| sf_cold | 2 | 58/9 | 61/10 | 6.3700 / 6.4040 | +0.53 | -0.7 to 1.62 | single_error missed, stretch single_error_stretch missed |
| sf_cold | 3 | 60/10 | 60/10 | 6.4200 / 6.4060 | -0.22 | -0.8 to 0.95 | met |

## Gain steps

The gain testbench with samples.

| Corner | Samples | Largest step (%) | Sigma of the largest (%) | Smallest step (%) | Sigma of the smallest (%) | Largest step over gain_step |
|---|---|---|---|---|---|---|
| tt | 3 of 3 | 1.014 to 1.047 | 0.0176 | 0.955 to 0.979 | 0.0127 | 3 of 3 above 1 % |
| sf_cold | 3 of 3 | 0.998 to 1.045 | 0.0240 | 0.958 to 0.970 | 0.0060 | 2 of 3 above 1 % |

Every sample:

| Corner | Sample | Largest step (%) | Smallest step (%) |
|---|---|---|---|
| tt | 1 | 1.014 | 0.955 |
| tt | 2 | 1.047 | 0.979 |
| tt | 3 | 1.020 | 0.960 |
| sf_cold | 1 | 0.998 | 0.970 |
| sf_cold | 2 | 1.030 | 0.965 |
| sf_cold | 3 | 1.045 | 0.958 |

## Runs

| Run | CPU time (min) |
|---|---|
| gain tt | 2.5 |
| gain sf_cold | 2.6 |

## Failures

None.
