# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix or its
status. Figures are from the schematic at tt unless an entry says otherwise.

## The follower's M1 would leave saturation at low current

Found by hand analysis before the first simulation. With the follower node X held at 0.9 V, M1's
drain (node y) sits at M2's gate voltage, which at a code-63 bias of under 1 uA per unit is about
0.75 V, below X. M1 then works in triode and X is no longer held. Fix: an NMOS source follower
between y and the mirror gate line g lifts y by one Vgs (y is 1.4 to 1.9 V), so M1 keeps over
0.4 V of drain-source voltage at every code.

## Operating points fell back to gmin stepping

Every whole-sensor operating point failed plain Newton iteration and took 2,500 gmin-stepping
iterations (about 20 s). The filter loop, the followers, the bias start-up and the trim
reference's amplifier have no DC path that Newton finds from zero, and the decoders' lines only
settle once their inputs have. Fix: scripts/gen_nodeset.py writes benches/nodeset.inc from six
solved operating points (codes 0, 32 and 63 in both ranges), as parabolas in the code, with the
decoder lines set from the pins; with itl1=500 an operating point then converges in about 90
iterations at any code. A full evaluation of the 1,400 devices still costs 50 to 100 ms, so one
operating point takes 8 to 14 s, and that sets the length of CI. A mismatch sample misses the
guesses by more than Newton can bridge and goes to gmin stepping anyway; with 500 iterations
allowed first, one such operating point took 285 s against 115 s with 100 (offset bench, tt,
sample 1, on a loaded machine), so the limit is now 150, above the 90 that a nominal point needs.

## Raw offset far above its limit

offset_raw at tt: 3 sigma of 250 to 300 mV against 25 mV (30 samples, code 63). Cause: at code 63
each follower carries 2.5 uA, a mirror unit 0.6 uA, and the 20k degeneration drops only 12 mV, so
the mirrors work undegenerated in weak inversion and a 1 mV threshold mismatch moves the copied
I_B by about 3 %. The follower bias is I_B*R1 = 2.25 V referred to the input, so each pair adds
about 50 mV of sigma. Not fixed in the first cut. The fix is the one of the second design
review: degeneration that follows the code in coarse steps (code[5:3]), so that its drop stays
near 0.2 V, with larger mirror devices.

## Ripple deck had no AC source

The first ripple run measured no time constant: the code search ran an AC analysis with no AC
source in the deck. Fix: the current source that holds i_L in the operating point also carries
the AC excitation, which reaches the sensor through the tank.

## Power stage stopped with 'timestep too small'

The bench's power stage (kit hv MOS of 30 and 80 mm) stopped at the first edges: with 1,000 and
2,000 fingers, and with i_L released in 1 ns while both switches are off, ngspice failed at node
sw. Fix: 100 and 200 fingers, and a 3 ns release inside the first dead time.

## Tank 2 gain drifts during the switching run

Ripple bench at tt, tank 2 (8 uH, 25 mOhm, range 1, code 48): the cycle-mean of vsense moves by
3 mV over 20 cycles while i_L is steady, so the settling check (settle_pct 27.6) refuses to print
a switching gain. With the level-shift bypass below, settle_pct falls to 2.5, still above the
deck's 2, and the ripple error to 13.4 %. The mean error current into the 40 pF node is about 8 nA, against a signal
current of 13 nA (25 mV over 4*R1 of 480 kOhm).

A DC sweep of sw with vc and vsense held (core alone, ideal references, tt) finds the cause. From
0 to 1.8 V gm1's output is linear within 0.4 nA. Below -0.6 V it jumps: 132 nA off the line at
-0.7 V and 324 nA at -0.8 V, then stays clamped. At code 48 the head is a sixth of R1, so with sw
at -0.8 V the low taps fall to -0.5 V, and the unselected NMOS tap switches, gate and bulk at
avss, turn on and forward-bias their junctions. This is the second review's case 3, and the
bench's power stage takes sw to -1.5 V in each dead time. At code 12 (tank 1) the head is most
of R1 and the taps stay above avss; there the sweep is linear within 0.1 % of the 100 mV signal
down to -0.4 V, 3 % at -1.0 V, and the follower runs out of bias at -1.5 V. Open; the fix needs
selectors whose off state holds below avss.

## Level shifter too slow for the falling edges

A transient of gm1 alone (ideal references, vc and vsense held, tt, code 12, range 0) with sw
stepping between 0 and 1.8 V and dipping to -1.0 V for 3 ns in each dead time gave a cycle-mean
output current 334 nA off its static value, 40 % of the 838 nA that 100 mV of signal makes. The
level shifter's source follower pulls the mirror gate line g down with its 2 uA sink only, about
0.15 V/us on 300 fF, so after each falling edge M2 goes on sinking for microseconds. Fix: 1 pF of
cap_cmim from y to g in each follower, which carries the edge at once; the same transient is
then 2 nA (0.3 %) off.

## Tank 1 switching run stopped

Ripple bench at tt, tank 1: the transient stopped at 15.3 us with 'timestep too small' at the
range pin's node, near a high-side turn-on. Fix: the deck allows 50 iterations a time point
(itl4). With it, and with the level-shift bypass, tank 1 at tt runs its 20 cycles: switching
gain 4.007, settle_pct 0.013, ripple error 1.5 % (signoff sim, ripple bench, tt).

## Start-up bench stalled at its first time point

With uic, the start-up deck stopped at its initial time point ('timestep too small', node rng).
It included the operating-point guesses, which have no place in a run from zero. Fix: the
start-up deck leaves them out. The 1 pF of pad and wire added to every static pin at the same
time did not help by itself.

## Beta multiplier spread with rhigh alone

ns_bias with an rhigh resistor gave an output-current ratio ff_hot/ss_cold of 3.8, against the
2.5 of the budget: rhigh's corner spread and its -2300 ppm/C add to the rise of kT/q. Fix in the
first cut: a quarter of the resistor is rhigh and the rest rppd, ratio 2.2. This departed from
the specification's rhigh beta multiplier; the resistor is rhigh alone again, and the blocks
that it feeds take the spread (section "The bias on rhigh alone").

## Trim step against trim span

The plan asks for a step of at most 1.0 mV and a span of at least +-30 mV, and the 64 codes run
from -32 to +31 steps, so the step must lie between 0.968 and 1.0 mV. The first aim of 0.9 mV
could not meet the span; the step is 0.985 mV at tt (0.976 at ss_cold, 0.994 at ff_hot, from
the block's own test run, not from a CI run).

## One slow-corner operating point failed outright

In the clean-clone CI run, the trim bench's check at ss_cold, 1.5 V rail, sample 3 (trim code 0)
found no operating point at all: gmin stepping, source stepping and the transient fallback all
stopped ('timestep too small', node c5). That run gave no figure, so offset_trimmed counts it as
failed. The operating-point guesses then held tt's solutions only; they now carry the slow and
fast corners too, and this case has not been run again.

## Unselected switches of string A conducted in the dead time

A DC sweep of sw with vc held (core alone, code 48, range 1) showed gm1's output jumping by
0.13 uA at sw = -0.7 V and clamping below -0.8 V. The taps of string A between sw and the
selected tap follow sw below avss, and an NMOS switch with gate and bulk at avss then has a
positive Vgs and a forward-biased junction. Tank 2's switching run failed with it (settle_pct
2.5, ripple error 13.4 %). Fix: string A's switches sit in a p-well isolated by the kit's
isolbox and held at wl, the lower of sw and avss (two NMOS and a 200k rhigh), and their gate
lines come from sixteen cross-coupled shifters that swing between avdd and wl. The selector
bench (sw from 1.1 down to -1.0 V, codes 63 and 48) then departs from its line by 0.46 and
0.70 mV at the input at tt (signoff sim, selector bench, schematic); most of that is the
follower's own drift.

## Code search of the switching run lost a vector

Ripple bench, tank 1 at tt, in a clean-clone CI run: 'vector next is not available' after the
successive-approximation search, which voided the run. A vector made by `let` after an analysis
belongs to that analysis's plot and is gone after the next `reset`; only vectors made before
the first analysis (in the const plot) outlast it. The search's last step compared a code made
in one plot with a time constant made in the next. Fix: the deck makes code_next and tau_next
before its first analysis, and avoids the name next.

## Start-up runs stopped on the slower ramps

In a clean-clone CI run the start-up bench gave no figure at two of its three corners: at
ss_cold the 100 us ramp stopped at 59.9 us with 'timestep too small' at the range pin. With
string A's isolated well added, the 10 us and 1 ms ramps stopped the same way at every corner,
on the isolbox's diodes or the range pin, each time with AVDD between 0.4 and 1 V, and a run
without the isolbox stopped too (1 ms ramp at tt, 119 us). More Newton iterations, trapezoidal
integration, a 10 ns step limit, rshunt and a looser reltol each moved the stop or left it.
Backward Euler (maxord=1) with abstol 0.1 nA and vntol 10 uV ran the 1 ms ramp at tt to its
end, but at ss_cold and ff_hot the 1 ms ramp still stopped at 190 and 243 us, and a stop in any
ramp voided the figures of the short ramps that the row judges. Fix: the start-up bench runs
the 1 us and 10 us ramps that the row judges, by backward Euler; the 100 us and 1 ms ramps are
a record outside CI (startup_slow, `make slow-ramps`), listed in signoff/pending until they run
at every corner.

## Switching runs fitted the tank's time constant at 27 C

Ripple bench at ss_cold and ff_hot, tank 1: ripple errors of +26 % and -19 %, with a smooth
triangle whose slopes were both off by the same ratio. The code search aimed at L/R_ESR at
27 C, while the tank's ESR (+3900 ppm/C) and L (+500 ppm/C) follow the corner's temperature:
L/R_ESR is 26.2 us at -40 C and 16.8 us at 85 C for tank 1's 20 us. Fix: the deck measures the
tank's own -45 degree point at the corner and searches for the code of that time constant; the
settling correction uses it too.

## The ripple deck's code search stayed at code 0

Ripple bench at ss_cold and ff_hot, after the fix above: every search printed code_found = 0,
and tank 2 at ff_hot then read a ripple error of 758 % with the cycle-mean moving by 20 %. The
search's trial code was made by `let` inside the loop, after the tank's AC run, so it belonged to
that run's plot and was gone after the next `reset`: each later step stopped with 'RHS trial
invalid' and kept code 0. Fix: trial is made before the first analysis with the search's other
vectors. The next run found codes 13, 8 and 22 for tank 1 and 48, 43 and 57 for tank 2 at tt,
ss_cold and ff_hot (signoff sim, schematic).

## CI ran past its two hours

The clean-clone CI run on the commit that added string A's isolated well did not finish within
7200 s, and the next one, on a local clean clone, failed after 67 minutes: the tau bench at tt
stopped at its 30-minute limit after 43 and 50 of its 64 codes. At tt every operating point,
nominal or mismatch, failed Newton from the guesses of nodeset.inc and went to dynamic gmin
stepping (about 2,900 iterations, 25 to 80 s a point), while at ss_cold and ff_hot Newton
converged. The guesses matched the solution at tt to 0.1 mV; what they left out were the 16
cross-coupled shifters that drive string A's gate lines. Each is a latch, and Newton started
with both of its nodes unset. Fix: scripts/gen_nodeset.py sets each shifter's line and its
complement from the code, as it does the decoder lines. An offset sample at tt then converges by
Newton in 86 iterations (22.6 s against 58.6 s by gmin stepping, same offset to 0.1 uV), and two
tau codes at tt take 24 s against 69 s. Tried on the way and dropped: going straight to gmin
stepping (`noopiter`, about a third faster), KLU (it can't add the nodesets' matrix entries),
spice3 gmin stepping and source stepping (both fail), more DC-sweep iterations for the range
step (slower), and a 101-point DC path that walks the code pins from one code to the next
(slower than gmin stepping at each point). The tau bench keeps a 60-minute limit. The next
clean-clone CI run finished in 50 min 39 s, with tau's runs taking 13 to 18 minutes.

## Attempt 1 of the offset redesign, taken back

