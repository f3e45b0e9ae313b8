# Design review

The plan was reviewed twice before the first circuit existed. Each case below names the test or
run that answers it and the latest result. Results marked "first cut, tt" come from
`signoff sim signoff/nanosense.toml BENCH --corner tt` on the schematic; the CI run's figures at
every corner are in the README's table.

| case | severity | fix or reason for none | test or run | latest result |
|---|---|---|---|---|
| R1. String C on vc sets K = 2 or latches | high | string C hangs on vsense, the buffer output; vc sees only mirror outputs | dc bench (gain); tau bench | dc gain 3.941 to 4.034 and tau error 1.89 to 1.98 % over the three corners and both ranges (clean-clone CI run, schematic) |
| R2. 20 cycles can't reach steady state | high | the ripple deck starts from a DC operating point at i_L's starting value and corrects the cycle-mean by its residual slope (settle_pct); the code is searched for the tank's own L/R_ESR at the corner's temperature | ripple bench, settle_pct | tank 1: settle_pct -0.06, -0.03 and -0.11 at tt, ss_cold and ff_hot; tank 2: -1.78, -4.44 and -1.40, so at ss_cold tank 2 the gain is not printed (clean-clone CI run, schematic) |
| R3. Dead time drives sw to -0.8 V | high | power stage with body diodes; I_B*R1 = 2.25 V covers sw down to -1.35 V at X = 0.9 V; a 1 pF bypass across each level shifter lets the follower recover from the dead-time edges; string A's selector in an isolated well (case 2.3) | ripple bench; selector bench; stress case not built | at tt, tank 2, sw reaches -0.99 V in the falling dead time and xa moves by 45 mV for about 20 ns (traced run of the ripple deck); stress case pending |
| R4. I_B*R1 of 2 to 9.5 V makes an offset the trim can't follow | high | replica string: I_B = 10 I_rep = 2.5 V(xr)/R1, constant over code and corner | offset and trim benches at code 63, both ranges; trim_codes at codes 13 and 0 | offset_raw mean +- 3 sigma -265.4 to 296.9 mV at tt, 30 samples; offset_trimmed -103.5 to 240.6 mV over the corners (clean-clone CI run; mirror mismatch at low current, see failures), pending |
| R5. Range 1 strings too slow | medium | gm1's strings never change with range; range 1 divides both outputs by four in the copy mirrors | ripple row at tank 2 on the extracted core | core not drawn; strings are one segment per tap step, not the eight that the fix asks for |
| R6. Start-up row failed its 100 us ramp | medium | row judges 1 us and 10 us ramps (startup bench); 100 us and 1 ms ramps print t_slow_us in a record outside CI (startup_slow, make slow-ramps), because a simulator stop on a slow ramp voided the row's own figures | startup and startup_slow benches | see README table; the slow ramps stop at ss_cold and ff_hot (docs/failures.md), listed in signoff/pending |
| R7. Bias spread unbounded | medium | bias spread 2.2 (ff_hot over ss_cold) with an rhigh and rppd resistor; headroom printed | dc bench prints m2_vds, m3_vds and cascode_vds | at tt 0.73 to 0.90 V, 0.45 to 0.60 V and 0.35 to 0.55 V |
| R8. Supply current depends on code | medium | idd at code 0 and at the 20 us code | idd bench | 186.4 uA (code 0) and 133.2 uA (code 13) in range 0, 131.8 and 99.8 uA in range 1 (clean-clone CI run, tt) |
| 2.1 Trim chosen at code 63 only | high | the project's own row offset_trimmed_codes judges each sample's trim, chosen at code 63, at code 13 (the 20 us and 80 us targets at tt) and at code 0, in both ranges; the circuit's fix is case 2's | trim_codes bench (`python3 benches/trim.py codes`), 20 samples at tt | held: -42.0 to 45.9 mV, 65 of 80 values outside +-4 mV (clean-clone CI run, schematic); 12 of 20 samples are beyond the trim's span; open, in signoff/pending |
| 2.2 Fixed degeneration over a 12:1 bias range | high | not fixed; the raw offset shows it, and so does tank 2's ripple at long codes | offset bench; ripple bench, tank 2 | held: offset_raw sigma 57 to 94 mV at code 63, tt; tank 2 ripple error 11.3 to 16.2 % with string A's follower settling about 200 ns after each falling edge (clean-clone CI run and a traced tt run, schematic); open, in signoff/pending |
| 2.3 No kit switch meets the selector's off-state rule | high | string A's switches in a p-well isolated by the kit's isolbox, held at wl, the lower of sw and avss; their gate lines swing between avdd and wl through cross-coupled shifters, so an unselected switch has Vgs <= 0 and reverse-biased junctions | selector bench (row selector_leak): sw from 1.1 down to -1.0 V at codes 63 and 48, departure of string A's current from its line, at the input | fixed: 0.42 to 1.85 mV over the three corners against 5 mV, where the same bench on the earlier selector read 1366 and 3659 mV at tt (signoff sim and the clean-clone CI run, schematic); tank 2's switching gain at tt is then 3.927 |
| 2.4 Range 1 divider adds an offset that range 0's trim can't remove | high | not fixed: range 1 drops three of four copy units | trim bench, range 1 | held: after the trim, 46 of 120 values lie within +-4 mV in range 0 and 10 of 120 in range 1 (20 samples, both rails, all corners, clean-clone CI run); one tt sample trims to -0.5 mV in range 0 and reads -53 mV in range 1; open, in signoff/pending |
| R9. A fixed 0.5 V degeneration floor runs out of headroom at ff_hot | high | degeneration as a window: rhigh ladders stepped by code[5:3], 0.25 V at the top code of each group under the sinks and copies, so the drop does not move with process or temperature | headroom bench of attempt 1 (commit c33a3f3): least Vds of the gm1 sinks, copies and copy cascodes at sw = 1.8 V, 1.5 V rail, code 63 and each group's lowest code; the landed circuit's dc bench prints its Vds at its own conditions only | attempt 1: 0.254 V at tt, 0.246 V at ss_cold, 0.024 V at ff_hot (signoff sim, schematic); taken back with the redesign; open, in signoff/pending |
| R10. Rotating the copy units holds one unit in every DC bench | high | rotation dropped as a way of building range 1 | none needed | no rotation in any design; the landed range 1 drops three of four units, 75 mV sigma between the ranges in the term run (docs/offset.md); open |
| R11. Range 1 at a quarter of the current is too slow for tank 2 | high | gate lines driven by class-AB stages; range 1's way of dividing by four chosen by its critical case | option (a)'s deck (make range-option-a) and option (c)'s decks (make range-option-c); attempt 1's passive divider on the ripple bench | (a): 2.71 us settling against 50 ns, 42.5 % ripple loss at ss_cold; (c): switching mean shifted by 18 to 21 % sigma by the divider alone; attempt 1's divider: 0.23 mV between the ranges, but range 1's code 0 at 87 us at ss_cold and tank 2's run drifting by −6.9 % at tt; open (docs/offset.md) |
| R12. Supply current at code 0 has no room with gm2 at a quarter | medium | gm2 at a tenth of gm1's bias | idd bench, tt, codes 0 and 13, both ranges | held in the landed circuit (first cut: 186.4 uA at code 0, clean-clone CI run); attempt 1 read 189.8 uA with its compensation |
| R13. The taper leaves string A's tail too small to match | high | at least 1,050 um2 of rhigh beyond the head at code 63 | term run, strings A and B; offset_trimmed at both rails | landed circuit: 123 um2 of tail, strings A and B 1.5 mV raw in the term run; attempt 1's 1.5u tail (1,300 um2) gave 0.45 mV; open, in signoff/pending |
