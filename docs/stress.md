# Stress

<!-- written by scripts/records.py from the run below; do not edit by hand -->

The cases at the edges of the sensor's inputs, at the sign-off's own corners: R3's dead time of 10 ns at code 63 (range 0, tank 1), the code and the trim at either end on the dc bench, and a negative inductor current on the dc bench (the slope from -0.25 to -0.75 A) and the ripple bench (-0.5 A mean). The ripple deck runs with a fixed code, a dead time and a load current as parameters; its defaults are CI's.

Beside the rows' figures, the ripple deck prints string A's side of R3: tap_min_v, the most negative voltage of group 0's taps (the nearest to sw) over the run; junction_fwd_v, the most that the selector's well wl stands above one of those taps (a forward junction above about 0.5 V); string_dev_mv, the mean departure of the head's first piece from its line over the last cycle, referred to the input as benches/selector.sp refers it (the string's charge returns each cycle, so what is left leaves the string, or is the selected switch's change of resistance); and dead_leak_mv, that departure if it all flows in the cycle's two dead times, against selector_leak's 5 mV. It bounds the leakage from above: it also holds the string's own nonlinearity over the cycle's swing, which the operating point's line leaves out, so where junction_fwd_v stays well under zero (no junction or switch of group 0 conducts) the departure is that nonlinearity, and the selector bench's sweep is the figure that judges leakage.

From `make stress` on commit 1319888, schematic. A run that printed no figure is written with its first error line.

| case | block or input | command |
|---|---|---|
| dc_code | code at either end | `signoff sim signoff/nanosense.toml dc --corner tt,ss_cold,ff_hot --at code=0,63 --at tank=1 -j 2 --out build/signoff/stress/dc_code` |
| dc_trim | trim at either end | `signoff sim signoff/nanosense.toml dc --corner tt,ss_cold,ff_hot --at trim=0,63 --at tank=1 -j 2 --out build/signoff/stress/dc_trim` |
| dc_negative | inductor current -0.25 to -0.75 A | `signoff sim signoff/nanosense.toml dc --corner tt,ff_hot --at tank=1 --at istep=-0.25 -j 2 --out build/signoff/stress/dc_negative` |
| ripple_r3 | R3: code 63, 10 ns dead time | `signoff sim signoff/nanosense.toml ripple --corner ss_cold,ff_hot --at tank=1 --at codefix=63 --at dead=1e-8 -j 2 --out build/signoff/stress/ripple_r3` |
| ripple_negative | inductor current -0.5 A | `signoff sim signoff/nanosense.toml ripple --corner tt,ff_hot --at tank=1 --at iload=-0.5 -j 2 --out build/signoff/stress/ripple_negative` |

Each row's figures, their span over the case's conditions, and every miss:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc_code | dc_gain: gain 3.986 to 3.995: 4 pass | dc_gain: gain 3.765 to 3.999: 1 of 4 miss, 3.765 at code=0.0 tank=1.0 vrail=1.5 | dc_gain: gain 3.988 to 4.096: 4 pass |
| dc_trim | dc_gain: gain 3.99 to 3.993: 4 pass | dc_gain: gain 3.993 to 3.997: 4 pass | dc_gain: gain 3.983 to 3.991: 4 pass |
| dc_negative | dc_gain: gain 3.672 to 3.725: 2 of 2 miss, 3.725 at istep=-0.25 tank=1.0 vrail=1.0, 3.672 at istep=-0.25 tank=1.0 vrail=1.5 | - | dc_gain: gain 3.737 to 3.786: 2 of 2 miss, 3.786 at istep=-0.25 tank=1.0 vrail=1.0, 3.737 at istep=-0.25 tank=1.0 vrail=1.5 |
| ripple_r3 | - | sense: gain 4.094: 1 pass | sense: gain 4.066: 1 pass |
| ripple_negative | ripple: err_pct 1.126: 1 pass<br>sense_tt: gain 3.924: 1 pass<br>sense: gain 3.924: 1 pass | - | ripple: err_pct 4.161: 1 pass<br>sense: gain 3.986: 1 pass |

Rows: dc_gain 3.8 to 4.2; sense 3.8 to 4.2; ripple at most 10; sense_tt 3.8 to 4.2.

Each run's figures that no row judges:

