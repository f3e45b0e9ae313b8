# Lag of the sensor at 1 MHz

<!-- written by scripts/lag.py from the run below; do not edit by hand -->

The excess lag from sw to vsense at 1 MHz and the gain shelf, on the schematic (commit 61bf0df), from `make lag`. Each case is an AC run of (v(vsense) - v(vsref)) / (v(sw) - v(vo)) with the tau bench's sources (no tank, 1.2 V rail, trim 32); tau is read at the run's own -45 degree point, and the lag is the phase of H against 4/(1 + s·tau) at 1 MHz over 2·pi·1 MHz, the shelf |H/H_ideal| at 1 MHz against 100 Hz. A lag before the 40 pF integrator costs about 0.29 % of the ripple's peak-to-peak per ns at duty 0.69, against a budget of 7 ns from sw to vsense. The lag runs -4 to 4 ns in range 0 at tt; -4 to 3 ns in range 1 at tt; -13 to 2 ns in range 0 at ss_cold; -13 to 0 ns in range 1 at ss_cold; 2 to 7 ns in range 0 at ff_hot; 1 to 6 ns in range 1 at ff_hot. At code 48 in range 0 the largest shares are string A with its selector's off switches 17.8 ns, ns_buf 14.7 ns, output mirror 6.6 ns. A case that ngspice stopped is written with its first error line. You rerun it with `make lag`; the decks, their logs and the netlist copies stay in build/lag/.

## Whole sensor

Lag and shelf at 1 MHz, the lowest and highest code of each group of eight:

| code | tt, range 0 | tt, range 1 | ss_cold, range 0 | ss_cold, range 1 | ff_hot, range 0 | ff_hot, range 1 |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 4.5 ns, -1.9 % | 2.6 ns, -1.4 % | 2.0 ns, -2.3 % | 0.5 ns, -1.3 % | 5.2 ns, -1.1 % | 3.6 ns, -1.0 % |
| 7 | -0.9 ns, -1.8 % | -2.5 ns, -1.5 % | -6.7 ns, -1.5 % | -8.0 ns, +0.2 % | 2.3 ns, -1.3 % | 0.8 ns, -1.7 % |
| 8 | 4.1 ns, -2.5 % | 2.4 ns, -1.9 % | 0.8 ns, -2.6 % | -0.3 ns, -0.8 % | 5.6 ns, -1.6 % | 3.9 ns, -1.8 % |
| 15 | -1.3 ns, -2.4 % | -2.8 ns, -2.3 % | -8.3 ns, -1.8 % | -9.2 ns, +0.2 % | 2.7 ns, -1.8 % | 1.2 ns, -2.8 % |
| 16 | 3.6 ns, -2.9 % | 2.2 ns, -2.6 % | -0.3 ns, -2.9 % | -1.1 ns, -0.9 % | 5.9 ns, -2.1 % | 4.2 ns, -2.9 % |
| 23 | -1.8 ns, -3.0 % | -3.0 ns, -3.3 % | -9.7 ns, -2.0 % | -10.3 ns, -0.2 % | 3.1 ns, -2.5 % | 1.5 ns, -3.9 % |
| 24 | 3.1 ns, -3.3 % | 2.0 ns, -3.5 % | -1.5 ns, -3.2 % | -2.0 ns, -1.5 % | 6.0 ns, -2.7 % | 4.4 ns, -3.9 % |
| 31 | -2.2 ns, -3.6 % | -3.1 ns, -4.4 % | -11.1 ns, -2.4 % | -11.4 ns, -1.1 % | 3.3 ns, -3.2 % | 2.0 ns, -5.0 % |
| 32 | 2.5 ns, -3.7 % | 1.7 ns, -4.4 % | -3.0 ns, -3.6 % | -3.3 ns, -2.5 % | 6.0 ns, -3.2 % | 4.7 ns, -4.8 % |
| 39 | -2.5 ns, -4.3 % | -3.1 ns, -5.6 % | -12.8 ns, -3.1 % | -12.8 ns, -2.4 % | 3.6 ns, -3.9 % | 2.5 ns, -5.9 % |
| 40 | 4.1 ns, -4.5 % | 3.4 ns, -5.6 % | -1.8 ns, -4.7 % | -1.8 ns, -4.3 % | 7.4 ns, -3.8 % | 6.4 ns, -5.7 % |
| 47 | 0.1 ns, -5.8 % | -0.2 ns, -7.4 % | -10.8 ns, -5.3 % | -10.5 ns, -5.3 % | 5.9 ns, -4.8 % | 5.1 ns, -7.0 % |
| 48 | 2.3 ns, -1.5 % | 1.7 ns, -3.1 % | -2.3 ns, +3.5 % | -2.4 ns, +3.2 % | 6.5 ns, -3.2 % | 5.6 ns, -5.3 % |
| 55 | -1.3 ns, -2.8 % | -1.6 ns, -4.8 % | -10.0 ns, +4.2 % | -9.7 ns, +3.3 % | 5.5 ns, -4.3 % | 4.8 ns, -6.7 % |
| 56 | 0.2 ns, +0.8 % | -0.3 ns, -1.3 % | -2.5 ns, +9.8 % | -2.4 ns, +8.5 % | 5.3 ns, -2.9 % | 4.6 ns, -5.3 % |
| 63 | -3.5 ns, -1.5 % | -3.6 ns, -4.0 % | -9.9 ns, +9.5 % | -9.5 ns, +7.5 % | 4.9 ns, -4.8 % | 4.3 ns, -7.3 % |

