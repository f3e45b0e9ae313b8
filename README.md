# Nanosense

Nanosense is a lossless inductor-current sensor for an on-chip 1 MHz buck regulator on IHP
SG13G2. A gm-C filter sits across the external inductor and copies its time constant: when
C/gm2 equals L/R_ESR, the output is vsense = vsref + K·R_ESR·i_L with K = gm1/gm2 = 4, with no
sense resistor in the power path. It runs from 3.0 to 3.6 V over -40 to 85 C and is built only
of the kit's sg13_hv MOS, rhigh, rppd and cap_cmim.

```
          code[5:0], range                                        trim[5:0]
               |                                                      |
  sw  --[rhigh string A, 64 taps]--sel--> xa  follower A --+    ns_vref: gate references
  vo  --[rhigh string B, 64 taps]--sel--> xb  follower B --+    vga, vgb (trim), vgc; vsref
               replica string R -> I_B = 2.5 V(xr)/R1(code) |
          copies on rhigh ladders stepped by code[5:3]      |
                                                            v
          ns_core (gm1, gm2): i_A - i_B - i_C + i_D --> iout --ns_div (1/4 in range 1)
  sw --||-- lead C(code[5:3]) into iout ------------------^
                                                            |
                                                            v
                                                            vc ----> ns_buf (unity gain) --+--> vsense
                                                            ^  |                           |
                                                            |  ns_cap 40 pF to avss        |
                   gm2 of ns_core          <--- string C (4·R1) <---------------------------+
                                                 string D from vsref
  ns_bias: rhigh beta multiplier with start-up -> bias currents to every block
```

At vc, C·dvc/dt = (v_sw − v_vo)/R1 − (v_sense − v_sref)/R2 with R2 = 4·R1, so the DC gain is set by
a resistor ratio and the time constant C·R2 follows a geometric code law, R1(k) = 74 kΩ·1.04^k.
In range 1 the same strings and currents are kept, and ns_div passes a quarter of the core's
output current into vc (24 MΩ of rhigh with 2 pF into vc, three strands like it with 6 pF to avss
on the return), so the time constant is four times longer and no matched element that carries I_B
changes with the range. A lead capacitor from sw into iout, one per code group, cancels the first
moment of the lag from sw to vsense (string A, the output mirror and the buffer), which would
otherwise round the ripple's corners.

## Results

