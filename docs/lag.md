# Lag of the sensor at 1 MHz

<!-- written by scripts/lag.py from the run below; do not edit by hand -->

The excess lag from sw to vsense at 1 MHz and the gain shelf, on the schematic (commit 901b2e0), from `make lag`. Each case is an AC run of (v(vsense) - v(vsref)) / (v(sw) - v(vo)) with the tau bench's sources (no tank, 1.2 V rail, trim 32); tau is read at the run's own -45 degree point, and the lag is the phase of H against 4/(1 + s·tau) at 1 MHz over 2·pi·1 MHz, the shelf |H/H_ideal| at 1 MHz against 100 Hz. A lag before the 40 pF integrator costs about 0.29 % of the ripple's peak-to-peak per ns at duty 0.69, against a budget of 7 ns from sw to vsense. The lag runs -6 to 3 ns in range 0 at tt; -8 to 1 ns in range 1 at tt; -35 to -4 ns in range 0 at ss_cold; -30 to -4 ns in range 1 at ss_cold; 3 to 9 ns in range 0 at ff_hot; 0 to 7 ns in range 1 at ff_hot. At code 48 in range 0 the largest shares are string A with its selector's off switches 18.4 ns, ns_buf 13.4 ns, output mirror 8.2 ns. A case that ngspice stopped is written with its first error line. You rerun it with `make lag`; the decks, their logs and the netlist copies stay in build/lag/.

## Whole sensor

Lag and shelf at 1 MHz, the lowest and highest code of each group of eight:

| code | tt, range 0 | tt, range 1 | ss_cold, range 0 | ss_cold, range 1 | ff_hot, range 0 | ff_hot, range 1 |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 2.7 ns, -0.6 % | -0.9 ns, +2.9 % | -3.7 ns, +0.4 % | -5.5 ns, +8.3 % | 6.2 ns, -0.4 % | 3.0 ns, +0.9 % |
| 7 | -2.5 ns, -0.4 % | -6.2 ns, +3.1 % | -12.3 ns, +1.3 % | -14.0 ns, +10.4 % | 3.3 ns, -0.6 % | 0.1 ns, +0.3 % |
| 8 | 2.7 ns, -0.9 % | -0.4 ns, +3.3 % | -4.2 ns, +0.2 % | -4.6 ns, +9.9 % | 6.7 ns, -0.7 % | 3.3 ns, +0.6 % |
| 15 | -2.7 ns, -0.8 % | -5.8 ns, +3.2 % | -13.3 ns, +1.3 % | -13.5 ns, +11.7 % | 3.8 ns, -0.9 % | 0.4 ns, -0.2 % |
| 16 | 2.6 ns, -1.2 % | 0.2 ns, +3.2 % | -4.9 ns, +0.1 % | -4.0 ns, +10.4 % | 7.1 ns, -1.1 % | 3.8 ns, +0.2 % |
| 23 | -2.8 ns, -1.2 % | -5.2 ns, +2.9 % | -14.2 ns, +1.2 % | -13.2 ns, +12.0 % | 4.4 ns, -1.4 % | 1.0 ns, -0.7 % |
| 24 | 2.3 ns, -1.5 % | 0.7 ns, +2.8 % | -5.9 ns, -0.0 % | -4.1 ns, +10.2 % | 7.5 ns, -1.6 % | 4.5 ns, -0.3 % |
| 31 | -2.8 ns, -1.7 % | -4.6 ns, +2.4 % | -15.3 ns, +1.0 % | -13.6 ns, +11.8 % | 4.9 ns, -1.9 % | 1.8 ns, -1.1 % |
| 32 | 2.0 ns, -1.9 % | 0.8 ns, +2.1 % | -7.2 ns, -0.3 % | -5.3 ns, +9.7 % | 7.7 ns, -2.0 % | 5.2 ns, -0.9 % |
| 39 | -2.8 ns, -2.4 % | -4.2 ns, +1.5 % | -16.8 ns, +0.5 % | -15.0 ns, +11.1 % | 5.5 ns, -2.6 % | 2.8 ns, -1.7 % |
| 40 | 1.5 ns, -2.5 % | 0.4 ns, +1.2 % | -9.3 ns, -0.9 % | -7.7 ns, +8.9 % | 8.1 ns, -2.6 % | 5.9 ns, -1.6 % |
| 47 | -2.8 ns, -3.6 % | -4.3 ns, +0.2 % | -19.0 ns, -0.8 % | -17.4 ns, +9.9 % | 6.4 ns, -3.4 % | 3.9 ns, -2.5 % |
| 48 | 0.5 ns, -3.6 % | -0.8 ns, -0.0 % | -13.2 ns, -2.2 % | -12.0 ns, +7.6 % | 8.5 ns, -3.4 % | 6.4 ns, -2.5 % |
| 55 | -3.3 ns, -6.1 % | -5.1 ns, -2.0 % | -23.6 ns, -3.8 % | -21.8 ns, +7.7 % | 7.6 ns, -4.9 % | 5.2 ns, -3.9 % |
| 56 | -1.7 ns, -6.1 % | -3.5 ns, -2.4 % | -21.0 ns, -5.2 % | -19.4 ns, +5.5 % | 8.8 ns, -4.9 % | 6.6 ns, -4.0 % |
| 63 | -5.7 ns, -11.2 % | -7.9 ns, -6.6 % | -34.9 ns, -10.3 % | -30.2 ns, +2.9 % | 9.2 ns, -7.8 % | 6.5 ns, -6.6 % |

