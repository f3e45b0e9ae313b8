# Ripple across each range

<!-- written by scripts/ripple_codes.py from the run below; do not edit by hand -->

Each inductor at the ends and middle of both ranges, on the schematic, from `make ripple-codes`.
The ripple row's limit is 10 %; a run that settled too little prints no gain, and a run
that ngspice stopped is written with its first error line.

| corner | L | R_ESR | L/R (us) | range | code found | ripple error (%) | switching gain | within 10 % |
|---|---|---|---:|---:|---:|---:|---:|---|
| tt | 2 uH | 100 mOhm | 20 | 0 | 13 | 6.22 | 3.963 | yes |
| tt | 4 uH | 100 mOhm | 40 | 0 | 31 | 10.58 | 3.970 | no |
| tt | 8 uH | 100 mOhm | 80 | 0 | 48 | 13.80 | 3.982 | no |
| tt | 2 uH | 25 mOhm | 80 | 1 | 12 | run failed: doAnalyses: TRAN:  Timestep too small; time = 1.007e-06, timestep = 2.5e-20: trouble with node "vdd# | none | no |
| tt | 4 uH | 25 mOhm | 160 | 1 | 30 | 1.87 | none (settle -2.02 %) | yes |
| tt | 8 uH | 25 mOhm | 320 | 1 | 48 | 5.64 | 3.931 | yes |
| ff_hot | 2 uH | 100 mOhm | 20 | 0 | 22 | 7.77 | 3.966 | yes |
| ff_hot | 4 uH | 100 mOhm | 40 | 0 | 39 | 8.72 | 3.973 | yes |
| ff_hot | 8 uH | 100 mOhm | 80 | 0 | 57 | 15.87 | 3.982 | no |
| ff_hot | 2 uH | 25 mOhm | 80 | 1 | 21 | 4.46 | 3.912 | yes |
| ff_hot | 4 uH | 25 mOhm | 160 | 1 | 39 | 0.85 | 3.922 | yes |
| ff_hot | 8 uH | 25 mOhm | 320 | 1 | 56 | 3.96 | 3.964 | yes |

Misses: tt 4 uH 100 mOhm: 10.6 %; tt 8 uH 100 mOhm: 13.8 %; tt 2 uH 25 mOhm: run failed; ff_hot 8 uH 100 mOhm: 15.9 %.