The latest clean-clone CI run, of commit cca9146 (0.64 V cascode ladder, nothing beside the clone,
empty HOME, 42 min 14 s on 8 cores), ended SIGNOFF OPEN on the schematic: dc gain 3.977 to 3.998,
ripple 0.15 to 5.34 % (on the table's tanks), headroom_vds 0.258 V at worst and every start-up row met, while the rows that
signoff/pending lists missed, with no sense figure at ss_cold, tank 2 and no selector figure at tt.
The table below is still from the clean-clone CI run of commit 0d7b35b (SIGNOFF OPEN, 32 min 53 s on
8 cores) on the schematic, at tt, ss_cold and ff_hot, except where a row names another run; no block is drawn yet.

| row | limit | figure | status |
|---|---|---|---|
| dc_gain | 3.8 to 4.2 V/V | 3.985 to 3.996 (both tanks and rails) | met |
| offset_raw | 3 sigma within ±25 mV | mean ± 3 sigma from -21.09 to 21.07 mV (tt, 30 samples, codes 0, 31 and 63, both ranges and rails) | met |
| offset_trimmed | within ±4 mV | -3.30 to 4.85 mV, 2 of 480 values outside, the worst at ss_cold, code 0, 1.5 V rail (clean-clone CI run of cca9146, 20 samples); it also fails at two crossings of the specification's ranges (signoff/pending) | not met |
| tau | at most 5 % | 1.90 to 1.98 % | met |
| flatness (own row) | at most 5 % | 3.18 to 6.90 %: range 0 met, range 1 5.17 to 6.90 % | not met |
| lag_ns (own row) | within ±10 ns | -6.67 to 7.42 ns | met |
| ripple | at most 10 % | 0.23 to 4.37 %, for tanks whose ESR moves +3900 ppm/C and L +500 ppm/C from their 27 C values, with the code searched at each corner | met |
| supply_current | at most 200 µA | 194.96 (code 0) and 140.9 (code 13), tt | met |
| model_agreement | at most 2 % | no model yet | not built |
| sense_tt | 3.8 to 4.2 V/V | 3.925 to 3.964 (tt) | met |
| sense | 3.8 to 4.2 V/V | 3.904 to 3.964 | met |
| buffer_pm | at least 60° | 62.4 to 79.6° | met |
| bias_startup | at most 50 µs | 1.6 to 11.4 µs (1 µs and 10 µs ramps) | met |
| vref_pm (own row) | at least 60° | 75.1 to 83.0° | met |
| gm1_follower_pm (own row) | at least 60° | 45.1 to 74.3°; under 60 at code 0 only | not met |
| gm2_follower_pm (own row) | at least 60° | 60.5 to 90.3° | met |
| ref_startup (own row) | at most 50 µs | 3.3 to 18.8 µs (vga within 1 %) | met |
| vsense_startup (own row) | at most 250 µs | 77.4 to 200.6 µs (within 2 mV) | met |
| selector_leak (own row) | at most 5 mV | 0.80 to 3.09 mV | met |
| headroom_vds (own row) | at least 0.25 V | 0.287 to 0.506 V | met |
| offset_trimmed_codes (own row) | within ±4 mV | -9.44 to 6.53 mV; 24 of 80 values outside (tt, codes 13 and 0) | not met |
| noise (stretch) | at most 0.3 mV | 0.083 to 0.213 mV, a .noise estimate | met |

The records outside CI: `make offset-terms` (docs/offset.md: 6.0 mV sigma raw at code 63, at most
0.21 mV after the trim over temperature, 0.23 mV between the ranges; on the landed core) and
`make ripple-codes` (docs/ripple-codes.md: all 12 inductors within 10 %, 0.09 to 4.85 %, every run finished; 2 uH with 25 mOhm at tt prints no gain, its cycle mean still moving by 2.44 %) and `make lag` (docs/lag.md, the lag's parts at every corner), both on the core of the CI run above.

signoff/pending lists every row that is not met, with its reason.

Where CI's time goes, read from the run folders of that run: set-up and generate-check 2 min
44 s, the spec check 30 min 9 s, about 189 core-minutes of simulation (trim 44, start-up 34,
ripple 28, tau 27, offset 26, selector 10, trim_codes 8, headroom 6). The benches run on
ngspice's KLU solver; the offset, headroom and trim decks run again on SPARSE where KLU finds no
operating point, and the noise, start-up and selector decks ask for SPARSE. The start-up deck at
ss_cold ends last, so the run is 3 min over the 30-minute aim (signoff/pending, ci_time). Since that run each trim run makes its own search again, an estimated 3 to 4 min more.

![vsense against K·R_ESR·i_L, tank 1 at tt](docs/ripple_tank1_tt.png)

The switching run of the ripple bench at tt, tank 1, on the schematic, drawn by
scripts/plot_ripple.py (as `make demo` does) from the CI run's tt_tank_1 folder on commit
8015eb0: the power stage's 20 cycles from its operating point, at the duty that one period before
the run sets for the tank's own steady state, vsense less its zero-current level
against 4·R_ESR·i_L. Switching gain 3.963, ripple error 6.2 %.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice, the IHP kit under
PDK_ROOT and `signoff` on the PATH) and run the work:

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, runs the whole sensor at typical on its switching power stage (tank 1: 2 µH, 100 mΩ, 1 A) and writes build/demo/ripple_tank1.png, vsense against K·R_ESR·i_L |
| `make test` | installs the Python packages and runs the tests of the project's own measurement code |

`signoff` is a tool that the project needs: it runs every bench at every corner and holds each
figure to the specification's locked limits (`signoff run signoff/nanosense.toml`, or
`make signoff`). The last line of its output is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints. `.ci/run` does the set-up, checks that the generated files match their scripts, runs the
sign-off and then `make test`.

