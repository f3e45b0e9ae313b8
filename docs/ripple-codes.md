# Ripple across each range

<!-- written by scripts/ripple_codes.py from the run below; do not edit by hand -->

Each inductor at the ends and middle of both ranges, on the schematic, from `make ripple-codes`.
The ripple row's limit is 10 %; a run that settled too little prints no gain, and a run
that ngspice stopped is written with its first error line.

| corner | L | R_ESR | L/R (us) | range | code found | ripple error (%) | switching gain | within 10 % |
|---|---|---|---:|---:|---:|---:|---:|---|
| tt | 2 uH | 100 mOhm | 20 | 0 | 13 | 2.76 | 3.964 | yes |
| tt | 4 uH | 100 mOhm | 40 | 0 | 31 | 2.93 | 3.974 | yes |
| tt | 8 uH | 100 mOhm | 80 | 0 | 49 | 1.50 | 3.981 | yes |
| tt | 2 uH | 25 mOhm | 80 | 1 | 11 | 0.09 | none (settle -2.44 %) | yes |
| tt | 4 uH | 25 mOhm | 160 | 1 | 29 | 0.68 | 3.908 | yes |
| tt | 8 uH | 25 mOhm | 320 | 1 | 47 | 0.23 | 3.925 | yes |
| ff_hot | 2 uH | 100 mOhm | 20 | 0 | 22 | 1.34 | 3.963 | yes |
| ff_hot | 4 uH | 100 mOhm | 40 | 0 | 40 | 4.85 | 3.974 | yes |
| ff_hot | 8 uH | 100 mOhm | 80 | 0 | 58 | 3.63 | 3.977 | yes |
| ff_hot | 2 uH | 25 mOhm | 80 | 1 | 20 | 3.25 | 3.885 | yes |
| ff_hot | 4 uH | 25 mOhm | 160 | 1 | 38 | 3.10 | 3.915 | yes |
| ff_hot | 8 uH | 25 mOhm | 320 | 1 | 56 | 4.37 | 3.933 | yes |

Misses: none.
