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
operating point takes 8 to 14 s, and that sets the length of CI.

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

Ripple bench at tt, tank 2 (8 uH, 25 mOhm, range 1): the cycle-mean of vsense falls by 3 mV over
20 cycles while i_L is steady, so the switching gain moves from 4.01 to 3.84 and the settling
check refuses to print it. The mean error current into the 40 pF node is about 8 nA, against a
signal current of 13 nA (25 mV over 4*R1 of 480 kOhm). Likely causes, not yet separated: the
dead time, when sw goes to -1.5 V and follower A runs out of bias (I_B*R1 = 2.25 V against
X + 1.5 V = 2.4 V), and the current dependence of the mirror ratio while A's current switches
between 0.2 and 1.8 times I_B. Open; see signoff/pending.

## Beta multiplier spread with rhigh alone

ns_bias with an rhigh resistor gave an output-current ratio ff_hot/ss_cold of 3.8, against the
2.5 of the budget: rhigh's corner spread and its -2300 ppm/C add to the rise of kT/q. Fix in the
first cut: a quarter of the resistor is rhigh and the rest rppd, ratio 2.2. This departs from
the specification's rhigh beta multiplier and is listed in signoff/pending.

## Trim step against trim span

The plan asks for a step of at most 1.0 mV and a span of at least +-30 mV, and the 64 codes run
from -32 to +31 steps, so the step must lie between 0.968 and 1.0 mV. The first aim of 0.9 mV
could not meet the span; the step is 0.985 mV at tt (0.976 at ss_cold, 0.994 at ff_hot, from
the block's own test run, not from a CI run).
