# Range option (a): the follower and its critical case

Option (a) builds range 1 by making every current a quarter, every degeneration resistor four
times larger and string A four times longer, each by reconnecting four equal parts (range 0: two
series pairs in parallel; range 1: the four in series). Its critical case is follower A at tank
2's code in range 1 at ss_cold. Every figure below is from the schematic, on the kit's
quasi-static PSP models, run by `python3 benches/range/option_a_run.py` (all cases in
build/option_a/summary.md).

## Files

| file | contents |
|---|---|
| follower.inc | `ns_core_follower avdd avss x vg y g ib r0`: M1, the class-AB gate-line driver, the range-switched compensation. M2, M3, their degeneration and the I_B source are outside. |
| option_a.sp | the deck: string A, follower A, M2 and M3 over four rhigh units R1(8j+7)/9, the copy's cascode held at 0.9 V, a reference string into 0.9 V; code search, loop gain, transient |
| option_a_strings.py, option_a_string.inc | the sub-string of R1(code) in the first cut's geometry (eight 4.5u head pieces, each as four instances; 0.5u tail; 4-finger two-level selector in an isolated well) |
| option_a_sink.sp | the sink's own delay at the critical case's bias, 60u/16u against 240u/4u |
| option_a_run.py | writes each case's deck in build/option_a/NAME/, runs two at a time, collects the figures |
| docs/range-option-a.png | the critical case: the falling edge at 1 us, the last period, x (drawn by option_a_run.py) |

## The follower's sizes

| device | size | reason |
|---|---|---|
| M1 | 40u/1.2u, ng=4 | 48 um2: 1.4 mV sigma between followers A and B (dX budget 1.5 mV); wide, near weak inversion at 1 uA |
| bias mirror | 4u/4u pair | ib into the translinear loop 1:1 |
| mnb, mpb | 4u/1u; 8u/1u ng=2 | input pair of the translinear loop at ib |
| mna, mpa | 12u/1u ng=3; 24u/1u ng=6 | output pair at 3 ib: 3 uA standing in range 1, 12 uA in range 0 (ib 1 and 4 uA, as option (a) scales every current) |
| wells | mnb, mna in isolated p-wells; mpb, mpa in own n-wells, bodies on sources | no body effect: y sits one bare Vgs above g |
| C_y | 0.35 pF always, 1.5 pF more in range 0 (NMOS switch on r0) | range 1: the sinks' delay is the second pole; range 0: the driver's pole (12 uA into 5 pF) |

No bypass of the degeneration: it did not help (below).

## The code at ss_cold

The deck measures the reference string at sw = 1.2 V at the corner and takes the code nearest
R1_eff = tau/(4*40 pF) = 2.0 MOhm, checking the law's estimate and its two neighbours. By hand:
rhigh at ss_cold is 1700/1360*(1 - 2300 ppm*67 + 2.1 ppm*67^2) = 1.454 times typical, so R1(code)
= 0.5 MOhm/1.454 = 344 kOhm = 74k*1.04^39.2. Simulated: code 38 1.893, 39 1.969, 40 2.048 MOhm:
code 39, I_B = 2.25 V/1.969 MOhm = 1.143 uA. Not done: the ripple bench would take the tank's own
temperature law (L/R about 419 us at -40 C) and the cap corner, which moves the code up by several
steps and I_B down by about a fifth.

## Results (final run)

PM at sw held at 1.8 V / 0 V. Settling after the falling edge at 1 us, window to 4 us, final
value from 3.9 to 4 us. Ripple: peak-to-peak of the integrated current over the last period
against (v_sw - 0.9 V)/R1_eff; "string" is the reference string alone into 0.9 V, "follower" the
copy against that string.

| case | code | I_B uA | PM deg | f_u MHz | copy 1 % | x 1 mV | string 1 % | copy at 50 ns | ripple loss | string | follower |
|---|---|---|---|---|---|---|---|---|---|---|---|
| t2_ss_cold (critical) | 39 | 1.143 | 57.0 / 55.7 | 1.06 / 0.80 | 2.71 us | 765 ns | 2.68 us | 0 % of step | 42.5 % | 33.1 % | 14.0 % |
| t2_tt | 49 | 1.113 | 64.6 / 60.1 | 0.94 / 0.79 | 2.71 us | 812 ns | 2.67 us | 0 % | 53.4 % | 38.3 % | 24.4 % |
| t2_ff_hot | 59 | 1.136 | 59.6 / 56.7 | 1.13 / 0.89 | 2.76 us | 668 ns | 2.53 us | 0 % | 74.4 % | 60.8 % | 34.7 % |
| t1_tt | 13 | 18.28 | 56.5 / 57.6 | 2.84 / 2.32 | 1.03 us | 230 ns | 956 ns | 30 % | 10.9 % | 5.4 % | 5.9 % |
| t1_ss_cold | 4 | 18.07 | 65.6 / 62.6 | 2.50 / 2.14 | 853 ns | 211 ns | 776 ns | 27 % | 12.5 % | 5.1 % | 7.8 % |
| t1_ff_hot | 24 | 17.78 | 52.4 / 55.8 | 2.59 / 2.23 | 870 ns | 245 ns | 757 ns | 0 % | 16.4 % | 8.6 % | 8.5 % |

Variants: t1_tt_drv1 (driver at 3 uA standing in range 0, 3.35 pF): 17.7 % (follower 13.0 %).
t2_ss_cold_heads_first (every head moved to sw's end): 34.8 % (string 24.8 %). Bypass of 5 pF on
each degeneration: t2_ss_cold 54.1 % (y needs 1.5 pF), t1_tt 10.4 % at 27 deg. Sink delay at
1.29 uA, ss_cold (option_a_sink.sp): 63 ns for 60u/16u, 12 ns for 240u/4u of the same area.

## Design failures met

- No compensation: PM -37 deg at 5.4 MHz in the critical case. Cause: y's integrator with the
  sinks' delay and the driver's pole. Fix: 0.35 pF at y.
- Range 0 with the driver at 3 uA needed 3.35 pF at y and lost 13 % of the ripple in the
  follower. Cause: the driver's pole on the 5 pF gate line. Fix: the driver's bias follows the
  range like every other current of option (a); 1.85 pF, 5.9 %.
- With the driver's NMOS bodies at avss, y reached 2.61 V in range 0 at ss_cold with sw at
  1.8 V; the I_B source kept 0.15 V and the loop gain fell to 1.6 dB. Fix: isolated p-wells;
  y 2.36 V, 0.35 V left (by-hand op), loop gain 31 dB.
- The code search first read the current of both strings through one ammeter and chose code 58.
  Fix: R1_eff from the reference string's own source.
- Both strings first shared one isolated well, doubling its junction load. Fix: a well each.
- Not fixed, outside these files: the sinks' delay and the string's RC (judgement below).

## Judgement

Option (a) fails its critical case on both of its named risks. The copy needs 2.7 us to settle
against 50 ns, and string A alone needs as long: four sub-strings in series, each with its
72-switch selector, give four times the resistance and four times the capacitance. The ripple
loses 42.5 % at ss_cold and 53 to 74 % at the other corners, of which the string alone is 33 to
61 %; moving the heads to sw's end only brings 33 % to 25 %. At a quarter of the current, the
60u/16u sinks delay their current by 63 ns, so no gate-line driver brings the loop above about
1 MHz. In range 0 at tank 1 the same follower loses 11 to 16 %. Not run: mismatch, range
switches, the vo side, a real power stage, non-quasi-static models (a 16 um channel at 1 uA is
slower than the quasi-static model shows).