One bench at one corner, while working:

    signoff sim signoff/nanosense.toml dc --corner tt

Records outside CI, each a make target whose output is kept, failures too:

| target | what it records |
|---|---|
| `make offset-terms` | each matched group's share of the offset at zero current at code 0 and each group's top code, and what a trim at 27 C leaves at -40 and 85 C (docs/offset.md, about 30 min) |
| `make ripple-codes` | the ripple bench at tt and ff_hot for inductors at the ends and middle of both ranges, tabulated in docs/ripple-codes.md (12 runs, 10 min on 8 cores) |
| `make range-option-a`, `make range-option-c` | range 1's two candidates of the plan on their critical cases (docs/offset.md, 35 to 40 min each) |
| `make slow-ramps` | bias start-up on 100 us and 1 ms AVDD ramps at every corner |
| `make crossings` | each block's shortest bench at the six corners where the specification's ranges cross (records/crossings.toml), every figure against its row (docs/crossings.md) |
| `make stress` | design review R3's 10 ns dead time at code 63, the code and trim at either end, and a negative inductor current (docs/stress.md) |
| `make lag` | the excess lag and gain shelf at 1 MHz of each code group's end codes, both ranges, every corner, and each part's share at each corner from diagnostic copies (docs/lag.md; the split of the parts now at every corner too, about 16 min, estimated) |

## Ports

