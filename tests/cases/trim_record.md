# Real-number model

## Ping record

| figure | value |
|---|---|
| en to READY | 88.5 us |

## Trim record

Made by make model-trim at tt (27 C, 1.8 V) on commit 0000000, with the model's parameters from the block benches at that corner.

The model takes gm at each code from the mid code's gm and the DAC's unit count, as a power law of the current.

| code | model f0 (kHz) | transistors f0 (kHz) | f0 error (%) | model Q | transistors Q | Q error (%) |
|---|---|---|---|---|---|---|
| 0 | 29.100 | 29.000 | 0.34 | 3.990 | 3.980 | 0.25 |
| 8 | 34.600 | 34.500 | 0.29 | 3.990 | 3.982 | 0.20 |
| 16 | 39.900 | 39.846 | 0.14 | 3.990 | 3.984 | 0.15 |
| 24 | 45.100 | 45.000 | 0.22 | 3.990 | 3.986 | 0.10 |
| 31 | 50.400 | 50.200 | 0.40 | 3.990 | 3.988 | 0.05 |

## THD record

| input (mVpp) | THD (dBc) |
|---|---|
| 10 | -87.1 |
