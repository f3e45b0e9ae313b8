# Lag of the sensor at 1 MHz

<!-- written by scripts/lag.py from the run below; do not edit by hand -->

The excess lag from sw to vsense at 1 MHz and the gain shelf, on the schematic (commit f7fe72f), from `make lag`. Each case is an AC run of (v(vsense) - v(vsref)) / (v(sw) - v(vo)) with the tau bench's sources (no tank, 1.2 V rail, trim 32); tau is read at the run's own -45 degree point, and the lag is the phase of H against 4/(1 + s·tau) at 1 MHz over 2·pi·1 MHz, the shelf |H/H_ideal| at 1 MHz against 100 Hz. A lag before the 40 pF integrator costs about 0.29 % of the ripple's peak-to-peak per ns at duty 0.69, against a budget of 7 ns from sw to vsense. The lag runs 23 to 102 ns in range 0 at tt; 17 to 94 ns in range 1 at tt; 27 to 135 ns in range 0 at ss_cold; 22 to 121 ns in range 1 at ss_cold; 18 to 73 ns in range 0 at ff_hot; 13 to 67 ns in range 1 at ff_hot. At code 48 in range 0 the largest shares are string A with its selector's off switches 33.8 ns, ns_buf 13.4 ns, output mirror 8.7 ns. A case that ngspice stopped is written with its first error line. You rerun it with `make lag`; the decks, their logs and the netlist copies stay in build/lag/.

## Whole sensor

Lag and shelf at 1 MHz, the lowest and highest code of each group of eight:

| code | tt, range 0 | tt, range 1 | ss_cold, range 0 | ss_cold, range 1 | ff_hot, range 0 | ff_hot, range 1 |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 22.7 ns, +0.7 % | 17.4 ns, +12.1 % | 27.3 ns, +0.6 % | 22.5 ns, +15.3 % | 18.0 ns, +1.5 % | 12.8 ns, +11.7 % |
| 7 | 24.1 ns, +0.4 % | 18.7 ns, +13.3 % | 28.5 ns, +0.7 % | 23.1 ns, +18.6 % | 19.4 ns, +1.2 % | 14.2 ns, +12.1 % |
| 8 | 24.7 ns, +0.1 % | 19.6 ns, +13.9 % | 29.8 ns, +0.3 % | 25.9 ns, +19.1 % | 20.0 ns, +1.0 % | 14.5 ns, +12.5 % |
| 15 | 26.8 ns, -0.3 % | 21.5 ns, +14.4 % | 31.8 ns, +0.5 % | 27.1 ns, +21.8 % | 21.9 ns, +0.5 % | 16.3 ns, +12.3 % |
| 16 | 27.5 ns, -0.3 % | 22.8 ns, +15.0 % | 33.6 ns, +0.2 % | 30.4 ns, +21.6 % | 22.3 ns, +0.4 % | 16.7 ns, +12.8 % |
| 23 | 30.5 ns, -1.0 % | 25.5 ns, +14.9 % | 36.8 ns, +0.3 % | 32.7 ns, +23.6 % | 24.8 ns, -0.5 % | 19.2 ns, +12.1 % |
| 24 | 31.4 ns, -0.7 % | 27.2 ns, +15.7 % | 39.2 ns, +0.0 % | 36.3 ns, +22.8 % | 25.2 ns, -0.3 % | 19.8 ns, +12.9 % |
| 31 | 35.9 ns, -1.6 % | 31.2 ns, +15.1 % | 44.5 ns, +0.2 % | 40.3 ns, +24.2 % | 28.6 ns, -1.3 % | 23.1 ns, +11.9 % |
| 32 | 37.2 ns, -1.0 % | 33.3 ns, +15.8 % | 47.4 ns, -0.2 % | 44.2 ns, +23.2 % | 29.1 ns, -0.9 % | 24.1 ns, +12.7 % |
| 39 | 44.0 ns, -2.1 % | 39.3 ns, +14.9 % | 55.8 ns, -0.2 % | 50.9 ns, +24.1 % | 34.0 ns, -2.0 % | 28.7 ns, +11.7 % |
| 40 | 45.8 ns, -1.4 % | 41.8 ns, +15.6 % | 59.4 ns, -0.6 % | 55.1 ns, +22.8 % | 34.9 ns, -1.6 % | 30.2 ns, +12.4 % |
| 47 | 56.1 ns, -2.9 % | 51.1 ns, +14.2 % | 72.6 ns, -1.2 % | 65.9 ns, +22.9 % | 42.0 ns, -2.7 % | 36.9 ns, +11.3 % |
| 48 | 58.7 ns, -2.2 % | 54.1 ns, +14.8 % | 77.1 ns, -1.7 % | 70.8 ns, +21.4 % | 43.6 ns, -2.2 % | 38.9 ns, +11.8 % |
| 55 | 74.3 ns, -4.3 % | 68.4 ns, +12.6 % | 97.5 ns, -3.3 % | 88.0 ns, +20.1 % | 54.3 ns, -3.5 % | 49.0 ns, +10.5 % |
| 56 | 78.0 ns, -3.7 % | 72.3 ns, +13.0 % | 103.3 ns, -4.1 % | 93.8 ns, +18.4 % | 56.7 ns, -3.2 % | 51.7 ns, +10.9 % |
| 63 | 101.9 ns, -7.1 % | 94.3 ns, +9.3 % | 134.6 ns, -8.1 % | 120.6 ns, +14.5 % | 73.2 ns, -5.1 % | 67.3 ns, +8.9 % |