## Parts, at tt

Each row is the same run on a diagnostic copy of the netlist (build/lag/netlist/) with one part's capacitance or delay taken out by ideal elements, which the product never has: an element held at AC ground by 1 F (open at DC, so the operating point stays) with its current passed on by a current-controlled source, ideal capacitors, or a VCVS. A cell is the part's share, lag(whole) - lag(without it) and the same for the shelf; the last row is what is left with all the parts out at once (the source bypass row aside). The shares need not add up: the parts load one another.

| part taken out | code 7, range 0 | code 15, range 0 | code 31, range 0 | code 48, range 0 | code 63, range 0 | code 48, range 1 |
|---|---:|---:|---:|---:|---:|---:|
| none: the whole sensor's lag and shelf | -2.5 ns, -0.4 % | -2.7 ns, -0.8 % | -2.8 ns, -1.7 % | 0.5 ns, -3.6 % | -5.7 ns, -11.2 % | -0.8 ns, -0.0 % |
| string A, rhigh's capacitance (a = p = 0) | +2.5 ns, -0.4 % | +3.2 ns, -0.4 % | +5.4 ns, -0.8 % | +11.4 ns, -2.1 % | +25.7 ns, -9.4 % | +11.4 ns, -2.1 % |
| string A, rhigh's capacitance and the off switches | +2.9 ns, -0.4 % | +4.0 ns, -0.5 % | +7.9 ns, -1.1 % | +18.4 ns, -3.4 % | +37.9 ns, -13.6 % | +18.4 ns, -3.3 % |
| followers' compensation xcy_a to xcy_d | +1.2 ns, -0.8 % | +0.8 ns, -1.2 % | -0.7 ns, -1.6 % | -2.3 ns, -1.8 % | -6.0 ns, -1.5 % | -6.1 ns, -0.3 % |
| output mirror, ideal at AC | +3.7 ns, -1.0 % | +4.3 ns, -1.2 % | +6.1 ns, -2.0 % | +8.2 ns, -2.7 % | +10.9 ns, -7.3 % | +7.7 ns, -2.8 % |
| output mirror's source bypass, ideal (1 F) | -0.1 ns, -0.4 % | -0.2 ns, -0.4 % | -0.4 ns, -0.4 % | -0.3 ns, -0.3 % | -0.8 ns, -0.2 % | -0.3 ns, -0.3 % |
| copy cascodes xmc_a to xmc_d, ideal at AC | +0.6 ns, -0.1 % | +0.7 ns, -0.2 % | +0.8 ns, -0.3 % | +1.1 ns, -0.6 % | +0.4 ns, -1.1 % | +0.9 ns, -0.3 % |
| ns_div, ideal divider |  |  |  |  |  | +0.3 ns, -2.5 % |
| ns_buf, ideal unity-gain VCVS | +13.7 ns, -0.5 % | +13.6 ns, -0.5 % | +13.5 ns, -0.5 % | +13.4 ns, -0.5 % | +13.3 ns, -0.5 % | +12.8 ns, -0.5 % |
| all of these at once | -24.9 ns, +2.0 % left | -26.5 ns, +2.3 % left | -31.6 ns, +3.1 % left | -40.2 ns, +4.3 % left | -67.8 ns, +11.3 % left | -36.6 ns, +8.6 % left |

145 cases in 25 ngspice decks, 9.2 min on 2 processes; per-case figures and tau in build/lag/results.csv.
