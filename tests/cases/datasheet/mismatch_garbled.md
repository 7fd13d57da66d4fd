# Mismatch records

## Trimmed error

Not run by this invocation (`--only gain`).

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
| tt | 2 | 1.0x47 | 0.979 |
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