The core was redesigned to the architecture's offset rules (commits 2b754db and c33a3f3): rhigh
source ladders stepped by code[5:3] under every device that carries V_B/R1, matched devices of
200 to 960 um2, class-AB gate-line drivers, and range 1 by a compensated passive divider after
the subtraction. At tt it met both offset rows (offset_raw 3 sigma −18.1 to 15.5 mV, 30 samples;
offset_trimmed −1.62 to 1.25 mV, 20 samples; schematic), and the term run put every residual
after the trim at 0.12 mV or less (docs/offset.md). It was taken back before landing because it
broke rows met before: tau in range 1 at ss_cold (9.0 %), tank 2's switching gain at tt (the
cycle-mean drifted by −6.9 % of K·R·I, so no gain was printed) and selector_leak at ff_hot (16 to
60 mV). The steps below were met on the way; the last three are open.

- Followers rang at 2 to 5 MHz at every code (idd bench read 212 uA at code 0, a transient of
  X_A swung 0.18 to 0.45 V). Cause: the 960 um2 sinks and copies put several pF on each gate
  line, and the driver's 1 uA standing current left its pole below the loop's crossover. Fix:
  1 pF at each M1 drain; the supply current at code 0 then read 189.8 uA.
- The DC gain read 6.67 at tt, tank 1. Cause: gm2's copy cascode (2u wide) put the copy into
  triode at 3 uA. Fix: cascodes at the copies' density (8u and 80u).
- The DC gain read 3.74 at the 1.5 V rail, tank 1. Cause: the output mirror's input device,
  40u/10u, ran in strong inversion at the higher codes' current and left its cascode in triode.
  Fix: W/L of 16, then 32, at the same area.
- At ff_hot the offset moved by 3.3 mV per volt of rail. Cause: the PMOS cascode gate sat too
  high at 3.6 V and squeezed the output device to 0.2 V. Fix: 580k instead of 450k under the
  cascode's diode.
- Tank 2's ripple came out at a quarter of K·R·ΔI. Causes: the output mirror's input node, a
  degenerated diode of about 100k at tank 2's code with 2.6 pF of gate, had its pole at 0.4 MHz,
  and the divider's return through the buffer's output impedance cut the ripple further. Fixes:
  10 pF MOS capacitors across the mirror's and the sinks' ladders, 200 um2 for the mirror, the
  return capacitor to avss. AC at 1 MHz, tank 2's code then gave 0.87 of the ideal with 28
  degrees of lag (the first cut: 1.01 and 24 degrees).
- Open: range 1's time constant at code 0, ss_cold, was 87 us, as the core's 1.2 pF at the
  divider's node sits beside its 6 pF return capacitor (4.8 pF gives 75 us by AC).
- Open: tank 2's switching run drifted, as the divider's 8 pF hold the ripple's charge and a run
  that starts from an operating point starts them off their periodic state.
- Open: selector_leak at ff_hot and the headroom row's 0.024 V at ff_hot were not traced.

## Range 1's candidates failed their critical cases

Option (a), every current a quarter with strings four times longer, settles in 2.71 us after a
falling edge against 50 ns at tank 2's code, ss_cold, and loses 42.5 % of the ripple, 33 points
of it in string A's own RC. Option (c), a class-AB divider by four after the subtraction, shifts
tank 2's switching mean by 18 to 21 % sigma from the difference of its N and P halves and its
crossover. Figures, decks and make targets are in docs/offset.md and docs/range-option-a.md.

## Attempt 2 of the offset redesign

Attempt 2 starts from attempt 1's circuit and mends the rows it broke. Each step below was found
on the schematic by a short run before any resizing.

- The ripple deck's switching run started from the zero-current state. Cause: the deck's own
  `op`, which reads vc for the run's `.ic`, took the starting current source's DC value (0), and
  v(xdut.vc) was not in `.save`, so the `.ic` fell back to 0.9 V. Tank 1 then read a settle of
  46.5 % and tank 2 102.8 % at tt, so neither printed a gain. Fix: the source's DC value is the
  starting current, and vc and iout are saved. With that, attempt 1's core read at tt: tank 1
  ripple 12.9 % (gain 3.964), tank 2 18.9 % (gain 3.937). Attempt 1's tank 2 drift of −6.9 %
  was recorded before this fault was found and was not rerun.
- The ripple was lost in two stages, found with zero-volt current probes along string A's path
  at 1 MHz (hand AC deck, tt): the follower's 1 pF at y drew its current out of M1, whose drain
  current is fixed, so M2 lacked it (13 % of the string's current at tank 1, 17 % at tank 2); and
  the output mirror's input node had 0.70 pF of PMOS gate-to-well capacitance, with the body
  effect on top (10 %). Fixes: each follower's capacitor returns into the other gm1 path's copy
  source (a cascode's low-impedance input), so both copies lack the same current and the
  difference carries the string currents; the output mirror devices sit in wells tied to their
  sources, at 160u/1.25u (the same 200 um2). Net current into the output at 1 MHz: 0.900 to
  0.987 of the ideal at tank 1, 0.797 to 0.955 at tank 2. Returning the capacitors to X instead
  made every gm1 follower oscillate at about 14 MHz in the switching run.
- selector_leak read 59.7 mV at ff_hot, code 63. Cause: with sw at −1.0 V, M2 sinks about a fifth
  of I_B and its gate line sat at 0.46 V, under a PMOS threshold, so the class-AB driver's PMOS
  half turned off, the shift from y to the line fell, M1 went into triode with 27 mV of Vds and X
  fell by 62 mV. Fix: 2 uA sinks on gm1's gate lines keep the NMOS half on (X then falls by 3 mV;
  a 1 uA sink left 5.1 mV). They are the last instances of ns_core, so every other device keeps
  its mismatch draw (see the last item).
- headroom_vds read 0.024 V at ff_hot, codes 0 and 8. Cause: the PMOS cascode gate sat 1.85 V
  under AVDD, and the mirror needs 0.64 V of degeneration, 1.16 V of cascode Vsg and its own
  saturation voltage under it, so the mirror's diode went into triode and pulled pin, path A's
  NMOS cascode and copy down with it. Fixes: 740k instead of 580k under the PMOS cascode's diode,
  cascodes 160u wide; the NMOS cascode gate from 125u of rhigh, cascodes 200u wide.
  Open: a fixed NMOS cascode gate trades the copies' Vds at code 0 (1.4 I_B) against B's
  cascode at tank 2's code, where iout sits near 0.95 V: the dc bench prints B's cascode at
  0.235 V at ff_hot, tank 2, under the 0.25 V rule. A gate that follows the copy's ladder would
  hold both.
- Range 1's divider at a 12 us time constant (12 and 4 MOhm, 1 pF and 2.57 pF, split trimmed to
  0.250 at 1 MHz) was tried to keep its pole-zero pair far from range 1's band. It failed twice:
  the operating point at ss_cold, code 63, range 1 found no solution from nothing (gmin and source
  stepping failed; the 24 and 8 MOhm divider solves there in 74 s), and with an exact quarter at
  1 MHz tank 2 lost 14.4 % of its ripple at tt (settle −1.95 %). With its split at 0.275 it read
  6.2 %. Fix: the divider stays at 24 and 8 MOhm, 2 and 4.8 pF, and the ripple deck's start of
  iout is again the one for that divider (a start scaled by the core's AC height at 1 MHz was
  written for the 12 us divider and went with it). Its split at 1 MHz sits about
  10 % above a quarter, and that lead makes up the core's own loss at tank 2 (5.6 % at tt,
  0.05 % at ss_cold, 4.0 % at ff_hot in the clean-clone CI run); range 1's time constant at code
  0, ss_cold, reads 76.1 us (AC), and the tau row 1.94 to 2.07 % in range 1.
- A mismatch sample moved by several mV when devices were added in the middle of ns_core. Cause:
  the kit's mismatch models draw in instance order, so a new instance shifts every later
  device's draw. Fix: new instances go at the end of the cell; the same 10 seeds then match the
  previous circuit within 0.26 mV.
- scripts/gen_nodeset.py ran its ngspice solves on several threads each. Fix: one thread a solve.
- Tank 1's ripple at ff_hot rose from 6.6 % to 10.8 % when the hot corner's changes were merged
  with the ripple path's. Cause: the PMOS cascode on the mirror's input, widened to 160u for
  headroom, put its drain capacitance on pin. Fix: both mirror cascodes back at 40u, alike (8.3 %
  by the same run, 7.9 % in the CI run); the headroom row stays at 0.28 V, as the lower cascode
  gate carries it.
- At ss_cold, tank 2's switching run moved by 2.54 % per time constant, so no gain was printed
  (sense row). Traced to the bench, not the core: see "Switching runs started with the tank off
  its own steady state" below.
- The clean-clone CI run of commit e882dd3 ended SIGNOFF FAIL: its figures met offset_raw,
  offset_trimmed and ripple, and signoff fails a pending row under which nothing fails. Fix: the
  three rows are removed. It took 76 min, against the 50-minute bound (signoff/pending, ci_time).
  CI was not run again on that list at the time; the landing check of 17659b7 passed (63 min),
  and the clean-clone CI run of 8015eb0 ended SIGNOFF OPEN (below).

## Switching runs started with the tank off its own steady state

The sense row printed no gain at ss_cold, tank 2 (clean-clone CI run of e882dd3): the cycle-mean
of vsense moved by 2.54 % of K*R*I per time constant. Cause, read from that run's log: the
tank's own mean current was moving, not the sensor. The ripple deck's duty is worked out for
1.2 V at 1 A from typical drops; at ss_cold the switches and the ESR (26 % lower at -40 C) give
another mean, so i_L rose by 1.2 % in 5 us (1.047 A in the last window against a start at
1 A), and the sensor, whose code sits about 2 % off the tank's L/R, tracks a moving current with
an error that grows as (tau_L - tau_s)*di/dt. The deck's slope correction then takes that for the
sensor's own settling. Every tank drifted so: its mean current in the last 5 us was 2.5 to 18 %
above 1 A, where the specification's rule is that a transient starts at steady state. Fix: benches/ripple.sp runs one period from its starting
state first; the mean of v_L over that period is L*(i_L(T) - i_L(0))/T exactly, and the duty
moves by it over the sw swing read in the same period. The run then starts periodic: at ss_cold,
tank 2, duty 0.771 to 0.757, mean i_L 1.001 A, the tank's own drift 0.15 % per 5 us (printed as
tank_drift_pct), settle -1.79 % and gain 3.901 (signoff sim, ss_cold, tank 2, schematic). At tt,
tank 2, the settle hardly moved (-1.40 to -1.35 %), so there it is the sensor's own.

## CI took 62 to 76 minutes

The CI runs of attempt 2 took 76 min (clean clone of e882dd3) and 63 min (the landing check of
17659b7) on 8 cores, against the 50-minute bound; the run folders of the first add up to 554 core-minutes, of which
the trim searches are 218, tau 124, ripple 62 and trim_codes 52. Two causes, each found by a
short run:
- The trim bench swept its two search points and its check points with a dc sweep of
  behavioural pin sources. The sweep's first point started from guesses made at another trim
  and every search fell back to gmin stepping (44 to 117 s under CI's load), and the check's later
  points started from the point before, far off at another code (trim_codes: 4 to 6 gmin steps a
  run). Fix: each point is its own operating point from nodeset.inc at its own code, range and
  trim (alterparam, reset, op) with the static pins; the offsets are the same to 0.2 uV
  (samples 1 and 2 at tt).
- Each operating point took 8 to 14 s with ngspice's default linear solver, SPARSE. KLU solves
  the same point in 3.7 s against 9.5 s (the tau deck's operating point at tt, code 0, run by
  hand in a copy of its signoff sim folder, schematic), and the switching run about twice as
  fast (signoff sim: 5 to 6 min a ripple run on KLU at tt, about 12 min on SPARSE at ss_cold,
  tank 2; different tanks, so a rough figure); offsets
  agree within 2 uV, the ripple error within 0.03 points and the gain within 0.0002 (signoff
  sim, tt, tank 2). KLU places no nodeset on a node that only joins resistor segments (the bias resistor's midpoint, the vref dividers
  and feet: 'KLU mode cannot create a new element'), so gen_nodeset writes those 37 guesses to
  benches/nodeset_sparse.inc, which only the decks on SPARSE include (without them SPARSE's gmin
  stepping failed in the selector deck at ss_cold and fell to a transient operating point).
  ngspice has no .noise with KLU, so the noise deck asks for SPARSE; the start-up decks,
  whose strings float while AVDD is near 0 V, stopped on KLU with 'timestep too small' at
  ss_cold (0.42 us in), and ask for SPARSE too. Where Newton misses a mismatch sample's operating
  point and ngspice falls back to gmin stepping, KLU can end in NaN where SPARSE solves (trim,
  tt, sample 5 at 1.5 V: 1 of 160 offset and trim runs at tt; the headroom deck's sample 2 under
  `signoff sim --samples 2`, a run that CI does not make), so benches/trim.py runs such a deck
  once more on SPARSE and says so in its log. The selector and headroom decks hold sw away from
  the guesses' state and go to gmin stepping (the selector at all three corners, headroom at two,
  in the run of e882dd3); both stopped on KLU at ss_cold, and they ask for SPARSE.