## Parts, at tt

Each row is the same run on a diagnostic copy of the netlist (build/lag/netlist/) with one part's capacitance or delay taken out by ideal elements, which the product never has: an element held at AC ground by 1 F (open at DC, so the operating point stays) with its current passed on by a current-controlled source, ideal capacitors, or a VCVS. A cell is the part's share, lag(whole) - lag(without it) and the same for the shelf; the last row is what is left with all the parts out at once (the source bypass row aside). The shares need not add up: the parts load one another.

| part taken out | code 7, range 0 | code 15, range 0 | code 31, range 0 | code 48, range 0 | code 63, range 0 | code 48, range 1 |
|---|---:|---:|---:|---:|---:|---:|
| none: the whole sensor's lag and shelf | 24.1 ns, +0.4 % | 26.8 ns, -0.3 % | 35.9 ns, -1.6 % | 58.7 ns, -2.2 % | 101.9 ns, -7.1 % | 54.1 ns, +14.8 % |
| string A, rhigh's capacitance (a = p = 0) | +2.2 ns, -0.0 % | +3.1 ns, -0.0 % | +5.4 ns, -0.0 % | +11.9 ns, -0.4 % | +29.4 ns, -2.1 % | +11.9 ns, -0.4 % |
| string A, rhigh's capacitance and the off switches | +2.7 ns, +0.0 % | +4.7 ns, +0.0 % | +12.7 ns, -0.0 % | +33.8 ns, -0.7 % | +72.5 ns, -3.5 % | +33.7 ns, -0.9 % |
| followers' compensation xcy_a to xcy_d | +1.1 ns, -0.9 % | +0.6 ns, -1.3 % | -1.1 ns, -1.7 % | -2.5 ns, -2.0 % | -5.6 ns, -2.7 % | -5.8 ns, -1.5 % |
| output mirror, ideal at AC | +5.4 ns, -1.5 % | +6.0 ns, -2.1 % | +7.0 ns, -3.1 % | +8.7 ns, -2.8 % | +13.4 ns, -5.2 % | +8.3 ns, -3.3 % |
| output mirror's source bypass, ideal (1 F) | +1.4 ns, -1.3 % | +1.2 ns, -1.7 % | +0.1 ns, -2.4 % | -0.4 ns, -1.8 % | -2.0 ns, -2.2 % | -0.6 ns, -2.1 % |
| copy cascodes xmc_a to xmc_d, ideal at AC | +0.6 ns, -0.1 % | +0.6 ns, -0.2 % | +0.7 ns, -0.2 % | +1.0 ns, -0.4 % | +0.8 ns, -0.8 % | +1.0 ns, -0.2 % |
| ns_div, ideal divider |  |  |  |  |  | -1.3 ns, +12.9 % |
| ns_buf, ideal unity-gain VCVS | +13.8 ns, -0.5 % | +13.6 ns, -0.5 % | +13.5 ns, -0.5 % | +13.4 ns, -0.5 % | +13.3 ns, -0.6 % | +12.9 ns, -0.6 % |
| all of these at once | 0.2 ns, +2.8 % left | 0.6 ns, +3.0 % left | 1.3 ns, +3.2 % left | 1.8 ns, +3.1 % left | 1.9 ns, +3.4 % left | 4.6 ns, +6.1 % left |

145 cases in 25 ngspice decks, 8.6 min on 2 processes; per-case figures and tau in build/lag/results.csv.
