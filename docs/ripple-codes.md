# Ripple across each range

<!-- written by scripts/ripple_codes.py from the run below; do not edit by hand -->

Each inductor at the ends and middle of both ranges, on the schematic, from `make ripple-codes`.
The ripple row's limit is 10 %; a run that settled too little prints no gain.

| corner | L | R_ESR | L/R (us) | range | code found | ripple error (%) | switching gain | within 10 % |
|---|---|---|---:|---:|---:|---:|---:|---|
| tt | 2 uH | 100 mOhm | 20 | 0 | 13 | 8.90 | 3.967 | yes |
| tt | 4 uH | 100 mOhm | 40 | 0 | 30 | 10.07 | 3.981 | no |
| tt | 8 uH | 100 mOhm | 80 | 0 | 48 | 15.03 | 3.986 | no |
| tt | 2 uH | 25 mOhm | 80 | 1 | 12 | 3.25 | none (settle -2.40 %) | yes |
| tt | 4 uH | 25 mOhm | 160 | 1 | 30 | 2.38 | 3.901 | yes |
| tt | 8 uH | 25 mOhm | 320 | 1 | 47 | 6.53 | 4.025 | yes |
| ff_hot | 2 uH | 100 mOhm | 20 | 0 | 22 | 10.84 | 3.964 | no |
| ff_hot | 4 uH | 100 mOhm | 40 | 0 | 39 | 12.57 | 3.973 | no |
| ff_hot | 8 uH | 100 mOhm | 80 | 0 | 57 | 19.00 | 3.981 | no |
| ff_hot | 2 uH | 25 mOhm | 80 | 1 | 21 | 0.04 | 3.898 | yes |
| ff_hot | 4 uH | 25 mOhm | 160 | 1 | 39 | 5.46 | 3.902 | yes |
| ff_hot | 8 uH | 25 mOhm | 320 | 1 | 56 | 8.11 | 3.993 | yes |

Misses: tt 4 uH 100 mOhm: 10.1 %; tt 8 uH 100 mOhm: 15.0 %; ff_hot 2 uH 100 mOhm: 10.8 %; ff_hot 4 uH 100 mOhm: 12.6 %; ff_hot 8 uH 100 mOhm: 19.0 %.