- Result: the clean-clone CI run of 8015eb0 took 32 min 48 s (SIGNOFF OPEN, 49 tests passed),
  211 core-minutes against 554; two trim runs (tt sample 5) fell back to SPARSE, as their logs
  say. Open: `make ripple-codes` on the same commit stopped one run on KLU (2 uH, 25 mOhm, tt,
  'timestep too small' at 1.007 us, just after the first period), which the same deck on SPARSE
  ran through; the CI tanks run through on KLU, and the record lists the stop (signoff/pending,
  ripple_codes).
- After that run, benches/trim.py also takes 'simulation(s) aborted', 'DC solution failed' and
  'timestep too small' for a failed deck, so that a point whose operating point fails can't echo
  the last point's plot; in that run's trim and trim_codes folders only the two logs that fell
  back to SPARSE hold such a line (read with grep), so its figures stand.
- Open, found in the review of this change: benches/trim.py's parse_scan, written for the
  search's new echo lines, repeats the shape of parse_offsets beside it (and of measure.py's
  parse_taus); one parser of tagged lines would serve both. Not merged in this stop, as the last
  clean-clone CI run was on the code as it stands.

## A diagnostic divider read ns_div's shelf share as +43 %

The first ideal ns_div of `make lag` held iout at vc, passed a quarter of its current into vc and
returned three quarters into vsense, as ns_div does at DC. Range 1's shelf at code 48 (tt) then
read -28 % without ns_div against +14.8 % with it: at 1 MHz the returned current met the buffer's
output impedance, which ns_div itself avoids by taking that share through C_b to avss. Fix: the
copy sends the three quarters to avss; ns_div's share now reads -1.3 ns and +12.9 % of shelf, and
range 1 without ns_div keeps +1.9 %, near range 0's -2.2 %. With the buffer ideal as well (the
row with all parts out) both copies gave the same figures.

## The sensed transfer lags 20 to 59 ns, and range 1 reads high at 1 MHz

The flatness and lag_ns rows, read from the tau bench's AC times the tank, on the schematic at tt
(`signoff sim signoff/nanosense.toml tau --corner tt --at range=0`, and range=1):

| inductor | code | flat (%) | lag (ns) |
|---|---|---|---|
| 2 uH, 100 mOhm | 13 | 0.97 | 26.1 |
| 4 uH, 100 mOhm | 31 | 3.38 | 35.9 |
| 8 uH, 100 mOhm | 48 | 1.22 | 58.7 |
| 2 uH, 25 mOhm | 12 | 16.42 | 20.5 |
| 4 uH, 25 mOhm | 30 | 14.48 | 30.6 |
| 8 uH, 25 mOhm | 48 | 12.78 | 54.1 |

- Cause: string A's first moment grows as R1 squared, the buffer lags about 16 ns and the output
  mirror loses 3 to 6 % of the current at 1 MHz; in range 1, ns_div passes more than a quarter of
  the current at 1 MHz, a gain shelf of 12.8 to 16.4 %.
- Fix, as planned (section on every code, revision 3): the mirror's loss removed at its cause, a
  lead stepped with code[5:3] for the string and the buffer, and ns_div's split at 1 MHz equal to
  its DC split within 1 %. Open, in signoff/pending.

## B's output cascode: a gate that follows the copies moved the offset

B's output copy cascode keeps 0.06, 0.11 and 0.24 V of Vds at ss_cold, tt and ff_hot in the dc
bench at tank 2's code (0.5 A), under R9's 0.25 V. Commit d623630 gave B's and C's cascodes a gate
of their own, a diode at the cascodes' current density on a ladder of the copies' law. In the dc
bench (`signoff sim ... dc --corner ss_cold,tt,ff_hot --at tank=2`, schematic) B's cascode then
kept 0.22, 0.25 and 0.28 V, but an operating point at tt, code 32, showed vsense 6.6 mV above vsref
against 0.6 mV with the shared gate: A's and B's copies no longer sat at the same Vds, so their
channel-length modulation no longer cancels. Reverted in the next commit. By hand the window is
closed at ss_cold anyway: iout sits at 0.873 V there and B's copy degeneration at the group's
lowest code drops 0.39 V with the 1.5 V rail, which leaves 0.48 V for two Vds of 0.25 V. A fix
needs the copies' degeneration steps finer than code[5:3] or vc's level raised; review_r9_cascode
stays in signoff/pending with this record.
## Raw offset over its limit at the low codes

offset_raw at tt (30 samples): raw sigma 10.5 to 12.3 mV at code 0 and 10.8 to 12.4 mV at code
23 against 6.4 to 7.1 mV at code 63, so 3 sigma was about 31 to 37 mV against 25 mV; 3 of 60
operating points at code 23 in range 0 stopped with 'timestep too small'. Cause: each
degeneration ladder was a tapped chain of one width, and group j uses segments 0 to j only: group
0 of the sink ladder is one 637 um2 segment against 5,733 um2 at group 7, and a group's ratio
sigma, sqrt(sum((R_i/R_j)^2 sigma_i^2)), was 3.0 times group 7's there. The operating-point
guesses were parabolas in the code through codes 0, 32 and 63, which missed the ladders' step
between groups by up to 0.2 V (node dr at code 23). Fix: the segment widths taper (w_j as
1/sqrt(R_j), w_0 = 1.54 w_1) so that no group's sigma is above group 7's, at the same
resistances (docs/offset.md, "Every code"); the ladders grow from 0.065 to 0.17 mm2. The guesses
are a line in the code within each group, through the group's end codes. Raw sigma is now 4.0 to
4.5 mV at code 0, 6.0 to 6.9 mV at code 23 and 6.3 to 6.9 mV at code 63, 3 sigma within 21.8 mV
(signoff sim, tt, 30 samples, schematic). Open: 1 of 120 operating points at code 23 still
stops, sample 21 in range 0 at 1.0 V, where KLU's gmin stepping ends in NaN; that sample misses
Newton in range 0 at every code run.

## The followers' loops have less than 60 deg of phase margin

- Found by the loops bench (benches/stab_loops.sp: Tian's probe at each follower's gate line, in
  the whole sensor, codes 0 and 63; signoff sim, schematic). gm1's followers A and B read 29.2 deg
  at code 0 and 39.6 to 40.5 deg at code 63 at tt, 31.9 and 41.3 to 44.9 deg at ss_cold, 26.2 and
  34.1 to 34.5 deg at ff_hot; the loop crosses 0 dB at 9.3 MHz at code 0 and 4.6 MHz at code 63
  (tt). gm2's C and D read 66.4 to 85.1 deg at tt and 59.2 deg at ff_hot, code 0 (crossover
  1.35 MHz). ns_vref's loop reads 74.6 to 82.5 deg, so only the followers miss.
- Cause: the gate-line driver is slower than the loop. With a current into X_A and every loop
  closed, la follows ya within 3 dB only up to about 3.5 MHz and lags 60 deg at 4 MHz (AC, tt,
  code 0): the class-AB driver's 2 uA standing current drives the gates of M2 and M3 (240u by 4u
  each). The 1 pF at y sets the first pole, but the loop crosses above the driver's pole at every
  code, most at code 0, where the follower runs at twelve times code 63's current. gm2's driver
  lags 13 deg at 1.1 MHz, which costs its loop the last degree only at ff_hot.
- Found by hand, from the loop of follower A at code 0, tt (1 pF): the driver's output
  conductance is about 51 uS (its NMOS pull-up 40 uS, PMOS pull-down 11 uS) into the 4.7 pF of
  M2's and M3's gates (2.36 pF each), a pole near 1.7 MHz that the gates' bootstrapped share moves
  up to 2 to 4 MHz. Above the string's corner the loop is gm2/(s C_y) times the driver: M2's
  454 uS on about 1.3 pF at y reaches 0 dB near 55 MHz alone, and the driver bends it down to the
  9.3 MHz crossing. The loop's phase is -106 deg at 4 MHz and C_y moves only its magnitude, so
  crossing at 4 MHz needs 11.2 dB less gain there, C_y 3.6 times larger: 4 pF.
- Attempt 1 (held): C_y of A and B from 1 to 4 pF, the returns kept. A short run of the loops
  deck at tt, code 0, by hand, read 50.1 deg with 2 pF, 67.3 with 3 pF and 82.8 with 4 pF. With
  4 pF (`signoff sim signoff/nanosense.toml loops --corner tt`, then ss_cold and ff_hot, `-j 2`,
  schematic, after `make generate`):

  | corner | gm1 code 0 | gm1 code 63 | crossing, code 0 | gm2 | vref |
  |---|---|---|---|---|---|
  | tt | 82.8 deg | 106.7 to 107.6 | 3.93 MHz | 67.8 to 89.2 | 80.9 to 81.0 |
  | ss_cold | 91.8 | 114.1 to 116.7 | 3.13 MHz | 72.9 to 90.3 | 75.1 to 75.2 |
  | ff_hot | 73.1 | 96.8 to 97.0 | 4.85 MHz | 60.5 to 87.1 | 82.9 to 83.0 |

  gm1_follower_pm is met at every corner. gm2's loops are unchanged (60.5 deg at ff_hot, code 0,
  its thinnest). The larger C_y carries more of the string's current at 1 MHz straight from M1
  to the other copy's cascode, so the core lags 3 to 5 ns less: lag_ns moves by -3 ns at ss_cold
  (now -17.6 ns, where the lead already over-cancelled) and toward zero at ff_hot (3.7 to
  6.8 ns, was 2.3 to 8.9). Ripple at tt (`signoff sim ... ripple --corner tt`): 3.66 % at tank 1
  and 3.54 % at tank 2 (was 3.9 and 1.8 %); the faster core reads 3.5 % high at tank 2, as the
  lead now over-cancels there.
- Open from attempt 1: in the same ripple run tank 2's cycle mean still moves by -2.03 % of
  K·R·I over the last 10 us, past the deck's 2 % bound, so it prints no gain and sense_tt and
  sense have no figure at tank 2. Hand runs of that deck (tt, tank 2, schematic): -1.53 % with
  1 pF (gain 3.926), -2.03 % with 4 pF with or without vref's low-pass, -1.85 % with 3 pF (gain
  3.912, ripple 3.06 %). 3 pF leaves ff_hot at 60.1 deg at code 0 (loops deck by hand), too thin
  a margin for an extracted gate line, so 4 pF stays in; less lead once the core's lag is
  re-measured is the way to take tank 2's excess back.
- Attempt 2, after the merge with the buffer on rhigh and the resized lead (signoff sim,
  schematic): with 4 pF tank 2's drift is -2.04 % at tt and -2.66 % at ss_cold, so neither prints
  a gain. Capacitor sweep, the same runs: 3 pF gives 60.2 to 60.4 deg at ff_hot, code 0 (loops)
  and a drift of -1.79 % at tt and -2.36 % at ss_cold (no gain at ss_cold); 2 pF gives 45.1 to
  45.4 deg and -1.52 % and -1.96 % (gain 3.925 and 3.904). The drift grows with C_y, so the
  capacitor's edge current, rectified in the follower, moves the output's mean slowly through
  range 1's time constant. 2 pF stays in, so that the locked sense rows keep their figure at
  tank 2; gm1_follower_pm stays open at 45 deg until the gate-line driver's pole moves up (more
  standing current in gm1's drivers, or smaller M2 and M3 gates), which lets a smaller C_y cross
  under it.