| case | corner | conditions | figures |
|---|---|---|---|
| dc_code | ff_hot | code=0.0 tank=1.0 vrail=1.0 | m2_vds 0.5396, m3_vds 0.4111, cascode_vds 0.4799 |
| dc_code | ff_hot | code=0.0 tank=1.0 vrail=1.5 | m2_vds 0.4683, m3_vds 0.3301, cascode_vds 0.489 |
| dc_code | ff_hot | code=63.0 tank=1.0 vrail=1.0 | m2_vds 0.7569, m3_vds 0.5555, cascode_vds 0.4033 |
| dc_code | ff_hot | code=63.0 tank=1.0 vrail=1.5 | m2_vds 0.702, m3_vds 0.4944, cascode_vds 0.4075 |
| dc_code | ss_cold | code=0.0 tank=1.0 vrail=1.0 | m2_vds 0.4287, m3_vds 0.4307, cascode_vds 0.2138 |
| dc_code | ss_cold | code=0.0 tank=1.0 vrail=1.5 | m2_vds 0.3542, m3_vds 0.3492, cascode_vds 0.2157 |
| dc_code | ss_cold | code=63.0 tank=1.0 vrail=1.0 | m2_vds 0.602, m3_vds 0.5619, cascode_vds 0.1588 |
| dc_code | ss_cold | code=63.0 tank=1.0 vrail=1.5 | m2_vds 0.5465, m3_vds 0.502, cascode_vds 0.1629 |
| dc_code | tt | code=0.0 tank=1.0 vrail=1.0 | m2_vds 0.4867, m3_vds 0.4573, cascode_vds 0.3121 |
| dc_code | tt | code=0.0 tank=1.0 vrail=1.5 | m2_vds 0.4131, m3_vds 0.3756, cascode_vds 0.3198 |
| dc_code | tt | code=63.0 tank=1.0 vrail=1.0 | m2_vds 0.6812, m3_vds 0.5976, cascode_vds 0.246 |
| dc_code | tt | code=63.0 tank=1.0 vrail=1.5 | m2_vds 0.6259, m3_vds 0.5369, cascode_vds 0.2498 |
| dc_trim | ff_hot | tank=1.0 trim=0.0 vrail=1.0 | m2_vds 0.6064, m3_vds 0.4804, cascode_vds 0.3602 |
| dc_trim | ff_hot | tank=1.0 trim=0.0 vrail=1.5 | m2_vds 0.5476, m3_vds 0.4132, cascode_vds 0.3663 |
| dc_trim | ff_hot | tank=1.0 trim=63.0 vrail=1.0 | m2_vds 0.6642, m3_vds 0.489, cascode_vds 0.5671 |
| dc_trim | ff_hot | tank=1.0 trim=63.0 vrail=1.5 | m2_vds 0.6054, m3_vds 0.4218, cascode_vds 0.5757 |
| dc_trim | ss_cold | tank=1.0 trim=0.0 vrail=1.0 | m2_vds 0.4856, m3_vds 0.4978, cascode_vds 0.1026 |
| dc_trim | ss_cold | tank=1.0 trim=0.0 vrail=1.5 | m2_vds 0.4246, m3_vds 0.4309, cascode_vds 0.1073 |
| dc_trim | ss_cold | tank=1.0 trim=63.0 vrail=1.0 | m2_vds 0.5408, m3_vds 0.5061, cascode_vds 0.2997 |
| dc_trim | ss_cold | tank=1.0 trim=63.0 vrail=1.5 | m2_vds 0.4798, m3_vds 0.4392, cascode_vds 0.3061 |
| dc_trim | tt | tank=1.0 trim=0.0 vrail=1.0 | m2_vds 0.5488, m3_vds 0.5265, cascode_vds 0.1963 |
| dc_trim | tt | tank=1.0 trim=0.0 vrail=1.5 | m2_vds 0.4886, m3_vds 0.4593, cascode_vds 0.2018 |
| dc_trim | tt | tank=1.0 trim=63.0 vrail=1.0 | m2_vds 0.6052, m3_vds 0.5349, cascode_vds 0.3981 |
| dc_trim | tt | tank=1.0 trim=63.0 vrail=1.5 | m2_vds 0.5451, m3_vds 0.4677, cascode_vds 0.4057 |
| dc_negative | ff_hot | istep=-0.25 tank=1.0 vrail=1.0 | m2_vds 0.637, m3_vds 0.3418, cascode_vds 0.1053 |
| dc_negative | ff_hot | istep=-0.25 tank=1.0 vrail=1.5 | m2_vds 0.5783, m3_vds 0.2832, cascode_vds 0.1128 |
| dc_negative | tt | istep=-0.25 tank=1.0 vrail=1.0 | m2_vds 0.5787, m3_vds 0.3408, cascode_vds 0.02711 |
| dc_negative | tt | istep=-0.25 tank=1.0 vrail=1.5 | m2_vds 0.5186, m3_vds 0.282, cascode_vds 0.03153 |
| ripple_r3 | ff_hot | codefix=63.0 dead=1e-08 tank=1.0 | code_found 63, settle_pct -1.241, err_pct 79.81, tap_min_v -0.635, junction_fwd_v -0.01706, string_dev_mv 0.02169, dead_leak_mv 1.084 |
| ripple_r3 | ss_cold | codefix=63.0 dead=1e-08 tank=1.0 | code_found 63, settle_pct -1.927, err_pct 85.82, tap_min_v -0.5552, junction_fwd_v 0.1647, string_dev_mv 0.00679, dead_leak_mv 0.3395 |
| ripple_negative | ff_hot | iload=-0.5 tank=1.0 | code_found 22, settle_pct 0.3746, tap_min_v 0.3736, junction_fwd_v -0.4036, string_dev_mv -0.2528, dead_leak_mv 25.28 |
| ripple_negative | tt | iload=-0.5 tank=1.0 | code_found 13, settle_pct 0.3546, tap_min_v 0.4735, junction_fwd_v -0.5058, string_dev_mv -0.2492, dead_leak_mv 24.92 |

Misses: dc_code at ss_cold code=0.0 tank=1.0 vrail=1.5: dc_gain 3.765; dc_negative at ff_hot istep=-0.25 tank=1.0 vrail=1.0: dc_gain 3.786; dc_negative at ff_hot istep=-0.25 tank=1.0 vrail=1.5: dc_gain 3.737; dc_negative at tt istep=-0.25 tank=1.0 vrail=1.0: dc_gain 3.725; dc_negative at tt istep=-0.25 tank=1.0 vrail=1.5: dc_gain 3.672.