## Parts, at tt

Each row is the same run on a diagnostic copy of the netlist (build/lag/netlist/) with one part's capacitance or delay taken out by ideal elements, which the product never has: an element held at AC ground by 1 F (open at DC, so the operating point stays) with its current passed on by a current-controlled source, ideal capacitors, or a VCVS. A cell is the part's share, lag(whole) - lag(without it) and the same for the shelf; the last row is what is left with all the parts out at once (the source bypass row aside). The shares need not add up: the parts load one another.

| part taken out | code 7, range 0 | code 15, range 0 | code 31, range 0 | code 48, range 0 | code 63, range 0 | code 48, range 1 |
|---|---:|---:|---:|---:|---:|---:|
| none: the whole sensor's lag and shelf | -0.9 ns, -1.8 % | -1.3 ns, -2.4 % | -2.2 ns, -3.6 % | 2.3 ns, -1.5 % | -3.5 ns, -1.5 % | 1.7 ns, -3.1 % |
| string A, rhigh's capacitance (a = p = 0) | +2.5 ns, -0.3 % | +3.3 ns, -0.4 % | +5.5 ns, -0.8 % | +11.1 ns, -2.0 % | +23.1 ns, -8.9 % | +11.1 ns, -2.0 % |
| string A, rhigh's capacitance and the off switches | +2.9 ns, -0.4 % | +4.1 ns, -0.5 % | +8.0 ns, -1.1 % | +17.8 ns, -3.2 % | +34.2 ns, -12.8 % | +17.8 ns, -3.2 % |
| followers' compensation xcy_a to xcy_d | +1.6 ns, -1.2 % | +1.1 ns, -1.5 % | -0.5 ns, -1.9 % | -1.9 ns, -2.3 % | -6.0 ns, -2.0 % | -1.7 ns, -1.1 % |
| output mirror, ideal at AC | +3.4 ns, -1.2 % | +3.9 ns, -1.4 % | +5.2 ns, -2.1 % | +6.6 ns, -2.9 % | +7.2 ns, -6.8 % | +7.1 ns, -2.9 % |
| output mirror's source bypass, ideal (1 F) | -0.2 ns, -0.4 % | -0.3 ns, -0.4 % | -0.4 ns, -0.3 % | -0.3 ns, -0.2 % | -0.7 ns, -0.1 % | -0.3 ns, -0.3 % |
| copy cascodes xmc_a to xmc_d, ideal at AC | +0.5 ns, -0.1 % | +0.6 ns, -0.1 % | +0.8 ns, -0.3 % | +1.0 ns, -0.5 % | +0.2 ns, -0.9 % | +1.4 ns, +0.2 % |
| ns_div, ideal divider |  |  |  |  |  | -0.4 ns, -2.7 % |
| ns_buf, ideal unity-gain VCVS | +14.9 ns, -0.4 % | +14.8 ns, -0.5 % | +14.7 ns, -0.5 % | +14.7 ns, -0.5 % | +14.6 ns, -0.5 % | +14.7 ns, -0.4 % |
| all of these at once | -24.8 ns, +0.9 % left | -26.7 ns, +1.1 % left | -32.4 ns, +1.6 % left | -38.9 ns, +6.9 % left | -62.0 ns, +20.6 % left | -38.9 ns, +6.9 % left |

## Parts, at ss_cold

The same diagnostic copies at ss_cold.