- A first probe at M2's gate alone, with M3 on the driver's side, left the loop through M3's copy,
  the output mirror, vc and B's cascode source back into y closed; with A's loop opened that path
  put a pair of poles in the right half plane near the filter's corner (1 kHz at code 63): A's
  phase rose by 360 deg there with little change of gain. Opening the whole gate line, M2 and
  M3 together, opens every loop through the follower at once; the margin at the crossover was
  the same (39.6 against 39.5 deg).

## The lead leaves a magnitude loss where the lag is large, and over-cancels at ss_cold

The lead capacitors cancel the lag's first moment by adding current in quadrature. With a lag phi
left in the core, the sum is m·cos(phi) in magnitude where a zero in the path would give m: at
ff_hot, 8 uH with 100 mOhm (code 58, 45 ns of lag before the lead) the sensed transfer reads 7.09 %
low at 1 MHz (tau bench, `signoff sim ... tau --corner tt,ss_cold,ff_hot --at range=0,1`,
schematic). At ss_cold the lead over-cancels by 4 to 15 ns: R1 and the lead's time constant are
1.44 times typical at a given code, as is string A's own lag, but ns_buf's 13 ns are not, as its
bias is three quarters rppd. Range 1 at ss_cold reads 8 to 10 % high above 300 kHz, which only
range 1 shows (ns_div's split alone is flat within 0.1 %); it was first put down to the follower
capacitors' return into B's copy cascode source, through iout, and the attempts below find its
cause elsewhere. Next steps for the rest: less lag at its causes (string A's remaining off-switch
junctions, the mirror's pin, a faster buffer) and the buffer's bias on rhigh.

- Attempt 1 (taken back): xcy_a and xcy_b to avss. Range 1 at ss_cold, code 6, went from
  +11 % to +3 %, but range 0 lost 6 %, as copy A then lacks the capacitor's current.
- Attempt 2 (taken back): xcy_a returned to p2, the output mirror's drain under its PMOS
  cascode, which keeps 1.47 V of Vds, so iout reaches p2 only through the cascode's gain. Hand
  runs of the tau deck at ss_cold, range 1, schematic: 11.1, 10.8 and 13.9 % at codes 6, 24 and
  41, against 10.4, 9.5 and 13.0 % with the return into cb. A diagnostic copy with B's copy
  cascode held saturated (its gate 0.12 V lower through an ideal source; it keeps 68 mV at
  code 6) read 10.6, 9.9 and 13.0 %. So iout reaching cb is not the cause.
- Cause, from the parts of the transfer at code 24, ss_cold (hand runs of the tau deck with
  zero-volt meters in a diagnostic copy): from 100 Hz to 1 MHz the core's output current stays
  within 1.6 % and ns_div's split within 0.6 %, but (vsense - vsref)/v(vc) reaches 1.109 at
  1 MHz in range 1 against 1.021 in range 0. vsense follows vc within 1 %; vsref does not sit
  still: it moves by 0.12 of v(vc) at 161 deg in range 1 and 0.030 in range 0. vsref is a source
  follower from vga, and vga carries the X nodes' swing through the followers' M1 gates at MHz.
  The swing is the same in both ranges, but vc carries a quarter of the current in range 1, so
  against vc it is four times larger there. Taking xcy_a to avss helped only because the
  current it removed from copy A cancelled part of this rise.
- Attempt 3 (held): vref's follower gate behind a low-pass from vga, 1 MOhm of rhigh and 5 pF
  (about 30 kHz at tt, no current through it), in scripts/gen_vref.py; with C_y at 4 pF (the
  follower fault's attempt 1). `signoff sim signoff/nanosense.toml tau --at range=0,1 -j 2` at
  each corner, schematic:

  | corner | range 0 flat (2, 4, 8 uH) | range 1 flat | lag_ns |
  |---|---|---|---|
  | ss_cold | 3.02, 1.55, 4.22 % | 2.09, 2.26, 4.84 % | -6.5 to -17.6 ns |
  | tt | 1.95, 3.38, 6.50 % | 2.40, 3.86, 6.65 % | -0.9 to -5.6 ns |
  | ff_hot | 3.16, 4.82, 8.37 % | 4.37, 5.45, 7.92 % | 3.7 to 6.8 ns |

  Range 1 at ss_cold is met. The rise was hiding a loss: at the longest inductor the sensed
  transfer falls at 1 MHz by the lead's cos(phi) (the section above), and vsref's swing had
  cancelled 1.7 % of it at tt, code 49 (4.64 % with the rise, 6.35 % with the low-pass alone,
  hand runs) and 1 to 1.3 % at ff_hot. The row's worst is now 8.37 % at ff_hot, 8 uH with
  100 mOhm (was 10.42 % at ss_cold), and the 8 uH cases miss at tt and ff_hot: they wait for less
  lag at its causes, so that the lead adds less current in quadrature. With the core now 3 to
  5 ns faster, the lead's capacitors are larger than they need to be.

### Lag and magnitude, attempt 2: the buffer on rhigh, and a lead with a series resistor in groups 6 and 7

- Term, from `make lag`'s split at ss_cold and ff_hot (schematic, commit 08d90a4): the lead's own
  share (the row with every part out) is 1.45 to 1.51 times tt's at ss_cold and 0.61 at ff_hot.
  ns_buf's share moves 13.5 to 16.8 and 10.5 ns (1.24 and 0.78 times), the output mirror's does
  not move (7.4, 8.2 and 8.0 ns at code 48), string A's 1.08 to 1.32 and 0.69 to 0.74 times. So at
  ss_cold the lead over-cancels the buffer's share by 3.5 ns and the mirror's by 5 to 10 ns.
- A faster buffer with its share out of the lead is out of reach by hand: its lag is Cc/gm1, and
  60 deg needs gm_drive/C_L at 2.2 times the crossover, so gm_drive >= 2.2·C_L/lag, 1.8 mS for
  3 ns into 2.5 pF, about 60 uA at the second stage against 20 uA left under the supply row.
- Changes: ns_buf's ib from a second beta multiplier in ns_bias with rhigh alone (52 squares,
  1 uA at tt), so that gm1 goes as 1/R and the lag as rhigh times cmim. Its unity-gain frequency
  moves 0.55 and 1.93 times tt's (stab bench: 13.9, 7.7 and 26.9 MHz at tt, ss_cold and ff_hot),
  more than the lead's 0.67 and 1.64, which takes back part of the mirror's share too. Group 5's
  lead 6 % smaller (its codes serve the longest inductors at ss_cold). In groups 6 and 7, where
  the lag before the lead is largest, a series rhigh of 20 and 30 ns with the capacitor: the lead
  becomes s·tau/(1 + s·tau_r), whose in-phase part omega^2·tau·tau_r gives back the magnitude that
  a lead in quadrature leaves ((omega·tau)^2/2). Those groups' codes serve only tt and ff_hot.
- With the outputs on the new multiplier's diode node the whole sensor's operating point at
  ss_cold and 3.0 V had no solution by gmin or source stepping; an output reference of its own,
  as the main multiplier has, solves it. The stab deck asks for SPARSE, where KLU stopped on that
  first version (not tried again on KLU).
- Runs: `signoff sim signoff/nanosense.toml tau --corner ss_cold --at range=0,1 -j 2` and the same
  at ff_hot and tt (schematic):

  | inductor | ss_cold: code, flat, lag | ff_hot: code, flat, lag | tt: code, flat, lag |
  |---|---|---|---|
  | 2 uH, 100 mOhm | 9, 1.04 %, 0.1 ns | 22, 1.54 %, 3.1 ns | 13, 1.95 %, -0.1 ns |
  | 4 uH, 100 mOhm | 26, 1.73 %, -2.9 ns | 40, 3.25 %, 7.7 ns | 31, 1.40 %, -1.8 ns |
  | 8 uH, 100 mOhm | 44, 2.10 %, -5.4 ns | 58, 3.80 %, 6.2 ns | 49, 2.56 %, 2.7 ns |
  | 2 uH, 25 mOhm | 6, 10.32 %, -7.4 ns | 20, 2.63 %, 0.6 ns | 11, 3.36 %, -1.7 ns |
  | 4 uH, 25 mOhm | 24, 9.47 %, 0.9 ns | 38, 3.19 %, 1.5 ns | 29, 2.98 %, -2.0 ns |
  | 8 uH, 25 mOhm | 42, 7.88 %, -2.2 ns | 56, 3.96 %, 3.9 ns | 47, 3.28 %, -0.7 ns |

- It holds for both faults: lag_ns is -7.4 to 7.7 ns at ss_cold and ff_hot (was -14.6 at
  ss_cold), and flatness at ff_hot is at most 3.96 % (was 7.09 % at 8 uH, 100 mOhm). Range 1's
  flatness at ss_cold (7.9 to 10.3 %) is the follower capacitors' loop above and is unchanged.
  At tt lag_ns is -2.0 to 2.7 ns and flatness at most 3.36 %. The margin is smallest at ss_cold
  in range 1, 2 uH (-7.4 ns), and at ff_hot, 4 uH (7.7 ns, group 5's smaller lead).
- Cost: AVDD current at tt 194.96 uA at code 0 (idd bench, tt; at most 200), the new multiplier's
  three branches. buffer_pm 75.9, 79.6 and 62.4 deg at tt, ss_cold and ff_hot (stab bench), and
  the buffer's unity-gain frequency at ss_cold falls from 12.1 to 7.7 MHz, further under the
  10 MHz budget of the plan; its lag is cancelled by the lead at every corner instead.
- Ripple at tt (`signoff sim ... ripple --corner tt`, schematic): 3.07 % at tank 1 and 0.79 % at
  tank 2 (was 3.9 and 1.8 %), sense 3.965 and 3.925 V/V.

## CI took 81 minutes

- Found by the landing check of a6c6c9d: 4879 s in all, 4509 s of it in the spec check, against
  the 45-minute bound. Three causes, each found by a short run on the schematic:
  - Every operating point took 84 Newton iterations from the guesses, 5 s on KLU. With the
    guesses set to the solution at every node the same point took 16; set only on the 88 nodes
    inside the four 3-to-8 decoders (address lines and NAND stack nodes, which an off NMOS leaves
    to leakage) it took 18, and on any other group of nodes 81 to 83 (trim search, tt, sample 1,
    code 63, run by hand in a copy of its signoff sim folder).
  - The offset deck ran on SPARSE for all 360 samples, so that 3 could solve: 58 s a sample
    against 22 s on KLU for one that goes to gmin stepping (sample 2, code 31, range 0).
  - Each trim run searched its sample's trim code anew, though the search (27 C, typical, 1.2 V)
    is one deck for all three corners and both rails; and each deck reset before its first
    point, 3.6 s of parameter expansion.
- Fix: gen_nodeset writes the decoders' nodes from the code and trim bits (18 iterations, 1 s an
  operating point); benches/oprun.py runs the offset and headroom decks on KLU and again on
  SPARSE only where KLU finds no operating point (offset: 6 s a run against 24, 16 runs at tt,
  code 31, figures the same to 0.3 uV); gen_nodeset solves on KLU (28 s a point against 76 s); the start-up deck lets its step grow to
  500 ns where the circuit is quiet (12 min a run at tt against about 16). The tau bench takes
  4 min a run against about 7, with the same figures at tt.
- Taken back: a store that let the trim runs of one sign-off share each sample's search (the
  search is one deck for every corner and rail) cut trim's time by about a fifth in the clean-clone
  CI run of 0d7b35b (32 min 53 s in all). A bench run must simulate its own figures and not read
  another run's, so each trim run searches again.
- Left: sample 2 misses Newton in range 0 at every code; at tt, code 63 and the 1.5 V rail its
  trim check stopped on KLU after gmin and source stepping and ran again on SPARSE. The term is
  one node: ns_buf's first-stage output `first`, the gate of its output driver, sits at 0.671 V in
  that sample. Its solution as the guess at that node alone, all others as generated, takes
  Newton there in 19 iterations; the same at any other of the buffer's nodes, or the guess at
  `first` left out, goes to gmin stepping (left out, samples 1 and 3 too). A guess of `first` that
  follows each sample's mismatch would need the buffer's offset before the run, so the sample
  stays on gmin stepping (17 s against 6 s).

## Misses found by the crossings and stress records

- Found by `make stress` and `make crossings` on commit 1319888 (schematic; docs/stress.md and
  docs/crossings.md hold every figure). None is mended yet; each stays in its record as a miss.
- Negative inductor current: the dc bench's slope from -0.25 to -0.75 A is 3.672 to 3.725 at tt
  and 3.737 to 3.786 at ff_hot (tank 1), under dc_gain's 3.8. Cause: iout follows vsense down
  (0.8 V at -0.25 A), and B's output cascode keeps 0.027 to 0.032 V of Vds at tt (0.30 V at
  +0.5 A), the window of review row R9 closing from the other side. The switching run at -0.5 A
  mean still reads 3.924 (tt) and 3.986 (ff_hot), as its cycle sits near -0.5 A, where the slope
  starts to fall.