| port | direction | level | function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V, 0 V | sensor supply |
| sw | input | -1.0 to 2.6 V | switch-node terminal of the inductor |
| vo | input | 1.0 to 1.5 V | output terminal of the inductor (the rail) |
| vsense | output | vsref + 4·R_ESR·i_L | filter output, load 2 pF |
| vsref | output | about 0.9 V | zero-current level of vsense |
| range | input | 0 or avdd | 0: 20 to 80 µs, 1: 80 to 320 µs |
| code5..code0 | input | 0 or avdd | time-constant code, R1 = 74 kΩ·1.04^code, chosen at the temperature of use. The filter's time constant follows rhigh, not the inductor, so a code chosen at 27 C and held is +16 % off at -40 C and -13 % off at 85 C against a fixed L/R, which to first order puts the ripple error at -14 % and +14 %, past the ripple row's 10 % (by hand from the kit's rhigh coefficients, -2300 ppm/C and 2.1 ppm/C²; no bench holds a code over temperature) |
| trim5..trim0 | input | 0 or avdd | offset trim, offset binary (100000 is no trim). A higher code raises vsense − vsref (the trim bench stops if it does not). One step moves vgb by 0.985 mV (trim_step bench, ns_vref with ns_bias, tt, schematic) and the input by less, as follower B's source follows vgb with the body effect (by analysis; no project run gives the step at the input), so choose the code from the offset measured at two codes and the line through them, as the trim bench does at codes 16 and 48 |

## Blocks

| cell | file | contents |
|---|---|---|
| ns_core | ip/ns_core.spice | gm1 and gm2: four flipped voltage followers with level shifters, five tapped rhigh strings with two-level selectors (string A's in an isolbox well held at the lower of sw and avss, with gate-line shifters to that level), the bias replica, rppd-degenerated copy mirrors with switchable units, cascoded PMOS output mirror, one-finger selector switches on gm1's strings, the lead capacitors from sw into iout stepped with code[5:3] |
| ns_vref | ip/ns_vref.spice | follower gate references from a loop that holds a replica follower at 8/29 of avdd, the 64-tap rppd trim string and its selector, the vsref follower behind a 30 kHz low-pass from vga |
| ns_bias | ip/ns_bias.spice | one beta multiplier on rhigh alone with its start-up circuit and cascoded 2 µA outputs, ns_buf's too, whose lag then follows the lead's rhigh and cmim |
| ns_buf | ip/ns_buf.spice | two-stage Miller amplifier, PMOS input, in unity gain |
| ns_cap | ip/ns_cap.spice | 40 pF as sixteen cap_cmim units |
| ns_dec3 | ip/ns_dec3.spice | 3-to-8 decoder for the code and trim selectors |
| ns_div | ip/ns_div.spice | range 1's divider by four: 24 MOhm with 2 pF into vc (body at vc), three like strands with 6 pF to avss on the return, switches that free it in range 0 |

ip/nanosense.spice wires the cells; the benches include it. It ties two pairs of ports to one
net at each loop inside a cell: ns_vref's vga and vgr (the loop replica's gate), and ns_core's la
and ma for each follower (the gate line from its driver, and to its sink and copy). The loops
bench includes benches/open.inc instead, a copy of the top with a Tian probe between each pair
and between ns_buf's output and vsense; tests/test_open.py checks that the copy is the top once
its probes are shorted. Generated parts are written by
scripts in scripts/ and say so: the code strings of ns_core (gen_strings.py), ns_dec3
(gen_dec3.py), ns_vref (gen_vref.py) and the operating-point guesses of the benches
(gen_nodeset.py).

## Departures from the plan

- Range 1 passes a quarter of the core's output current into vc through ns_div, a passive
  divider after the subtraction, instead of lengthening gm2's strings: the strings and every
  matched current are the same in both ranges (the plan's two candidates failed their critical
  cases, docs/offset.md).
- gm2's followers run at a tenth of gm1's bias, which covers vsense from 0 to 1.8 V.
- Each follower has a source-follower level shifter between M1's drain and the mirror gates, so
  that M1 stays saturated with X at 0.9 V down to the lowest bias.
- The beta multiplier's resistor is rhigh alone, as the specification names it, so every bias
  current spreads 3.8 times from ss_cold to ff_hot against the plan's budget of 2.5; the core's
  cascode gate sits on two diodes and 24 um of rhigh, whose Vgs falls as I·R rises with
  temperature, and ns_buf's nulling resistor is rhigh (docs/failures.md, the bias on rhigh alone).
- The lag from sw to vsense is cancelled by a lead capacitor from sw into iout per code group,
  which adds current in quadrature; groups 6 and 7 have a series rhigh with their capacitor, so
  that their lead also restores magnitude, and ns_buf runs on the rhigh multiplier, so that its
  lag follows the lead at every corner. Range 1 is still off its flat transfer: at ss_cold B's
  and C's copy cascodes sit in triode under iout and dip the transfer at the filter's corner
  (signoff/pending, flatness).
- String A's gate lines swing from avdd to the well wl, so at 3.6 V with sw at -1.0 V its shifters
  and switches see 4.6 V against the plan's 3.6 V (device_voltage, signoff/pending); the circuit
  that brings it to 3.602 V is held back, as the start-up bench stops at ss_cold on it.
- The strings have one rhigh segment per tap step and an eight-piece head; the eight pieces per
  step that the plan asks for, to spread the strings' capacitance, are not drawn yet.
- The ripple bench's duty is open-loop, as planned, but set at each corner: one period from the
  starting state gives the mean of v_L over a cycle, and the duty moves by it, so that the tank
  starts at its own steady state (docs/failures.md).

docs/review.md holds the design review's cases and their tests, docs/failures.md the failures
met so far, docs/offset.md the offset's terms and range 1's candidates, and signoff/pending
everything that is not met or not built yet. The core's current paths were redesigned for the
offset rows in two attempts: the first (commits 2b754db and c33a3f3) met both offset rows at tt
but broke rows met before and was taken back; the second, on the first's circuit, is the core
now (docs/offset.md and docs/failures.md hold both).
