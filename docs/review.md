# Design review

The plan was reviewed twice before the first circuit existed. Each case below names the test or
run that answers it and the latest result. Results marked "first cut, tt" come from
`signoff sim signoff/nanosense.toml BENCH --corner tt` on the schematic; the CI run's figures at
every corner are in the README's table. "Clean-clone CI run" is the run of commit 8015eb0 (the
same figures as that of e882dd3 wherever the circuit and bench are unchanged).

| case | severity | fix or reason for none | test or run | latest result |
|---|---|---|---|---|
| R1. String C on vc sets K = 2 or latches | high | string C hangs on vsense, the buffer output; vc sees only mirror outputs | dc bench (gain); tau bench | dc gain 3.989 to 3.999 and tau error 1.91 to 2.07 % over the three corners and both ranges (clean-clone CI run, schematic) |
| R2. 20 cycles can't reach steady state | high | the ripple deck starts from a DC operating point at i_L's starting value (the current source's DC value is that value, so the deck's own op reads vc with it) and, in range 1, iout at the top of its swing; it corrects the cycle-mean by its residual slope (settle_pct); the code is searched for the tank's own L/R_ESR at the corner's temperature | ripple bench, settle_pct | the tank starts periodic: one period from the starting state sets the duty so that the mean of v_L over a cycle is zero (tank_drift_pct 0.15 to 0.33 % per 5 us, mean i_L 1.001 to 1.007 A); settle_pct tank 1 -0.32, -0.73, -0.23 and tank 2 -1.36, -1.80, -0.52 at tt, ss_cold and ff_hot, so every gain is printed (clean-clone CI run, schematic); before that step the tank's own drift read as 2.54 % at ss_cold tank 2 (docs/failures.md) |
| R3. Dead time drives sw to -0.8 V | high | power stage with body diodes; I_B*R1 = 2.25 V covers sw down to -1.35 V at X = 0.9 V; a 1 pF bypass across each level shifter lets the follower recover from the dead-time edges; string A's selector in an isolated well (case 2.3) | ripple bench; selector bench; stress case (make stress: ripple deck at code 63, tank 1, 10 ns dead time) | make stress on 1319888 (docs/stress.md, schematic): gain 4.094 at ss_cold and 4.066 at ff_hot; string A's group-0 taps reach -0.555 and -0.635 V; at ss_cold the well stands 0.165 V above one tap, forward though far below conduction: open, in signoff/pending (stress_r3_junction) |
| R4. I_B*R1 of 2 to 9.5 V makes an offset the trim can't follow | high | replica string: I_B = 10 I_rep = 2.5 V(xr)/R1, constant over code and corner; every device that carries I_B on an rhigh ladder that tracks R1 | offset and trim benches at code 63, both ranges; trim_codes at codes 13 and 0; term run (make offset-terms) | offset_raw mean +- 3 sigma -22.2 to 20.1 mV at tt, 30 samples; offset_trimmed -2.67 to 1.75 mV over the corners, none of 240 values outside +-4 mV (clean-clone CI run, schematic); every term's residual after the trim at most 0.21 mV (term run, docs/offset.md) |
| R5. Range 1 strings too slow | medium | gm1's strings never change with range; range 1 divides both outputs by four in the copy mirrors | ripple row at tank 2 on the extracted core | core not drawn; strings are one segment per tap step, not the eight that the fix asks for |
| R6. Start-up row failed its 100 us ramp | medium | row judges 1 us and 10 us ramps (startup bench); 100 us and 1 ms ramps print t_slow_us in a record outside CI (startup_slow, make slow-ramps), because a simulator stop on a slow ramp voided the row's own figures | startup and startup_slow benches | see README table; the slow ramps stop at ss_cold and ff_hot (docs/failures.md), listed in signoff/pending |
| R7. Bias spread unbounded | medium | the beta multiplier is rhigh alone, as the specification names it (spread 3.8, ff_hot over ss_cold); the core's cascode gate on two diodes and 24 um of rhigh, whose Vgs falls as I·R rises; headroom printed | dc bench prints m2_vds, m3_vds and cascode_vds; headroom bench; make crossings | the README's table from the clean-clone CI run; B's cascode at tank 2 is 0.022 V at ss_cold (signoff sim, schematic), under R9's 0.25 V, in signoff/pending (review_r9_cascode), and it leaves B's and C's copy cascodes in triode under iout in range 1 at ss_cold, where flatness reads 16.65 % (docs/failures.md) |
| R8. Supply current depends on code | medium | idd at code 0 and at the 20 us code | idd bench | 192.3 uA (code 0) and 139.0 uA (code 13) in both ranges, as range 1 keeps every current (clean-clone CI run, tt) |
| 2.1 Trim chosen at code 63 only | high | the project's own row offset_trimmed_codes judges each sample's trim, chosen at code 63, at code 13 (the 20 us and 80 us targets at tt) and at code 0, in both ranges; the circuit's fix is case 2's | trim_codes bench (`python3 benches/trim.py codes`), 20 samples at tt | held: -26.2 to 13.9 mV, 54 of 80 values outside +-4 mV (clean-clone CI run, schematic): the ladders draw other taps at codes 13 and 0; open, in signoff/pending |
| 2.2 Fixed degeneration over a 12:1 bias range | high | rhigh ladders stepped by code[5:3] under every device that carries I_B, so the drop steps with the bias | offset bench; term run; ripple bench | offset_raw sigma 6.4 to 7.1 mV at code 63, tt (clean-clone CI run); ladders' ratio 4.3 mV and MOS thresholds 4.1 mV sigma raw, their residuals after the trim 0.11 and 0.16 mV at most (term run); ripple in the README's table |
| 2.3 No kit switch meets the selector's off-state rule | high | string A's switches in a p-well isolated by the kit's isolbox, held at wl, the lower of sw and avss; their gate lines swing between avdd and wl through cross-coupled shifters, so an unselected switch has Vgs <= 0 and reverse-biased junctions | selector bench (row selector_leak): sw from 1.1 down to -1.0 V at codes 63 and 48, departure of string A's current from its line, at the input | fixed: 0.39 to 2.18 mV over the three corners against 5 mV, where the same bench on the earlier selector read 1366 and 3659 mV at tt (signoff sim and the clean-clone CI run, schematic); tank 2's switching gain at tt is then 3.931 |
| 2.4 Range 1 divider adds an offset that range 0's trim can't remove | high | range 1 by ns_div after the subtraction: every matched current path is the same in both ranges | term run, R1 against R0; trim bench, range 1 | 0.23 mV sigma between the ranges, the buffer's offset passed by the divider (term run); offset_trimmed in range 1 within +-4 mV at every corner (clean-clone CI run) |
| R9. A fixed 0.5 V degeneration floor runs out of headroom at ff_hot | high | degeneration as a window: rhigh ladders stepped by code[5:3], 0.25 V at the top code of each group under the sinks and copies, so the drop does not move with process or temperature; cascode gates set for 1.4 I_B at ff_hot | headroom bench (own row headroom_vds): least Vds of the gm1 sinks, copies and copy cascodes at sw = 1.8 V, 1.5 V rail, code 63 and each group's lowest code; dc bench: B's output cascode at tank 2 | headroom_vds 0.279 V at ff_hot, 0.335 V at tt (clean-clone CI run); 0.298 V at ff_hot with AVDD 3.0 V (signoff sim, before the last cascode change); B's output cascode at tank 2 only 0.062 V at ss_cold and 0.24 V at ff_hot: open, in signoff/pending (review_r9_cascode) |
| R10. Rotating the copy units holds one unit in every DC bench | high | rotation dropped as a way of building range 1 | none needed | no rotation; range 1 is ns_div after the subtraction, 0.23 mV sigma between the ranges in the term run (docs/offset.md) |
| R11. Range 1 at a quarter of the current is too slow for tank 2 | high | gate lines driven by class-AB stages; range 1 chosen by its critical case: (a) and (c) failed theirs, so range 1 is a passive R/C divider by four after the subtraction (ns_div), which keeps every current at its range-0 value and has no N/P crossover | option (a)'s deck (make range-option-a), option (c)'s decks (make range-option-c); ripple and tau benches in range 1 | (a): 2.71 us settling against 50 ns, 42.5 % ripple loss at ss_cold; (c): switching mean shifted by 18 to 21 % sigma by the divider alone; ns_div: tank 2 in the README's table, range 1's tau error 1.94 to 2.07 % (clean-clone CI run); its split at 1 MHz about 10 % above a quarter makes up the core's loss at tank 2 (docs/offset.md) |
| R12. Supply current at code 0 has no room with gm2 at a quarter | medium | gm2 at a tenth of gm1's bias | idd bench, tt, codes 0 and 13, both ranges | 192.3 uA at code 0 and 139.0 uA at code 13 (clean-clone CI run, tt), within 200 uA |
| R13. The taper leaves string A's tail too small to match | high | at least 1,050 um2 of rhigh beyond the head at code 63: the tail is 1.5u wide, 1,300 um2 | term run, strings A and B; offset_trimmed at both rails | strings A and B 0.45 mV sigma raw, 0.04 mV after the trim (term run on the landed core); offset_trimmed within +-4 mV at both rails (clean-clone CI run) |
| R14. Ripple tracking fails in range 0 above the shortest codes | high | the lag is measured and split into its parts first (`make lag`, docs/lag.md): string A's off selector switches, the buffer and the output mirror lead at code 48; gm1's selector switches cut to one finger, the mirror's source bypass five times larger, and a lead capacitor from sw into iout stepped with code[5:3] | tau bench rows flatness and lag_ns (six inductors, every corner); make ripple-codes | clean-clone CI run of 0d7b35b: ripple 0.23 to 4.37 % at both tanks and every corner; lag_ns -6.67 to 7.42 ns for the six inductors; flatness met in range 0 (at most 4.85 %) and missed in range 1 (5.17 to 6.90 %, signoff/pending); `make ripple-codes` on the present core in docs/ripple-codes.md |
| R15. Range 1's divider hides the core's lag with a doublet | high | ns_div compensated exactly: R_a's body at vc, R_b three strands of R_a's own, C_b set in the circuit; its split is 0.2394 at 100 Hz and at 1 MHz within 0.1 % at tt, ss_cold and ff_hot (AC with the core and the 40 pF node in place, schematic) | flatness in range 1; the split by AC | the split is flat; range 1 still reads 4 to 11 % high at 1 MHz from a feedback through B's copy cascode that only range 1's moving iout closes (docs/failures.md), listed under flatness |
| R16. Codes 0 and 63 do not bound the raw offset | high | the lock judges offset_raw at codes 0, 31 and 63; the ladders taper so that every group's ratio sigma is at most group 7's | offset bench at codes 0, 31 and 63; term run at code 0 and each group's top code | sigma 4.54, 6.87 and 6.88 mV at codes 0, 31 and 63 (signoff sim, tt, 30 samples, on the tapered ladders before the lag changes); the CI run's figures in the README |
| R17. One trim chosen at code 63 can't hold at another code | high | the trim is chosen at the code in use (offset_trimmed at codes 0 and 63); offset_trimmed_codes stays as a listed miss | trim bench at codes 0 and 63; trim_codes | code 0: -1.07 to 1.04 mV, code 63: -2.32 to 1.05 mV (signoff sim, tt, 20 samples, tapered ladders); offset_trimmed_codes open |
| R18. A lead into X cuts the follower off at each edge | high | the lead enters iout, where the core's current goes; an unselected group's capacitor is held at avss | lag_ns row; ripple-codes at each range's ends and middle | lag_ns -6.67 to 7.42 ns at every corner (clean-clone CI run of 0d7b35b, schematic); groups 6 and 7 lead through a series rhigh, so the lead also restores magnitude |
| R19. String A's selector runs at 4.6 V | high | gate lines from a 2.45 V rail with every string on it and a well per group: built on its own branch, held back because the start-up bench then stops at ss_cold | devv bench, row device_voltage (ff_hot, codes 0 and 63) | 4.60 V on the landed circuit, 3.602 V on the held one (signoff sim, schematic): open, in signoff/pending (device_voltage, selector_stress) |
| R20. CI grows past 45 minutes with the offset rows at two codes | medium | the headroom deck runs one code a run, so no single SPARSE deck trails the run; operating-point guesses per code group | the clean-clone CI run's time | clean-clone CI run of 0d7b35b: 32 min 53 s on 8 cores, under the 45-minute bound, 3 min over the 30-minute aim (signoff/pending, ci_time); operating-point guesses now cover the decoders' nodes (18 Newton iterations against 84) |
| R22. The lag budget stopped at vc, but the ripple row reads vsense | high | the lag is read at vsense; the lead carries the buffer's 13 ns | lag_ns row, read at vsense | lag_ns at vsense -6.67 to 7.42 ns (clean-clone CI run of 0d7b35b); ns_buf runs on an rhigh multiplier of its own, so its lag follows the lead at every corner |
| R21. Only the buffer's loop is shown | medium | ns_vref's loop and each follower's loop opened at a port pair that the top ties to one net (ns_vref's vga and vgr, ns_core's la and ma), by Tian's probe in a copy of the top (benches/open.inc), checked against the stab bench on the buffer (74.66 against 74.42 deg, tt); the start-up bench also times vga and vsense | loops bench at codes 0 and 63 (rows vref_pm, gm1_follower_pm, gm2_follower_pm); startup bench (rows ref_startup, vsense_startup) | clean-clone CI run of 0d7b35b, schematic: ns_vref 75.1 to 83.0 deg; gm2's followers 60.5 to 90.3 deg; gm1's 45.1 to 74.3 deg, under 60 at code 0 with 2 pF (4 pF holds 73 deg but tank 2's switching run then drifts past the ripple deck's bound, docs/failures.md); vga within 1 % 3.3 to 18.8 us, vsense within 2 mV 77.4 to 200.6 us |
| R23. Code held from 27 C; trim set by the vgb step | medium | README: code chosen at the temperature of use, trim from two measured codes, ripple tanks' coefficients named | README | hand figures from the kit's rhigh coefficients |
| Crossings of the specification's ranges | medium | each block's shortest bench at slow MOS, -40 C, 3.6 V; fast MOS, 85 C, 3.0 V; and the passives' corners against the other MOS corner | make crossings (records/crossings.toml, docs/crossings.md) | on 1319888: 19 misses, of which headroom at two crossings and the dc deck's operating point are met on the merged circuit (docs/failures.md); left: gm1's followers under 60 deg, start-up at slow MOS with fast passives, -40 C: open, in signoff/pending |