- Code 0 at ss_cold, 1.5 V rail: dc_gain 3.765 (tank 1); the other eleven code and corner cases
  read 3.986 to 4.096. Not located: the dc bench prints B's sink and copy Vds at 1.5 A (0.35 V
  each) and its output cascode's at 0.5 A (0.22 V), all open.
- Headroom at fast MOS, fast passives, 85 C and AVDD 3.0 V, code 63: 0.0005 V in the cascode term
  (copy 0.130 V), with sw held 0.3 V over the 1.5 V rail; at the sign-off's three corners the row
  reads 0.287 V or more. Not located between A's copy cascode under the output mirror's diode and B's output
  cascode.
- Headroom at slow MOS, fast passives, -40 C, code 0: 0.192 V in the copy term. The bias current
  follows rhigh (a quarter lower at bcs, so a third more current), and slow cold MOS need more
  Vgs, so the copy's Vds closes from both sides.
- gm1's followers under 60 deg at code 63 as well as at code 0 at two crossings: 57.8 deg at fast
  MOS, 85 C, 3.0 V, and 56.9 to 57.3 deg at slow MOS with fast passives at -40 C (code 0: 44.7 to
  54.2 deg at five crossings). The term is the gate-line driver's pole, as in the code-0 miss.
- Operating points that KLU does not find: the dc deck at fast MOS, 85 C, 3.0 V, tank 2 and the
  1.5 V rail, and the loops deck at fast MOS with slow passives, 27 C, code 0 ('Transient op
  failed, timestep too small' on the isolbox's diode). The offset and headroom benches run such a
  deck again on SPARSE (benches/oprun.py); the dc and loops decks have no such fallback yet.
- The start-up deck's 10 us ramp stops with 'timestep too small' on the isolbox's diodes 5.3 to
  5.6 us in at slow MOS, -40 C, 3.6 V, and at slow MOS with fast passives, -40 C, so those two
  crossings have no start-up figure (their 1 us ramps ran through); the slow ramps stop the same
  way at ss_cold and ff_hot (make slow-ramps).
- R3's dead time of 10 ns at code 63, ss_cold: string A's group-0 taps reach -0.555 V and the
  selector's well wl stands up to 0.165 V above one of them, forward though far below
  conduction; R3 asks every junction reverse-biased. At ff_hot the well stays 0.017 V under the
  taps. Not traced: the taps lag sw through the string's head, while wl follows sw within a
  nanosecond.
