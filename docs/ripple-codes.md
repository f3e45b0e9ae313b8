# Ripple across each range

<!-- written by scripts/ripple_codes.py from the run below; do not edit by hand -->

Each inductor at the ends and middle of both ranges, on the schematic, from `make ripple-codes`.
The ripple row's limit is 10 %; a run that settled too little prints no gain, and a run
that ngspice stopped is written with its first error line.

| corner | L | R_ESR | L/R (us) | range | code found | ripple error (%) | switching gain | within 10 % |
|---|---|---|---:|---:|---:|---:|---:|---|
| tt | 2 uH | 100 mOhm | 20 | 0 | 13 | 3.90 | 3.965 | yes |
| tt | 4 uH | 100 mOhm | 40 | 0 | 31 | 3.74 | 3.975 | yes |
| tt | 8 uH | 100 mOhm | 80 | 0 | 49 | 1.13 | 3.983 | yes |
| tt | 2 uH | 25 mOhm | 80 | 1 | 11 | 0.73 | none (settle -2.27 %) | yes |
| tt | 4 uH | 25 mOhm | 160 | 1 | 29 | 1.60 | 3.902 | yes |
| tt | 8 uH | 25 mOhm | 320 | 1 | 47 | 1.82 | 3.925 | yes |
| ff_hot | 2 uH | 100 mOhm | 20 | 0 | 22 | 2.61 | 3.963 | yes |
| ff_hot | 4 uH | 100 mOhm | 40 | 0 | 40 | 5.63 | 3.971 | yes |
| ff_hot | 8 uH | 100 mOhm | 80 | 0 | 58 | 6.98 | 3.978 | yes |
| ff_hot | 2 uH | 25 mOhm | 80 | 1 | 20 | 4.66 | 3.901 | yes |
| ff_hot | 4 uH | 25 mOhm | 160 | 1 | 38 | 4.64 | 3.916 | yes |
| ff_hot | 8 uH | 25 mOhm | 320 | 1 | 56 | 6.28 | 3.933 | yes |

Misses: none.