| part taken out | code 7, range 0 | code 15, range 0 | code 31, range 0 | code 48, range 0 | code 63, range 0 | code 48, range 1 |
|---|---:|---:|---:|---:|---:|---:|
| none: the whole sensor's lag and shelf | -6.7 ns, -1.5 % | -8.3 ns, -1.8 % | -11.1 ns, -2.4 % | -2.3 ns, +3.5 % | -9.9 ns, +9.5 % | -2.4 ns, +3.2 % |
| string A, rhigh's capacitance (a = p = 0) | +3.1 ns, -0.6 % | +4.2 ns, -0.8 % | +7.1 ns, -1.7 % | +14.0 ns, -4.3 % | +24.5 ns, -16.8 % | +14.0 ns, -4.3 % |
| string A, rhigh's capacitance and the off switches | +3.6 ns, -0.7 % | +5.2 ns, -1.0 % | +10.6 ns, -2.4 % | +22.7 ns, -6.7 % | +37.2 ns, -23.9 % | +22.6 ns, -6.7 % |
| followers' compensation xcy_a to xcy_d | +1.0 ns, -1.6 % | +0.3 ns, -1.8 % | -1.0 ns, -1.9 % | -2.6 ns, -2.2 % | -6.1 ns, -1.5 % | -1.8 ns, -1.1 % |
| output mirror, ideal at AC | +3.0 ns, -1.4 % | +3.4 ns, -1.6 % | +4.4 ns, -2.3 % | +5.7 ns, -3.7 % | +4.0 ns, -7.1 % | +6.6 ns, -3.9 % |
| output mirror's source bypass, ideal (1 F) | -0.2 ns, -0.3 % | -0.3 ns, -0.3 % | -0.3 ns, -0.2 % | -0.3 ns, -0.2 % | -0.4 ns, -0.0 % | -0.4 ns, -0.3 % |
| copy cascodes xmc_a to xmc_d, ideal at AC | +0.6 ns, -0.2 % | +0.7 ns, -0.2 % | +0.9 ns, -0.4 % | +0.9 ns, -0.8 % | -0.2 ns, -1.0 % | +1.5 ns, +1.5 % |
| ns_div, ideal divider |  |  |  |  |  | -0.2 ns, -1.4 % |
| ns_buf, ideal unity-gain VCVS | +23.1 ns, -0.9 % | +23.0 ns, -0.9 % | +22.9 ns, -0.9 % | +22.8 ns, -0.9 % | +22.9 ns, -0.9 % | +23.0 ns, -0.8 % |
| all of these at once | -38.9 ns, +2.7 % left | -42.1 ns, +3.2 % left | -51.0 ns, +4.8 % left | -55.7 ns, +16.9 % left | -77.1 ns, +44.0 % left | -55.6 ns, +16.9 % left |

## Parts, at ff_hot

The same diagnostic copies at ff_hot.

| part taken out | code 7, range 0 | code 15, range 0 | code 31, range 0 | code 48, range 0 | code 63, range 0 | code 48, range 1 |
|---|---:|---:|---:|---:|---:|---:|
| none: the whole sensor's lag and shelf | 2.3 ns, -1.3 % | 2.7 ns, -1.8 % | 3.3 ns, -3.2 % | 6.5 ns, -3.2 % | 4.9 ns, -4.8 % | 5.6 ns, -5.3 % |
| string A, rhigh's capacitance (a = p = 0) | +1.9 ns, -0.2 % | +2.4 ns, -0.2 % | +3.9 ns, -0.3 % | +7.9 ns, -0.8 % | +18.1 ns, -3.9 % | +7.9 ns, -0.8 % |
| string A, rhigh's capacitance and the off switches | +2.4 ns, -0.2 % | +3.1 ns, -0.2 % | +5.7 ns, -0.4 % | +12.6 ns, -1.3 % | +26.7 ns, -5.5 % | +12.6 ns, -1.3 % |
| followers' compensation xcy_a to xcy_d | +1.6 ns, -0.5 % | +1.5 ns, -0.9 % | +0.5 ns, -1.7 % | -1.0 ns, -2.2 % | -3.8 ns, -2.4 % | -1.3 ns, -1.0 % |
| output mirror, ideal at AC | +3.5 ns, -0.9 % | +4.0 ns, -1.1 % | +5.2 ns, -1.7 % | +6.8 ns, -2.1 % | +9.1 ns, -4.8 % | +7.1 ns, -2.1 % |
| output mirror's source bypass, ideal (1 F) | -0.1 ns, -0.4 % | -0.2 ns, -0.4 % | -0.4 ns, -0.4 % | -0.3 ns, -0.3 % | -0.6 ns, -0.2 % | -0.3 ns, -0.4 % |
| copy cascodes xmc_a to xmc_d, ideal at AC | +0.5 ns, -0.1 % | +0.6 ns, -0.1 % | +0.7 ns, -0.2 % | +1.0 ns, -0.3 % | +0.8 ns, -0.7 % | +1.2 ns, -0.2 % |
| ns_div, ideal divider |  |  |  |  |  | -0.5 ns, -3.1 % |
| ns_buf, ideal unity-gain VCVS | +9.0 ns, -0.1 % | +9.0 ns, -0.2 % | +8.9 ns, -0.2 % | +8.8 ns, -0.3 % | +8.8 ns, -0.3 % | +8.9 ns, -0.2 % |
| all of these at once | -14.8 ns, +0.2 % left | -15.9 ns, +0.2 % left | -19.0 ns, +0.3 % left | -24.0 ns, +2.1 % left | -41.8 ns, +7.5 % left | -23.9 ns, +2.2 % left |

243 cases in 63 ngspice decks, 10.6 min on 2 processes; per-case figures and tau in build/lag/results.csv.