- Run again on the merged circuit of ee05790 (the bias on rhigh alone, its cascode gate on two
  diodes), schematic: headroom at both crossings is met, 0.340 to 0.555 V at codes 0 and 63
  (`signoff sim records/crossings.toml headroom --corner ff_hot_3v0,ss_bcs_cold --at code=0,63`);
  code 0 at ss_cold reads 3.889 and 3.990 (`signoff sim signoff/nanosense.toml dc --corner
  ss_cold --at code=0 --at tank=1`); the negative current still reads 3.677 and 3.729 at tt, B's
  output cascode 0.030 to 0.035 V (`... dc --corner tt --at tank=1 --at istep=-0.25`); start-up
  at slow MOS, -40 C, 3.6 V now runs through (t_us at most 9.72, t_ref_us 19.00, t_vsense_us
  206.95 us), and at slow MOS with fast passives, -40 C, the 10 us ramp still stops on the
  isolbox's diode 5.63 us in (`signoff sim records/crossings.toml startup --corner
  ss_cold_3v6,ss_bcs_cold`). The dc deck at fast MOS, 85 C, 3.0 V, tank 2 and the 1.5 V rail now
  finds its operating point on KLU (3.978), and runs through benches/oprun.py, which tries SPARSE
  where KLU fails (the same four figures at tt as the plain deck, to the last digit printed); the
  loops deck at fast MOS with slow passives, 27 C, code 0 runs through too (gm1 52.95 deg).
  docs/crossings.md and docs/stress.md are still the runs of 1319888.

## The bias on rhigh alone

The specification names an rhigh beta multiplier. The first cut's resistor was a quarter rhigh
and three quarters rppd (section "Beta multiplier spread with rhigh alone"), and ns_buf ran on a
second multiplier, a device-by-device copy on rhigh alone. ns_bias now holds one multiplier on
rhigh alone, and every output, ns_buf's too, comes from its one reference.

By hand, near weak inversion I = n·UT·ln(8)/R. rhigh is 1360 Ohm/sq at tt, 1700 at ss_cold's
wcs and 1020 at ff_hot's bcs, with TC1 -2300 ppm/C, so R is 1.44 times tt's at -40 C and 0.65
at 85 C, and T is 0.78 and 1.19 times: I is 0.54 and 1.84 times tt's, a spread of 3.4. Block
runs (ns_bias with ns_vref, schematic, ib_vref):

| corner | by hand | rhigh alone, 48.6 squares | first cut, rhigh and rppd |
|---|---|---|---|
| ss_cold | 0.54 | 1.03 uA (0.52) | 1.31 uA (0.66) |
| tt | 1 | 1.99 uA | 2.00 uA |
| ff_hot | 1.84 | 3.94 uA (1.97) | 2.89 uA (1.45) |

What each fed block needs at its end of that spread:
- ns_buf, at ss_cold: its unity-gain frequency at least 10 MHz with gm1 at 0.52 of tt's; at
  ff_hot at least 60 deg with the output pole's current at 1.97 times.
- The core's local bias: every gate drop that is I·R on rhigh now goes as T (0.75 and 1.28 of
  tt's), where the mixed resistor held it within 6 %. vcn, the copies' cascode gate, was one
  diode on 370k (0.81 V at tt).
- ns_vref's second-stage source must cover the trim string, 1.3 uA at ss_cold: three units at
  0.52 give 1.54 uA, too thin for the drive; four units.
- Supply current at tt: 48.6 squares give tt's current of the first cut (1.993 against
  1.997 uA), so no block but ns_buf sees a change at tt, and the copy's three branches are gone.

Runs of the held netlists, one bench at one corner each (`signoff sim signoff/nanosense.toml
BENCH --corner C -j 2`, schematic):

| bench | corner | figures |
|---|---|---|
| stab | ss_cold, tt, ff_hot | ugf 11.38, 15.73, 22.60 MHz; buffer_pm 81.0, 77.7, 72.5 deg |
| idd | tt | 194.40 uA at code 0, 140.34 uA at code 13 (194.96 and 140.9 before) |
| dc | ss_cold | gain 3.976 to 3.997; least m2_vds 0.444, m3_vds 0.458, cascode_vds 0.022 V |
| dc | ff_hot | gain 3.982 to 3.988; least m2_vds 0.593, m3_vds 0.424, cascode_vds 0.203 V |
| headroom, code 63 and 0 | ss_cold | 0.507 and 0.307 V |
| headroom, code 63 and 0 | ff_hot | 0.500 and 0.322 V |
| loops | ff_hot | vref_pm 88.6 deg, gm1 44.7 to 63.3 deg (45.1 at code 0 before), gm2 62.9 to 87.4 deg |
| trim, 3 samples | tt, ss_cold, ff_hot | offset_trimmed -1.18 to 1.30, -0.97 to 1.47, -0.42 to 3.15 mV |
| startup | tt, ff_hot | bias 4.78 to 11.38 and 1.57 to 8.20 us; vga 6.17 to 12.78 and 2.14 to 9.98 us; vsense 127.6 to 134.6 and 76.8 to 83.7 us |
| tau | tt | tau 1.884 to 1.968 %; flatness 3.39 % in range 0 and 7.04 % in range 1 (3.18 and 6.90 % before); lag_ns -1.52 to 2.10 ns |
| startup | ss_cold | bias 4.24 to 11.12 us, vga 11.32 to 18.16 us, vsense 190.4 to 196.2 us (10 us ramp at 250 ns steps; tt and ff_hot ran at 500 ns) |

### Resistor and the copy (bias_resistor)

- Attempt 1: the copy's 52 squares. 1.84 uA an output at tt, 8 % under the first cut's, for
  which every block but ns_buf is sized. Taken to 48.6 squares.
- Attempt 2 (held): 48.6 squares, ns_buf from the one reference. With the core as it was,
  (`signoff sim ... headroom --corner ss_cold --at code=0` and `dc --corner ff_hot`, schematic):
  the copies kept 0.136 V at ss_cold, code 0 (headroom_vds row, at least 0.25), and B's output
  cascode 0.012 V at ff_hot, tank 2's code, which took dc_gain there from 3.987 to 3.922;
  gm1_follower_pm at ff_hot, code 0 fell from 45.1 to 39.4 deg. Cause: vcn = Vgs + I·R on rhigh
  fell 0.18 V at ss_cold and rose 0.23 V at ff_hot. Fix: a second diode under the first and
  70k of rhigh (24 um) in place of 370k; its Vgs falls with T against I·R's rise. vcn by
  block runs, with the copies' Vds at code 0 (headroom) and B's cascode at tank 2 (dc):

  | vcn branch | vcn ss_cold, tt, ff_hot | copies, ss_cold / ff_hot | B's cascode, ss_cold / ff_hot |
  |---|---|---|---|
  | one diode, 370k (first cut's bias) | about 1.62, 1.62, 1.57 V | 0.308 / 0.287 V | 0.062 / 0.236 V |
  | one diode, 370k | 1.44, 1.62, 1.84 V | 0.136 / 0.569 V | 0.233 / 0.012 V |
  | two diodes, 27 um of rhigh | 1.74, 1.64, 1.58 V | 0.374 / 0.354 V | 0.013 / 0.171 V |
  | two diodes, 24 um (held) | 1.72, 1.61, 1.54 V | 0.356 / 0.322 V | 0.022 / 0.203 V |

  The window for both at ss_cold stays closed (signoff/pending, review_r9_cascode); the held
  branch puts the shortfall there, where dc_gain reads 3.976 at tank 2, against 3.995 before.

### The buffer's unity-gain frequency (buffer_bias)

ns_buf's lag at 1 MHz is Cc/gm1, which the lead cancels, and its unity-gain frequency is lifted
above gm1/Cc by the nulling resistor's zero, so the two can be set apart. Hand runs of the stab
deck at each corner with ns_buf edited, and a unity-gain copy of it for the lag and gain at
1 MHz (schematic; ugf in MHz, pm in deg, lag in ns):

| ns_buf | ugf ss_cold, tt, ff_hot | pm ss_cold, tt, ff_hot | lag at 1 MHz | gain at 1 MHz, ss_cold |
|---|---|---|---|---|
| first cut, on the copy (0.92 uA) | 7.7, 13.9, 26.9 | 79.6, 75.9, 62.4 | 22.9, 14.7, 8.9 | 0.990 |
| 0.92 uA, Cc 0.31 pF | 8.6, 14.7, 27.1 | 69.7, 67.0, 56.6 | not read | not read |
| 0.92 uA, rppd nulling resistor 68k | 9.7, 18.0, 32.8 | 80.1, 68.0, 48.0 | not read | not read |
| 0.92 uA, rhigh nulling resistor 21 um | 13.5, 18.5, 26.1 | 70.8, 68.8, 65.3 | 21.9, 14.5, 8.9 | 0.975 |
| 1 uA bias, Cc 0.43 pF, 52k rppd | 8.3, 15.4, 29.9 | 83.1, 77.1, 60.7 | 23.1, 14.9, 9.0 | 0.987 |
| 1 uA bias, Cc 0.43 pF, rhigh 16 um (held) | 11.4, 15.7, 22.6 | 81.0, 77.7, 72.5 | 22.6, 14.9, 9.1 | 0.979 |

A smaller Cc does not lift the crossover, which sits above the zero, and a larger rppd resistor
costs the margin at ff_hot. In rhigh the zero falls at ss_cold and rises at ff_hot. Held: Cc
8.5 % larger for the 8.5 % more current at tt, so that the lag is unchanged within 0.3 ns at
each corner, and the nulling resistor 16 um of rhigh. The cost is 1.1 % of gain at 1 MHz at
ss_cold (0.979 against 0.990), which moves range 1's flatness there.

### The trim step over corners (trim_span_bias)

The step is not a bias current through the string: ns_vref's loop holds vga, and the string's
current is vga over its own rppd, so the step is vga times a ratio of rppd segments,
vga·R_segment/R(vga to avss). The bias enters only through the loop replica's Vgs in vga;
vga itself is 8/29 of avdd plus that Vgs, so the supply, 3.0 V at ss_cold and 3.6 V at ff_hot,
moves it most. `signoff sim signoff/nanosense.toml trim_step --corner C` (benches/trim_step.sp,
ns_vref with ns_bias, schematic):

| corner | step, rhigh alone | span low / high | vga | step, first cut's bias |
|---|---|---|---|---|
| ss_cold, 3.0 V | 0.9587 mV (-2.7 %) | 30.68 / 29.72 mV | 1.750 V | 0.9645 mV (-2.1 %) |
| tt, 3.3 V | 0.9854 mV | 31.53 / 30.55 mV | 1.796 V | 0.9854 mV |
| ff_hot, 3.6 V | 1.0223 mV (+3.7 %) | 32.71 / 31.69 mV | 1.860 V | 1.0085 mV (+2.3 %) |

The first cut's column is the same bench on its netlists. The wider bias spread moves the step
by -0.6 and +1.4 % more, through the replica's Vgs.

The step holds the plan's +-5 % over the corners, and the trim is searched at 27 C, typical,
3.3 V, where the span is the plan's +-30 mV with a step under 1.0 mV. Span and step can't both
hold at every corner as a step that tracks vga: 31 steps of at least 30 mV and a step of at most
1.0 mV leave +-1.6 %, and the supply alone moves vga by +-4.6 %. So at ss_cold the high side
stays 0.3 mV under 30 mV; the trim code chosen at tt is applied there with a step 2.7 % smaller,
0.3 mV at 10 mV of trim. The rows that judge it, offset_trimmed at ss_cold and ff_hot
(`signoff sim ... trim --corner C --samples 3`, schematic): -1.18 to 1.30 mV at tt, -0.97 to
1.47 mV at ss_cold and -0.42 to 3.15 mV at ff_hot, within +-4 mV. ns_vref's second stage now has four source units, since three at 0.52 of tt's bias (1.54 uA at ss_cold) left its
drive about 0.25 uA over the string's 1.3 uA.

The ff_hot figure moved: the same three samples on the first cut read -1.82 to 1.33 mV
(`signoff sim ... trim --corner ff_hot --samples 3`, first cut's netlists); at code 63 and the
1.5 V rail they read 1.29 to 3.15 mV against -1.82 to 0.15 mV, a shift of about +2.5 mV between
tt, where the trim is chosen, and ff_hot. The step's +3.7 % accounts for 0.3 mV of it. The rest
is a systematic term that moves with the bias at ff_hot (1.97 against 1.45 times tt's) and has
not been split into its parts; with 20 samples the row's margin at ff_hot is the open question.

### Start-up at ss_cold stopped on the 10 us ramp

With the held netlists the start-up bench at ss_cold stopped on its 10 us ramp with 'timestep
too small' on string A's isolbox diode (xiso_a, deep p-well to n-well), 6.03 us in, with AVDD at
1.81 V and the bias not yet started (v(nr) 0.3 mV); the 1 us ramp ran to its end (bias 4.24 us,
vga 11.3 us, vsense 190.4 us, read from its waveforms). A hand copy of the deck that runs the
10 us ramp alone to 12 us stops at the same point, runs through on the first cut's netlists,
and runs through on the held netlists with the step ceiling at 250 ns instead of 500 ns. Fix:
the 10 us ramp steps at most 250 ns (benches/startup.sp). The stop is numerical, at a point where
the circuit is still off, and moves with any change of the netlist.

## CI took 40 minutes

- Found by the clean-clone CI run of 334164f: 40 min 6 s in all, 2216 s of it in the spec check.
  Read from that run's folders (the files' times):
  - trim took 75 core-minutes, 19 s a run. Each run loads two decks, one at the search's typical
    corner and one at its own, and each deck reset once between its two operating points: about
    2.5 s a load, 2.7 s a reset and 1.2 s an operating point. 24 of its 240 runs fell to gmin
    stepping, 56 s each against 15 s.
  - The start-up deck ran its two ramps one after the other, 17 min at ss_cold. Most of its time
    points fall in the ramps themselves (4,000 in the 1 us ramp's first 2 us, at 0.4 ns), where
    the whole circuit turns on. It starts after the 240 trim runs and the tau and ripple runs, at
    19.6 min, and ended last.
- Fix:
  - A trim point at the last point's code sets the range and trim pins by alter, with no reset:
    the guesses follow the code, and a range or trim step moves only vsref's string and the
    divider, which Newton reaches from the last point. The offsets agree to 3 nV (ss_cold, code 0,
    2 samples, both rails) and a run takes 11 s against 19 (signoff sim, schematic).
  - benches/startup.sp is one ramp, and benches/startup_run.py runs the 1 us and 10 us ramps as two
    one-thread ngspice runs side by side: 12 min at ss_cold on a loaded machine against 17, with
    t_us 4.317 and 11.186 us against 4.320 and 11.183, t_vsense_us 193.63 and 200.58 against 193.50
    and 200.56 (signoff sim, schematic).
- Tried and dropped:
  - reltol 1e-3 in the start-up deck: 'timestep too small' on the isolbox's diode at tt, 5.8 us in.
  - KLU with rshunt = 1e12 in the start-up deck: the same number of time points as SPARSE, and
    5 min for the 1 us ramp at tt against about 6; too little to keep.
  - The code of the tau bench by alter rather than a reset: its operating points then start from
    the last code's guesses and go to gmin stepping, 13 codes in 4.5 min against 64 in 5.
  - Guesses that a mismatch sample reaches by Newton (trim search, sample 12, code 63): leaving out
    the guesses of ns_buf's nodes, vc and vsense, ns_vref's amplifier nodes, or ib_casc and p2 (the
    nodes that the sample moves most, 55 and 42 mV) still went to gmin stepping, as did itl1 of 500
    and 1000. The term is not found.

## String A's selector ran at 4.6 V

- Found by the device-voltage bench (benches/devv.sp: the whole sensor from its operating point,
  three cycles with sw at 2.6 V, -1.0 V in 10 ns dead times and -50 mV; benches/devv_post.py reads
  every node and every hv MOS), `signoff sim signoff/nanosense.toml devv --corner ff_hot --at
  code=63`, schematic, on the circuit as it was (commit 334164f, points on a 0.5 ns grid):
  vmax_v = 4.6029 V, against 3.6 V.

  | devices over 3.6 V | pair | V |
  |---|---|---|
  | every ns_shift: the off PMOS, both NMOS | d-g, d-s | 4.600 to 4.603 |
  | string A's switches (xstr_a) | g-b | 4.600 |
  | the lead holds xhl0 to xhl6 | d-g | 3.606 to 3.766 |
  | the decoders (xdec_tap, xdec_group) | d-g, d-s, g-s | 3.600 to 3.602 |

- Cause: the shifters swung string A's gate lines from avdd to the well wl, which follows sw to
  -1.0 V, so an on line sat avdd - wl = 4.6 V above the well and above the channels of the tap
  switches near sw. The holds' gates were at avdd while each sw edge kicks the unselected lead
  capacitors' lower nodes 0.17 V below avss through their 4u holds.
- By hand: a line high of vgh keeps every device of string A's domain within vgh - wl, so vgh at
  most 2.6 V less a margin. A 1u/0.45u switch passing 0.9 V reads 3.69 kOhm at 2.43 V (tt), 2.46
  at 2.53 V (ss_cold, X at 0.83 V) and 5.29 at 2.34 V (ff_hot, X at 0.99 V), against 2.32 kOhm
  with the gate at avdd (3.0 V, tt) and 2.96 kOhm for the first tap segment (tt). That shift is
  6 % of R1 at code 0, so string A alone on vgh would leave A and B 6 % apart: every string's
  selector must get the same drive.
- Attempt 1: ns_vgh, a PMOS follower of vgc (20u/1u at 1 uA from ib_core, 10 pF of MOS
  capacitance): vgh = 2.43, 2.53 and 2.34 V at tt, ss_cold and ff_hot (op by hand). ns_shift makes
  each decoder line and its complement between vgh and avss (for strings B, C, D, R, the sink
  ladders, the lead selects and the holds) and string A's line between vgh and wl; gb stays at
  avdd for the PMOS ladders. scripts/gen_strings.py takes the selector's Ron at vgh (3,690 Ohm)
  and gm2's switches at 1.45u (3.83 to 4.17 times gm1's at vgh; 1.58u gave 4.38 to 4.66). devv at
  ff_hot: 3.6041 V (code 0) and 3.6028 V (code 63): the vgh buffers' NMOS and PMOS (gate at avdd,
  drain kicked 4 mV below avss through the selects' and holds' gate overlap).
- Attempt 2: the vgh buffers at 4u: devv at ff_hot, code 0: 3.6024 V. What is left is a kick of
  1 to 2.4 mV beyond a rail on lines that sit at a rail, from sw's edges through the lead
  capacitors into iout and the lead nodes: by block, ns_range 3.6024 (rn, through ns_div's
  switches on iout), ns_div 3.6024, the decoders 3.6019, ns_vref 3.6010 (its trim decoder and tap
  selects), ns_shift 3.6010, ns_core 3.6001, ns_bias 3.6000, ns_buf 3.5864, ns_vgh 2.3662.
  Every CMOS gate on avdd spans exactly 3.6 V at ff_hot, so any kick beyond a rail reads over
  the limit; ns_vref's share can't be taken out here.
- The selector row lost margin: with 1.5 V of drive the body effect of the selected switches, whose
  well follows sw to -1.0 V while their channel stays at X, raises a 1u finger's Ron by 888 Ohm
  at tt and 1,507 Ohm at ff_hot (at avdd: 176 and 155 Ohm). selector_leak at tt, code 48: 6.62 mV
  with 1u group switches; with 4u group switches (their junctions sit on the group node and the
  follower node, not on the string) 4.58 mV at tt but 10.10 mV at ff_hot (codes 63 and 48: 8.00
  and 10.10 mV), against 5 mV.
- The rows after attempt 2, guesses regenerated (commit 7a73025), `signoff sim
  signoff/nanosense.toml BENCH --corner C -j 1`, schematic:

  | bench | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | devv, vmax_v (V), codes 0 and 63 | 3.4308, 3.4310 | 3.5094, 3.5096 | 3.6024, 3.6020 |
  | selector, leak_mv, codes 63 and 48 | 2.97, 4.58 | 1.17, 1.89 | 8.00, 10.10 |
  | startup, t_us / t_ref_us / t_vsense_us | 11.38 / 14.81 / 139.0 | stopped at 1.95 us | 8.23 / 9.99 / 88.9 |
  | ripple, err_pct and gain, tanks 1 and 2 | 3.37 %, 3.962; 0.16 %, 3.927 | - | - |

  devv's operating point at ss_cold, code 63, failed on KLU (gmin and source stepping, with sw
  starting at -50 mV or at 2.6 V alike); on SPARSE, as the selector deck runs, it solves, so the
  deck asks for SPARSE (the devv figures above are from that deck; tt read the same on KLU).
  At ss_cold the start-up run stopped with 'timestep too small' on string A's isolbox diode
  (xiso_a, dinneredge) 0.95 us after the 1 us ramp; it passed at tt and ff_hot. A copy of that
  run stopped at 1.94 us shows vgc at 0.12 V and vgh at 0.11 V then: the references are not up
  yet (ref_startup read 18.8 us at ss_cold before), so every selector is open and string A's
  lines float (sa7 at 0.32 V, above vgh), with the well and the group nodes held by leakage
  alone. With the lines on avdd they were defined from the ramp on. Open: a vgh, or at least
  a defined off state of every line, from the ramp on.
- Left: by hand, only the groups below the selected one need their well to follow sw. The selected
  group's lowest tap sits at least R1(8j)/R1(8j+7) = 1/1.04^7 = 0.76 of the way from sw to X
  (+0.44 V with sw at -1.0 V and X at 0.9 V), and the groups above it carry no current and sit at
  X. A well per group, tied to wl while code[5:3] is above the group and to avss otherwise (a
  thermometer of the group lines, shifted like string A's lines), keeps the selected switches'
  source-to-well at X, so their Ron stops following sw, and vgh can stay fixed.
- Attempt 3, start-up: vgh from three diode-connected PMOS (4u/2u, 4u/2u, 10u/1u, each in its
  own n-well) fed from avdd through 425 kOhm of rhigh, with no reference, so vgh follows avdd
  from the start of the ramp. The 4u/2u pair near threshold falls with temperature and process
  while the resistor's current rises at ff_hot, so the corners nearly cancel: 2.47, 2.55 and
  2.46 V at tt 3.3 V, ss_cold 3.0 V and ff_hot 3.6 V (op by hand; a three-NMOS stack read 2.39
  to 2.65 V, and two long NMOS 2.42 to 2.83 V). The stack and the resistor draw 2.0 uA at tt,
  in place of the follower's 1 uA. A copy of the start-up run at ss_cold with this vgh (1 us
  ramp, 30 us, by hand) passed the former stop: vgh 0.96 V at 1.95 us, 2.11 V at 8 us and
  2.547 V at 30 us, string A's lines at wl. The stack's level rises with avdd (2.63 V at
  ss_cold with 3.3 V), so a cold ss part at 3.6 V would sit near 2.7 V.
- With that vgh, selector at ff_hot (copy of the run by hand): codes 0, 48 and 63 read 13.51,
  7.94 and 6.35 mV. Two ways to take the rest, by hand at ff_hot, code 48: 2u two-finger tap
  switches (drain inside) 5.66 mV, 8u group switches 7.45 mV; both together about 5.2 mV, and
  the wider taps add 40 % to each off switch's capacitance on the string (0.65 to 0.91 fF),
  where the lag already reads up to 7.4 ns of its 10 ns at ff_hot (docs/lag.md).
- Attempt 4, the selector: a well per group for string A's switches (ns_core_wells, written by
  scripts/gen_strings.py). Group k's well is tied to wl by the group lines of groups k+1 to 7
  and to avss by those of groups 0 to k, so exactly one tie is on; group 7's switches sit on
  avss. The selected switches keep their well at avss, so their Ron no longer follows sw:
  `signoff sim signoff/nanosense.toml selector --corner ff_hot -j 2`, schematic, guesses not yet
  regenerated: 1.57 and 0.47 mV at codes 63 and 48.
- Codes the selector bench does not run: by hand at ff_hot, code 0 reads 7.65 mV on the circuit
  before this fault's fix (commit c2c833d), 14.37 mV after attempt 2, 11.87 mV after attempt 4,
  and code 8 7.11 mV. At code 0 the group wells change nothing (every well sits on avss) and the
  wider taps took off only 1 mV, so the selected switch's body effect is not what bends the low
  codes; the bend grew from 7.65 to 14.37 mV when the lines' high fell from avdd to vgh.
- The rows after attempt 4, guesses regenerated (commit 6cb369f), `signoff sim
  signoff/nanosense.toml BENCH --corner C -j 2`, schematic:

  | bench | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | selector, leak_mv, codes 63 and 48 | 0.32, 0.30 | - | 1.57, 0.47 (guesses before regeneration) |
  | devv, vmax_v (V), code 63 | - | - | 3.6020 |
  | startup | - | stopped at 1.77 us | - |

  devv's worst is still the 2 mV kick beyond avdd on the decoders' and shifters' rails (3.602 V,
  xdec_group); string A's switches read at most 3.4505 V (g-b), the wells' ties 3.4550 V, and
  vgh stays within 2.451 to 2.461 V. The start-up run at ss_cold stopped with 'timestep too
  small' 0.77 us after the 1 us ramp on the isolbox diode of the wl well (xiso_a), where the copy
  with attempt 3 alone had run through 30 us: the group wells, tied by lines that sit at about
  0.9 V then, float with the wl well at start-up. Open: a defined state of the group wells from
  the ramp on (each well's own rhigh to avss, as xrw holds wl, is being tried).
- Not landed: the circuit of attempts 3 and 4 (vgh from a PMOS stack, a well per group) stays on its
  own branch, because the start-up bench stops at ss_cold on it ('timestep too small' on xiso_a's
  diode at 1.77 us, signoff sim of the merged circuit, schematic), and bias_startup is a met row.
  The sensor lands with its gate lines on avdd, so device_voltage reads 4.60 V and stays in
  signoff/pending with selector_stress.

## Range 1 dips at the filter's corner at ss_cold: B's and C's cascodes in triode

With the bias on rhigh alone, the tau bench's flatness in range 1 at ss_cold read 16.65 %
(`signoff sim signoff/nanosense.toml tau --corner ss_cold --at range=1 -j 2`, schematic; it read
5.30 % on the first cut's bias). The sensed transfer of each inductor, from that run's tau_h.txt:

| inductor at -40 C | code | flat | where | |S| at 1 kHz, 1.6 kHz, 40 kHz, 1 MHz |
|---|---|---|---|---|
| 2 uH, 25 mOhm | 5 | 16.65 % | 1.58 kHz | 0.861, 0.833, 1.049, 1.037 |
| 4 uH, 25 mOhm | 21 | 11.84 % | 37.6 kHz | 0.936, 0.955, 1.118, 1.100 |
| 8 uH, 25 mOhm | 40 | 5.23 % | 15.8 kHz | 1.002, 1.014, 1.050, 1.011 |

- The term is a dip at the filter's corner followed by a shelf above a few kHz: the filter's time
  constant below a few kHz is not the one above, and the code search at the -45 deg point splits
  the two.
- Cause, from diagnostic copies of ip/ with one part ideal (AC of the tau deck's circuit at
  ss_cold, range 1, codes 6, 24 and 42; scripts/lag.py's parts, build/flat, not committed): the
  ideal buffer, vsref held by 1 F, the followers' capacitors out and an ideal ns_div leave the
  dip; ideal copy cascodes take it from 18.3 to 3.7 % at code 6 and from 11.1 to 4.6 % at code 24.
  Operating points at ss_cold, range 1: iout sits at vsref's level, 0.83 V at 3.0 V, and B's
  cascode keeps 34, 30, 19, 11 and 5 mV at codes 0, 6, 24, 42 and 63 (C's 10 to 55 mV). In
  triode it passes M3's output resistance to iout, where in range 1 it meets ns_div's 24 MOhm
  (38 MOhm at -40 C) with 8 pF, a corner near the filter's own. In range 0 iout is vc, held by
  the loop, so only range 1 shows it. The first cut's bias left B's cascode 62 mV.
- B's and C's cascode gates lowered by an ideal source (diagnostic copy), the same runs:

  | shift | 2 uH at code 5 | 2 uH at code 6 | 4 uH at code 24 |
  |---|---|---|---|
  | none | 16.65 % | 18.30 % | 11.12 % |
  | 30 mV | 6.52 % | not run | not run |
  | 40 mV | 4.96 % | not run | not run |
  | 60 mV | not run | 1.51 % | 3.26 % |
  | 100 mV | not run | 1.65 % | 3.31 % |

- Lowering vcn for all four cascodes is closed: at ss_cold, code 0 the copies keep 0.356 V in
  the headroom bench (`signoff sim ... headroom --corner ss_cold --at code=0`: sink 0.307, copy
  0.356, cascode 0.632 V) and 0.322 V at ff_hot. The vcn branch's two knobs, the diodes' width and
  the rhigh under them, move vcn at ss_cold and ff_hot in the same ratio (op sweep, diodes 20u,
  6u and 2u, rhigh 24u, 12u and 4u), so neither takes vcn down at ss_cold alone.
- Attempt 1 (taken back): xmc_b and xmc_c take their gate from vcnl, 10 um of rhigh under vcn in the same
  branch (xrt; xrc shortened from 24 to 14 um, so vcn stays). The shift follows I*R on rhigh:
  about 49, 63 and 75 mV at ss_cold, tt and ff_hot. A's and D's copies keep vcn, so B's copy
  sits that much lower than A's; M3's degeneration keeps the current's change near 0.02 % per
  50 mV (by hand), and its drift over the corners is what the trim rows see.
- Runs of attempt 1 (`signoff sim signoff/nanosense.toml tau --corner ss_cold,ff_hot --at range=1
  -j 2`, schematic):

  | inductor | ss_cold: code, flat, lag | ff_hot: code, flat, lag |
  |---|---|---|
  | 2 uH, 25 mOhm | 6, 0.84 %, -6.8 ns | 20, 4.26 %, 3.0 ns |
  | 4 uH, 25 mOhm | 24, 3.29 %, -2.3 ns | 38, 5.32 %, 2.9 ns |
  | 8 uH, 25 mOhm | 42, 6.45 %, -4.5 ns | 56, 5.06 %, 4.9 ns |

  The dip is gone: range 1 at ss_cold reads 6.45 % (was 16.65 %), at ff_hot 5.32 % (was 5.31 %),
  lag_ns -6.84 to 4.87 ns. What is left at ss_cold is another term: 8 uH at code 42 reads 0.936 at
  1 MHz, a loss that rises with the frequency, the lead's cos(phi) and ns_buf's 0.979 at 1 MHz
  (sections above), which the cascodes' shelf had partly hidden.
- Range 0 with attempt 1 (`signoff sim signoff/nanosense.toml tau --corner ss_cold,ff_hot --at
  range=0 -j 2`, schematic): ss_cold 4.01, 2.83 and 6.46 % at codes 9, 26 and 44 (was 4.26 % at
  most), ff_hot 2.88, 4.89 and 5.03 % (was 4.97 %); lag_ns -6.85 to 8.06 ns. Range 0's 8 uH at
  ss_cold moves past 5 %, so attempt 1 is taken back and ip/ is as before it. Open: why B's
  cascode in saturation costs range 0's longest inductor 2.2 % at ss_cold (the follower
  capacitors return into cb, whose impedance the cascode's region sets, is the first suspect),
  and a gate for B and C whose shift does not grow toward ff_hot, where B's copy in the headroom
  bench was not checked.


## CI of 43dd971 failed

- SIGNOFF FAIL after 3688 s of spec check (clean-clone CI run, schematic): ripple 11.44 % at
  ss_cold, tank 2; the start-up bench's 1 us ramp stopped at ss_cold; one trim run failed in
  ngspice (ss_cold, code 0, 1.0 V rail, sample 14); the selector bench at ss_cold timed out at 30
  min with code 0 added. All at ss_cold, where the bias on rhigh alone gives 0.52 of tt's current;
  none of these was run at ss_cold on the merged circuit before CI. The start-up stop is mended
  (section below); the operating points are mended too (section below), and ripple by the cascode gate (section below).

## Operating points at ss_cold on the bias on rhigh alone

- Found by the clean-clone CI run of 43dd971 (section above): the selector bench at ss_cold, code
  48, failed dynamic gmin, true gmin and source stepping and ran past 30 minutes in the transient
  op; 144 of the trim bench's 240 searches and 46 checks fell to gmin stepping (18 and 24 on the
  earlier bias), and one check (ss_cold, code 0, 1.0 V rail, sample 14) failed on KLU and SPARSE.
- Term, from op-only hand decks of the whole sensor (schematic):
  - Nominal points are not it. At ss_cold, code 48, trim 32 (sw at vo through the tank) Newton
    converges from the guesses in 35 iterations, and every guessed analog node is within 0.1 mV
    of the solution; at tt, code 63, trim 16 in 19 iterations.
  - A mismatch sample is (trim search, tt, code 63, trim 16, sample 1: 1,448 iterations by gmin
    stepping). Its guessed nodes are within 28 mV of its solution, vc and ns_buf's tail the most
    (the sample's offset times four). With every guessed node set to the solution Newton takes 20
    iterations; with ns_buf's ten nodes alone 22, the top cell's 64 alone 20, and with the core's
    72 alone it fails outright. The loop that joins them ends at the sensor's two outputs, vsense
    and vsref, the only nets of the loop with no guess: they are the benches' nets, outside xdut,
    so scripts/gen_nodeset.py never read them. Guessed alone, at the nominal solution or at
    0.913 V both, they take the same sample by Newton in 20 iterations.
  - The search's second point (trim 48) still fell to gmin stepping: it was reached by altering
    trim5's source with no reset, and ngspice evaluates the guesses when it reads the deck, so
    ns_vref's trim decoder lines (and rn and rp at the check's range step) were guessed at the
    last point's pins, a full supply off. With a reset both points converge by Newton: 6.2 s
    against 23.1 s for the search.
  - The selector's first point: an op at sw = 1.1 V on SPARSE converges by Newton in 36
    iterations, but the dc sweep's first point from the same guesses failed every stepping (also
    with itl2 = 150). With vsense and vsref guessed it solves by dynamic gmin stepping (1,891
    iterations, 63 s), as on the earlier bias. Why the sweep's first point and the op differ is
    not found.
- Fix: gen_nodeset writes guesses for vsense and vsref, as for the sensor's own nodes (files
  regenerated, the other 358 lines unchanged); benches/trim.py resets before every point after the
  first, so that the guesses follow its code, range and trim (the alter step of "CI took 40
  minutes" is taken back). No tolerance or row changed.
- Runs, before from the CI run of 43dd971 (same circuit, same seeds, CI's load), after with
  `signoff sim signoff/nanosense.toml trim --corner C --samples 4 -j 2`, `... selector
  --corner ss_cold -j 2` and `... headroom --corner ss_cold --at code=48,63 -j 2` (schematic).
  An operating point is counted where its log says 'Starting dynamic gmin stepping'.

  | run | ops to gmin stepping, before | after | run time, before | after |
  |---|---|---|---|---|
  | trim, ss_cold, samples 1 to 4 (16 runs, 64 ops) | 23 (14 search, 9 check) | 0 | 548 s summed | 231 s summed |
  | trim, tt, samples 1 to 4 (16 runs, 64 ops) | 20 (14 search, 6 check), 1 rerun on SPARSE | 0 | 500 s summed | 208 s summed |
  | selector, ss_cold, codes 63, 48, 0 | code 48 failed; timed out at 30 min | codes 63 and 48 by gmin stepping | over 30 min | 2 min 3 s |
  | headroom, ss_cold, codes 48 and 63 | KLU failed; rerun on SPARSE by gmin stepping | 1 each, on KLU | 65 and 86 s | 16 and 14 s |

  The trim codes are the same and the offsets move by at most 0.2 uV. selector_leak reads 0.804,
  1.296 and 4.951 mV at codes 63, 48 and 0 (4.951 mV within 0.05 mV of its 5 mV). Sample 14's
  failed check (ss_cold, code 0, 1.0 V rail), its deck from the CI run with the new guesses,
  converges by Newton on KLU in 6 s (-0.201 and -0.211 mV). headroom_vds reads the same
  0.3844 and 0.5072 V; that deck holds sw away from the guesses' state, so it still steps gmin once.
- Left: the decoders' NAND stack nodes under an off NMOS sit up to 1.87 V at ss_cold, against
  their 0.05 V guess, in every point; they did not stop Newton in these runs. Why the bias on
  rhigh alone turned a few mV of offset into a gmin stepping was not split.

## Start-up at ss_cold stopped on the start-up stack's floating nodes

- The start-up bench stopped at ss_cold with 'timestep too small' on string A's isolbox diode
  (xiso_a), the 1 us ramp at 2.146 us and the 10 us ramp at 6.009 us (clean-clone CI run of
  43dd971, schematic). The well is not the cause: in hand copies of both runs, cut a little
  after those times, wl stays within -6 and +14 mV of avss and every gate line of string A sits
  at wl or avdd.
- Cause: ns_bias's pull-up was four 0.3u/100u PMOS in series, and the three nodes between them
  join only channels and reverse-biased junctions to the n-well at avdd. As avdd rises, each
  channel turns on and the model's quasi-static charge takes the drain's share of its 70 fF from
  the node below, with nothing to supply it: kick1, kick2 and kick3 fall to -13, -12 and -11 V
  one after another and snap back when the next device conducts. The stops fall on the snaps:
  kick3 rises through 0 V at 2.152 us in the 1 us ramp and kick2 at 6.009 us in the 10 us ramp
  (hand copies, ss_cold, schematic). The stack alone on a ramp does the same (-12.8 V), and with
  the kit's NQS model still -4 V (that run stopped too, at 3.9 us). Not checked: the earlier
  stops on xiso_a (1.77 and 1.95 us on the gate-line rail's circuit, 5.3 to 6.03 us on 10 us
  ramps) fall in the window where the stack's nodes swing.
- Fix: one 0.3u/100u PMOS pulls kick up, so kick is the only node and xnsense's drain junction
  holds it: alone on a ramp it dips to -0.44 V at ss_cold and is up by 1.1 us. It gives 0.28,
  0.30 and 0.32 uA at ss_cold, tt and ff_hot (0.48 uA at ff, -40 C, 3.6 V) against 0.07 to 0.08
  uA for the stack, so xnsense is four 5u/2u units, W/L 10, twice the pair's current. The cell
  keeps six MOS after its references in the same places, so every later device keeps its
  mismatch draw (w, l, delvto and factuo of xm1_a, xm2_b, ns_vref's xbias_1 and xnkick equal
  before and after, seed 1, tt).
- Runs, `signoff sim signoff/nanosense.toml startup --corner C -j 2`, schematic, 1 us and 10 us
  ramps:

  | corner | t_us | t_ref_us | t_vsense_us | before (CI of 43dd971) |
  |---|---|---|---|---|
  | ss_cold | 1.370, 6.371 | 8.100, 11.975 | 187.33, 191.19 | stopped at 2.146 and 6.009 us |
  | tt | 1.168, 5.644 | 2.612, 10.036 | 124.35, 128.34 | 4.784, 11.381; 6.175, 12.786; 128.01, 133.48 |
  | ff_hot | 1.330, 5.006 | 1.944, 10.000 | 76.63, 80.48 | 1.568, 8.203; 2.137, 9.950; 77.01, 82.86 |

  The bias current is within 10 % by 1.2 to 1.4 us on the 1 us ramp and by 5.0 to 6.4 us on the
  10 us ramp, with AVDD at 1.8 to 1.9 V there, against 4.8 and 11.4 us at tt before: the pull-up is
  four times stronger. vsense still settles with the filter's own time constant.
- The dc bench at ss_cold on the new pull-up, guesses regenerated (`signoff sim
  signoff/nanosense.toml dc --corner ss_cold -j 2`, schematic): gain 3.9967, 3.9952, 3.9776 and
  3.9764 (tanks 1 and 2, 1.0 and 1.5 V rails), as in the CI run of 43dd971 (3.99666 to
  3.97635); kick settles at 6 to 14 mV over the corners, so xnkick is off.

## B's output cascode at 0.02 V at ss_cold (range 1)

- Seen: ripple 11.44 % at ss_cold, tank 2 (clean-clone CI run of 43dd971), and range 1's dip in
  flatness there. The dc bench read B's copy cascode at 0.022 V of Vds at ss_cold, tank 2, 0.12 V
  at tt.
- Cause (dc op, ss_cold, tank 2): iout sits at vref, 8/29 of avdd, so 0.83 V at 3.0 V, while the
  cascode gate came from ib_core through two diodes and 24u of rhigh, a level that rose 0.11 V at
  ss_cold and does not follow the code: vcn 1.718 V put cb at 0.821 V, 8 mV under iout, while the
  copy M3 kept 0.53 V. The copies' own current follows V(xr)/R1(code), so a fixed gate also moves
  the split by 0.14 V between tank 1's code and tank 2's.
- Fix: vcn from a leg on the copies' own law: a source on the replica's gate line with gm2's source
  ladder (I_B/10), a diode at the copy cascodes' density, and a 0.56 V ladder on the same code law
  (scripts/gen_strings.py, ladder casc). C's and D's cascodes went from 8u to 40u: at 8u they ran
  at 2.5 times B's density, and with the lower gate C's copy fell into triode at 1.5 A at ff_hot
  (dc gain 4.065). A first cut at a 0.45 V ladder gave the copies 0.10 V and a gain of 5.47.
- Runs (signoff sim of the dc bench at each corner, schematic, on the merged circuit's branch):

  | corner | dc gain | B's copy M3, min | B's cascode, min |
  |---|---|---|---|
  | tt | 3.978 to 3.994 | 0.239 V | 0.230 V |
  | ss_cold | 3.979 to 3.997 | 0.200 V | 0.209 V |
  | ff_hot | 3.975 to 3.989 | 0.276 V | 0.252 V |

  The ripple and flatness rows at ss_cold on this circuit come from the clean-clone CI run that
  follows it; they were not run on their own first.

- The clean-clone CI run of dec11c2 (the 0.56 V ladder) met ripple at every corner (0.25 to
  5.32 %; ss_cold tank 2 4.68 %, was 11.44 %) and the start-up rows, but headroom_vds read
  0.183 V at ss_cold, code 63: at sw = 1.8 V and the 1.5 V rail A's copy carries the follower's
  largest current and kept 0.18 V, while its cascode, whose drain is pin, kept 1.2 V (hand probe of
  that run's headroom deck). The ladder went to 0.64 V: headroom 0.258 and 0.276 V at ss_cold
  (codes 63 and 0), 0.315 and 0.322 V at tt; dc gain 3.988 to 3.998 at ss_cold with B's copy
  0.276 V and B's cascode 0.116 V at tank 2 (signoff sim of the headroom and dc benches,
  schematic). Ripple, flatness and the other corners were not rerun on the 0.64 V ladder.
- The same CI run read offset_trimmed at 4.82 mV at ss_cold, code 0, 1.5 V rail, sample 6 (4.85 mV
  on the 0.64 V ladder, signoff sim of the trim bench, 6 samples). On the circuit of 43dd971 the
  same sample read 4.18 mV, in the run whose failed trim run hid the row; on the older bias it was
  -0.76 mV. So the trimmed offset's drift to ss_cold comes with the bias on rhigh alone and not with
  the cascode gate; its term is not split yet.
- The same CI run gave no switching gain (row sense) at ss_cold, tank 2: the cycle mean still moved
  by -2.27 % of K*R*I after 20 us, past the ripple deck's 2 % bound (-1.38 % on the circuit of
  43dd971); the 0.64 V ladder reads -2.25 % (signoff sim of the ripple bench, ss_cold, tank 2,
  schematic), with ripple 4.80 %. Not split yet; kept in signoff/pending.
- On the 0.64 V ladder: headroom 0.365 and 0.376 V at ff_hot (codes 0 and 63), flatness 3.72 and
  7.42 % at tt (signoff sim of the headroom and tau benches, schematic).

## The selector deck prints a leak from an aborted sweep

- Seen: in the clean-clone CI run of cca9146 the selector bench at tt, code 48, stopped its dc
  sweep at vsw = 0.3 V ('timestep too small' on string A's isolbox diode, after gmin and source
  stepping failed), and the deck still printed leak_mv = 0.00967 from the vectors of the partial
  sweep. signoff refused the run on ngspice's errors, so the row shows no value at tt, not a pass.
- Cause: benches/selector.sp takes the worst deviation over points 9 to 21 of whatever the sweep
  returned, and does not check that the sweep reached its last point.
- Fix: not made yet. The deck must print no figure unless all 22 points are there. Kept in signoff/pending (selector_leak).
