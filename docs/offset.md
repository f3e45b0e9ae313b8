# Offset terms and range 1

The offset of gm1 at zero current, both terminals at the rail V_r, is
V_os = V_B·(e_IB + e_k) + (V_r − X)·(e_k − e_R) − dX, with V_B = I_B·R1 = 2.25 V: every matched
current that carries I_B turns its ratio error into V_B times that error at the input. This page
splits the offset into those terms by a run of the sensor, shows the split of the first cut, of
a redesigned core that was tried and taken back (attempt 1, in commits 2b754db and c33a3f3) and
of the core in the project (attempt 2, which starts from attempt 1) and of its tapered
degeneration ladders, which hold the offset at every code, and records range 1's candidates on
their critical cases.

## The term run (`make offset-terms`)

`make offset-terms` (scripts/offset_terms.py) runs the whole sensor at typical models without
mismatch, 3.3 V, trim 32, both terminals at the 1.2 V rail through tank 1 (the circuit of
benches/offset.sp), in range 0 and range 1 at 27, −40 and 85 C, at code 0 and at the top code of
each group of eight (7, 15, ..., 63), where the group's I·R_d is least and its MOS term largest.
It writes a table per code and a summary of each term by code against its raw budget to
build/offset-terms/table.md and, per case, every device's sigma and contribution.

- Each moved device gets a source in series: at the gate of a MOS device (a threshold shift), at
  terminal 1 of a resistor (1 % of its own drop at the operating point is a 1 % larger value).
  One DC sweep of a selector sets each source to +1 mV and −1 mV at its own two points, each point
  starting from the last; the sensitivity is the central difference. A 1 Hz AC run agrees within
  0.07 % but costs 11 s a device; `sens` and `tf` stop ngspice on this netlist.
- A series chain (a tapped string or ladder whose unused taps feed switches that are off) gets one
  source for its used part, and each segment counts with its share of the chain's resistance and
  its own sigma. Moving each of strings A and B's 142 segments alone gives 1.5168 mV against
  1.5170 mV for the chains.
- Sigma: MOS A/sqrt(W·L) with W the total width (the kit's mismatch library draws delvto on the
  total width, whatever ng is), A = 7 mV·µm (hv NMOS) or 4.5 mV·µm (hv PMOS); resistors
  A/sqrt(W·L) with A = 5 %·µm (rhigh) or 1.5 %·µm (rppd).
- A group's share is the root-sum-square over its devices of sensitivity·sigma. "To −40 C" and
  "to 85 C" are what a trim at 27 C leaves: the root-sum-square of each device's change of
  contribution. "R1 against R0" is the same between the ranges at 27 C.
- A check of 20 fixed-seed samples of the kit's mismatch models (range 0, 27 C) follows the table.
- The group table at the top of the script is the one place to edit when instance names change.
  The run stops with a message when a pattern matches no device, an operating point or the sweep
  fails, a central difference is not symmetric, or a printed value is missing or garbled.
- `--rev COMMIT` runs the circuit of a commit, `--mc 0` skips the mismatch check (made at the
  last code), `--codes` picks codes, and `--temps 27` leaves out the trim's residual columns.
  The whole run, 54 cases and the 20-sample check, took 29.9 min on two ngspice processes
  beside other work (the −40 C cases 1.5 to 4 min each, the others about 30 s).
- The ladder switches counted are those of the code's group, the ones that carry current.

## First cut

The circuit is the first cut's ip/ and benches/, as in commit 8d0fa18:
`python3 scripts/offset_terms.py --rev 8d0fa18`, schematic, 11.1 min.

All figures are mV sigma at the input. In five of the six runs, ngspice fell back to dynamic
gmin stepping at one to three points (most often in range 1). Each of those points converged,
and every central difference passed the symmetry check.

| group | term | devices | R0 27 C | R0 to −40 C | R0 to 85 C | R1 27 C | R1 to −40 C | R1 to 85 C | R1 against R0 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| follower bias sources | dvth | 4 | 27.108 | 6.720 | 4.311 | 27.109 | 6.721 | 4.290 | 0.001 |
| path A sink and copy MOS | dvth | 8 | 42.086 | 8.890 | 6.413 | 66.512 | 14.096 | 10.136 | 51.519 |
| path A degeneration | rd | 8 | 0.912 | 0.005 | 0.007 | 1.432 | 0.005 | 0.011 | 1.105 |
| path B sink and copy MOS | dvth | 8 | 42.063 | 8.877 | 6.399 | 66.479 | 14.061 | 10.145 | 51.493 |
| path B degeneration | rd | 8 | 0.911 | 0.005 | 0.007 | 1.431 | 0.004 | 0.010 | 1.104 |
| gm2 paths C, D MOS | dvth | 16 | 9.498 | 2.752 | 1.654 | 15.040 | 4.342 | 2.554 | 11.652 |
| gm2 paths C, D degeneration | rd | 16 | 0.018 | 0.001 | 0.000 | 0.029 | 0.002 | 0.000 | 0.022 |
| output mirror MOS | dvth | 2 | 23.761 | 5.803 | 3.843 | 37.784 | 10.212 | 6.311 | 14.024 |
| output mirror degeneration | rd | 2 | 1.526 | 0.042 | 0.008 | 0.596 | 0.024 | 0.001 | 0.930 |
| cascodes | ratio | 18 | 0.143 | 0.052 | 0.028 | 0.283 | 0.104 | 0.056 | 0.245 |
| level shifters | ratio | 8 | 0.115 | 0.009 | 0.007 | 0.115 | 0.009 | 0.007 | 0.001 |
| followers' M1 | dx | 4 | 2.545 | 0.095 | 0.065 | 2.545 | 0.095 | 0.064 | 0.000 |
| strings A, B | ratio | 142 | 1.517 | 0.090 | 0.081 | 1.517 | 0.091 | 0.081 | 0.000 |
| strings C, D | ratio | 142 | 0.025 | 0.010 | 0.009 | 0.024 | 0.010 | 0.006 | 0.001 |
| replica | dx | 73 | 0.036 | 0.022 | 0.021 | 0.030 | 0.036 | 0.009 | 0.006 |
| gate references and vref buffer | dx | 40 | 0.004 | 0.001 | 0.003 | 0.004 | 0.002 | 0.003 | 0.001 |
| output buffer input pair and load | dx | 4 | 0.005 | 0.001 | 0.000 | 0.006 | 0.001 | 0.001 | 0.001 |

| term | raw budget | residual budget | R0 27 C | R0 to −40 C | R0 to 85 C | R1 27 C | R1 to −40 C | R1 to 85 C | R1 against R0 | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| dvth: dVth of the V_B-carrying pairs | 3 | 0.8 | 70.215 | 15.628 | 10.870 | 105.982 | 23.764 | 16.445 | 75.088 | raw over, residual over |
| rd: degeneration resistor ratio | 3 | 0.3 | 1.998 | 0.043 | 0.013 | 2.110 | 0.025 | 0.015 | 1.818 | raw within, residual within |
| ratio: string ratio and copy gain | 1 | 0.6 | 1.528 | 0.105 | 0.086 | 1.548 | 0.138 | 0.099 | 0.245 | raw over, residual within |
| dx: followers' M1 pair and references | 1.5 | 0.2 | 2.545 | 0.097 | 0.068 | 2.545 | 0.101 | 0.065 | 0.006 | raw over, residual within |
| all groups | | | 70.306 | 15.629 | 10.871 | 106.045 | 23.765 | 16.445 | 75.110 | |

Mismatch check (20 samples, range 0, 27 C): mean 6.51 mV, sigma 56.17 mV (±16 % for 20
samples), against 70.31 mV from the groups.

What the table shows for the first cut:
- The undegenerated MOS devices that carry V_B/R1 give nearly all of the offset: the sink and copy
  devices, the bias sources and the output mirror.
- Range 1 leaves one copy unit of four and raises paths A and B from 42 to 66 mV. Against range
  0 it moves the offset by 75 mV sigma, far beyond the 0.5 mV budget of the range term.
- The bias PMOS pair xp_a/xp_b moves the offset by 36.3 mV per mV of Vth: 18.2 mV each, 25.8 mV
  for the pair. This is about half of the weak-inversion estimate V_B/(n·U_T), so the 2 µm
  devices are not in weak inversion.
- The resistor terms are small next to the MOS terms. Strings A and B (1.5 mV) and the followers'
  M1 (2.5 mV) are over their raw budgets. Both stay within their residual budgets.
- At trim 32, vgb is vga's own tap through the trim selector, so no device in ns_vref sets vga
  against vgb. The reference group only moves all the gates together (0.004 mV).
- The buffer sits inside gm2's loop (0.005 mV).
- The cascodes (0.14 to 0.28 mV) and the level shifters (0.12 mV) hardly count.

Not run: other corners, rails and codes, and devices outside the table: the bias block, the
selectors and the trim string.

## Attempt 1: a redesigned core (taken back, the start of attempt 2)

Attempt 1 redesigned the core's current paths to the rules of the architecture's offset section: every
device that carries V_B/R1 has an rhigh source ladder stepped by code[5:3], whose drop at the top
code of each group is 0.25 V (sinks and copies), 0.4 V (bias sources) or 0.35 V (output mirror);
rhigh, like the strings, keeps that drop fixed over process and temperature, so the trim at 27 C
holds at every corner. The ladders are 5,600 to 7,300 µm² at code 63, the sinks and copies
960 µm², the bias sources 400 µm², the output mirror 200 µm², the followers' M1 80 µm².

The term run on that design (its group table, in commit c33a3f3; schematic, 6.6 min), before
the last change of its cascode bias:

| group | term | devices | R0 27 C | R0 to -40 C | R0 to 85 C | R1 27 C | R1 to -40 C | R1 to 85 C | R1 against R0 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| follower bias sources MOS | dvth | 4 | 1.159 | 0.030 | 0.028 | 1.159 | 0.030 | 0.028 | 0.000 |
| follower bias sources degeneration | rd | 32 | 1.826 | 0.004 | 0.005 | 1.826 | 0.004 | 0.005 | 0.000 |
| path A sink and copy MOS | dvth | 2 | 2.008 | 0.060 | 0.057 | 2.008 | 0.060 | 0.057 | 0.000 |
| path A degeneration | rd | 16 | 2.225 | 0.025 | 0.024 | 2.225 | 0.025 | 0.024 | 0.000 |
| path B sink and copy MOS | dvth | 2 | 2.008 | 0.060 | 0.057 | 2.008 | 0.060 | 0.057 | 0.000 |
| path B degeneration | rd | 16 | 2.225 | 0.025 | 0.024 | 2.225 | 0.025 | 0.024 | 0.000 |
| gm2 paths C, D MOS | dvth | 4 | 0.642 | 0.032 | 0.030 | 0.642 | 0.032 | 0.030 | 0.000 |
| gm2 paths C, D degeneration | rd | 32 | 0.439 | 0.019 | 0.018 | 0.438 | 0.019 | 0.017 | 0.000 |
| output mirror MOS | dvth | 2 | 1.863 | 0.050 | 0.047 | 1.863 | 0.050 | 0.047 | 0.000 |
| output mirror degeneration | rd | 16 | 2.316 | 0.027 | 0.025 | 2.317 | 0.027 | 0.025 | 0.000 |
| ladder switches, group 7 | rd | 15 | 0.002 | 0.001 | 0.001 | 0.002 | 0.001 | 0.001 | 0.000 |
| cascodes | ratio | 6 | 0.011 | 0.003 | 0.001 | 0.011 | 0.003 | 0.001 | 0.000 |
| gate-line drivers | ratio | 16 | 0.018 | 0.002 | 0.002 | 0.018 | 0.002 | 0.002 | 0.000 |
| followers' M1 | dx | 4 | 0.975 | 0.006 | 0.006 | 0.975 | 0.006 | 0.006 | 0.000 |
| strings A, B | ratio | 142 | 0.454 | 0.034 | 0.032 | 0.454 | 0.034 | 0.032 | 0.000 |
| strings C, D | ratio | 142 | 0.036 | 0.015 | 0.014 | 0.036 | 0.015 | 0.014 | 0.000 |
| replica | dx | 81 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| gate references and vref buffer | dx | 40 | 0.001 | 0.001 | 0.001 | 0.001 | 0.000 | 0.001 | 0.000 |
| output buffer input pair and load | dx | 4 | 0.000 | 0.000 | 0.000 | 0.231 | 0.010 | 0.003 | 0.231 |

| term | raw budget | residual budget | R0 27 C | R0 to -40 C | R0 to 85 C | R1 27 C | R1 to -40 C | R1 to 85 C | R1 against R0 | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| dvth: dVth of the V_B-carrying pairs | 3 | 0.8 | 3.646 | 0.108 | 0.102 | 3.646 | 0.108 | 0.102 | 0.000 | raw over, residual within |
| rd: degeneration resistor ratio | 3 | 0.3 | 4.335 | 0.049 | 0.046 | 4.335 | 0.049 | 0.046 | 0.000 | raw over, residual within |
| ratio: string ratio and copy gain | 1 | 0.6 | 0.456 | 0.038 | 0.035 | 0.456 | 0.038 | 0.035 | 0.000 | raw within, residual within |
| dx: followers' M1 pair and references | 1.5 | 0.2 | 0.975 | 0.006 | 0.006 | 1.002 | 0.012 | 0.007 | 0.231 | raw within, residual within |
| all groups | | | 5.766 | 0.124 | 0.117 | 5.770 | 0.124 | 0.117 | 0.231 | |

Mismatch check (20 samples, range 0, 27 C): mean −0.81 mV, sigma 4.66 mV, against 5.77 mV from
the groups. The offset bench on an earlier state of the same design at tt (`signoff sim
signoff/nanosense.toml offset --corner tt --samples 30`, schematic, the circuit of commit
2b754db) gave 3 sigma from −18.1 to 15.5 mV over both rails and ranges, against ±25 mV;
the trim bench at tt (20 samples) −1.62 to 1.25 mV, against ±4 mV. Neither ran at the other
corners.

- Every term's residual after the trim is 0.12 mV or less: the rhigh ladders track R1.
- The raw offset is set by the ladders' ratio (4.3 mV) and the MOS pairs' threshold (3.6 mV),
  both over the term table's 3 mV each, while the total (5.8 mV sigma) keeps the raw row's 3 sigma
  within 25 mV.
- Range 1 against range 0: 0.23 mV, the output buffer's own offset, which range 1's divider
  passes at a ninth (next section).
- The design was taken back because it broke rows met before: in range 1 at ss_cold no code
  reached 80 us (tau 9.0 %), tank 2's switching run at tt drifted by −6.9 % of K·R·I over its
  20 cycles, so no gain was printed, and the selector bench read 16 to 60 mV at ff_hot. Its
  degenerated output mirror and gate lines were also slower than the first cut's: 13 % ripple
  error at tank 1 and 28 % at tank 2 at tt, against 3.5 and 12.5 %. docs/failures.md has each
  step and its cause.

## Attempt 2: the core in the project

Attempt 2 keeps attempt 1's ladders, areas and drivers and mends the rows attempt 1 broke
(docs/failures.md, "Attempt 2 of the offset redesign"): each gm1 follower's 1 pF returns into the
other path's copy source; the output mirror devices sit in their own wells at 160u/1.25u; 2 uA
sinks on gm1's gate lines keep their drivers on at sw = −1.0 V; the cascode gates and the copy
cascodes are set for 1.4 I_B at ff_hot; range 1's divider is attempt 1's.

The term run on it (`make offset-terms`, schematic, 10.0 min, on commit e882dd3 with one comment
changed in ns_core; it ran beside the clean-clone CI run of that commit):

| group | term | devices | R0 27 C | R0 to -40 C | R0 to 85 C | R1 27 C | R1 to -40 C | R1 to 85 C | R1 against R0 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| follower bias sources MOS | dvth | 4 | 1.152 | 0.037 | 0.046 | 1.152 | 0.037 | 0.046 | 0.000 |
| follower bias sources degeneration | rd | 32 | 1.815 | 0.015 | 0.033 | 1.815 | 0.015 | 0.033 | 0.000 |
| path A sink and copy MOS | dvth | 2 | 1.995 | 0.073 | 0.086 | 1.995 | 0.073 | 0.087 | 0.000 |
| path A degeneration | rd | 16 | 2.210 | 0.041 | 0.056 | 2.210 | 0.041 | 0.056 | 0.000 |
| path B sink and copy MOS | dvth | 2 | 1.997 | 0.072 | 0.086 | 1.997 | 0.072 | 0.086 | 0.000 |
| path B degeneration | rd | 16 | 2.211 | 0.040 | 0.056 | 2.211 | 0.040 | 0.056 | 0.000 |
| gm2 paths C, D MOS | dvth | 4 | 0.639 | 0.035 | 0.040 | 0.639 | 0.035 | 0.040 | 0.000 |
| gm2 paths C, D degeneration | rd | 32 | 0.437 | 0.021 | 0.023 | 0.437 | 0.021 | 0.023 | 0.000 |
| output mirror MOS | dvth | 2 | 2.600 | 0.071 | 0.089 | 2.600 | 0.071 | 0.089 | 0.000 |
| output mirror degeneration | rd | 16 | 2.289 | 0.049 | 0.068 | 2.289 | 0.049 | 0.068 | 0.000 |
| ladder switches, group 7 | rd | 15 | 0.002 | 0.001 | 0.001 | 0.002 | 0.001 | 0.001 | 0.000 |
| cascodes | ratio | 6 | 0.006 | 0.003 | 0.002 | 0.006 | 0.003 | 0.002 | 0.000 |
| gate-line drivers | ratio | 24 | 0.020 | 0.001 | 0.001 | 0.020 | 0.001 | 0.001 | 0.000 |
| followers' M1 | dx | 4 | 0.969 | 0.012 | 0.022 | 0.969 | 0.012 | 0.022 | 0.000 |
| strings A, B | ratio | 142 | 0.451 | 0.037 | 0.039 | 0.451 | 0.037 | 0.039 | 0.000 |
| strings C, D | ratio | 142 | 0.035 | 0.014 | 0.011 | 0.035 | 0.014 | 0.011 | 0.000 |
| replica | dx | 81 | 0.008 | 0.008 | 0.001 | 0.008 | 0.008 | 0.001 | 0.000 |
| gate references and vref buffer | dx | 40 | 0.017 | 0.016 | 0.028 | 0.017 | 0.016 | 0.029 | 0.000 |
| output buffer input pair and load | dx | 4 | 0.003 | 0.003 | 0.009 | 0.233 | 0.011 | 0.008 | 0.230 |

| term | raw budget | residual budget | R0 27 C | R0 to -40 C | R0 to 85 C | R1 27 C | R1 to -40 C | R1 to 85 C | R1 against R0 | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| dvth: dVth of the V_B-carrying pairs | 3 | 0.8 | 4.057 | 0.135 | 0.163 | 4.057 | 0.135 | 0.163 | 0.000 | raw over, residual within |
| rd: degeneration resistor ratio | 3 | 0.3 | 4.301 | 0.080 | 0.112 | 4.301 | 0.080 | 0.112 | 0.000 | raw over, residual within |
| ratio: string ratio and copy gain | 1 | 0.6 | 0.453 | 0.040 | 0.040 | 0.453 | 0.040 | 0.040 | 0.000 | raw within, residual within |
| dx: followers' M1 pair and references | 1.5 | 0.2 | 0.970 | 0.021 | 0.037 | 0.997 | 0.024 | 0.037 | 0.230 | raw within, residual within |
| all groups | | | 6.009 | 0.163 | 0.205 | 6.014 | 0.163 | 0.205 | 0.230 | |

Mismatch check: 20 samples of the kit's mismatch models (seeds 1 to 20, range 0, 27 C, every device and its mobility too): mean -0.33 mV, sigma 5.30 mV (+-16 % for 20 samples), against 6.01 mV from the groups.

- Every residual after the trim at 27 C is within its budget: 0.21 mV at most for the whole sum,
  so the trim holds over temperature.
- Raw, the threshold term (4.1 mV) and the ladders' ratio (4.3 mV) are over the term table's 3 mV
  each; the total, 6.0 mV sigma, still keeps offset_raw's 3 sigma within 25 mV (the CI run's
  offset bench: 3 sigma from −22.2 to 20.1 mV at tt, 30 samples, both rails and ranges, sigma 6.4
  to 7.1 mV). The ladders' ratio is rhigh at 5 %·um; more of it costs area and capacitance at
  the slow sink nodes.
- The output mirror's threshold term rose from 1.86 to 2.60 mV when its wells were tied to the
  sources and its W/L raised at the same area (for the ripple); the mechanism was not split.
- Range 1 against range 0: 0.23 mV, the output buffer's own offset passed by the divider, within
  the 0.5 mV budget.

## Every code: tapered degeneration ladders

Each degeneration ladder is a tapped chain: code[5:3] picks group j, and the source resistor is
segments 0 to j in series. Group j's ratio sigma is sqrt(sum((R_i/R_j)²·sigma_i²)) with
sigma_i = A/sqrt(w_i·l_i), which is above A/sqrt(area) when the segments differ, so at one width
group 0, a single 637 µm² segment of the sink ladder, had 3.0 times group 7's sigma. On that core
(commit c6165be, schematic) the offset bench read a raw sigma of 10.5 to 12.3 mV at code 0 against 6.4 to 7.1 mV at code 63
(tt, 30 samples), 3 sigma about 31 to 37 mV against 25 mV.

As R_j = 1.04⁸·R_(j−1), every group has the same sigma when w_j goes as 1/sqrt(R_j) for j ≥ 1 and
w_0 = 1.54·w_1. scripts/gen_strings.py holds that taper for each ladder at 0.9 of its one-width
code-63 sigma, rounded to measured rhigh widths with group 7 the highest; it prints each group's
sigma and stops if any group is above group 7. The resistances are the one-width ladders', so
every drop and the headroom stay. Each ladder grows about 2.6 times: sink 5,733 to 15,027 µm²,
source 7,245 to 19,156, mirror 6,339 to 16,760, sink2 1,647 to 4,609, source2 2,437 to 6,681;
0.17 mm² for the core's 15 ladders, against 0.065 mm².

The sink ladder (widths 30, 20, 18, 14, 12, 11, 9 and 7 µm), by hand from the script's
arithmetic, and its term in the term run at each group's top code (path A's two sink ladders,
range 0, 27 C; `make offset-terms`, schematic, commit 57cf240, 29.9 min):

| group | codes | area to the group, one width (µm²) | tapered (µm²) | sigma, one width (%) | tapered (%) | path A degeneration, term run (mV) | all groups, term run (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| 0 | 0 to 7 | 637 | 7,130 | 0.1980 | 0.0592 | 1.763 (code 0), 1.742 | 4.623 (code 0), 5.219 |
| 1 | 8 to 15 | 872 | 8,296 | 0.1694 | 0.0585 | 1.771 | 5.317 |
| 2 | 16 to 23 | 1,193 | 9,588 | 0.1448 | 0.0569 | 1.762 | 5.341 |
| 3 | 24 to 31 | 1,632 | 10,657 | 0.1238 | 0.0585 | 1.851 | 5.450 |
| 4 | 32 to 39 | 2,234 | 11,730 | 0.1058 | 0.0593 | 1.910 | 5.534 |
| 5 | 40 to 47 | 3,059 | 12,965 | 0.0904 | 0.0578 | 1.891 | 5.584 |
| 6 | 48 to 55 | 4,188 | 14,094 | 0.0773 | 0.0582 | 1.929 | 5.635 |
| 7 | 56 to 63 | 5,733 | 15,027 | 0.0660 | 0.0613 | 2.051 | 5.829 |

The same term run, each term by code, the larger of the two ranges at 27 C, mV sigma at the
input:

| term | raw budget | code 0 | 7 | 15 | 23 | 31 | 39 | 47 | 55 | 63 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| dvth: dVth of the V_B-carrying pairs | 3 | 2.927 | 3.739 | 3.812 | 3.875 | 3.927 | 3.971 | 4.007 | 4.035 | 4.057 |
| rd: degeneration resistor ratio | 3 | 3.348 | 3.308 | 3.376 | 3.380 | 3.531 | 3.644 | 3.706 | 3.768 | 4.040 |
| ratio: string ratio and copy gain | 1 | 0.800 | 1.167 | 1.177 | 1.066 | 0.925 | 0.785 | 0.658 | 0.547 | 0.453 |
| dx: followers' M1 pair and references | 1.5 | 0.978 | 0.978 | 0.977 | 0.977 | 0.977 | 0.978 | 0.980 | 0.986 | 0.997 |
| all groups | 5 | 4.623 | 5.219 | 5.317 | 5.341 | 5.450 | 5.534 | 5.584 | 5.635 | 5.829 |

What a trim at 27 C leaves at −40 and 85 C is at most 0.225 mV for the whole sum at any of these
codes (0.202 mV at code 63), within every term's residual budget; range 1 against range 0 is
0.019 mV at code 0 and 0.230 mV at code 63, the buffer's offset passed by the divider, which
scales with R1. Mismatch check at code 63: mean −0.36 mV, sigma 5.36 mV (20 samples, ±16 %)
against 5.82 mV from the groups.

The offset bench and the trim bench on the same circuit (`signoff sim signoff/nanosense.toml
offset --corner tt --samples 30 --at code=N -j 2`, and `trim ... --samples 20`, schematic),
mean and sigma of the worse case of both rails and both ranges:

| code | offset_raw: mean, sigma (mV) | mean ± 3 sigma, all four cases (mV) | one-width core, sigma (mV) | offset_trimmed, trim at the code (mV) |
|---|---:|---:|---:|---:|
| 0 | −0.67, 4.54 | −14.30 to 12.97 | 10.5 to 12.3 | −1.07 to 1.04, 80 values |
| 23 | −0.15, 6.84 | −20.66 to 20.36 (1 run of 120 stopped) | 10.8 to 12.4 | not run |
| 31 | −0.15, 6.87 | −20.76 to 20.46 | not run | not run |
| 63 | −1.20, 6.88 | −21.84 to 19.45 | 6.4 to 7.1 | −2.32 to 1.05, 80 values |

- Every group's ladder term is now at most code 63's, and code 63's fell by the ratio of the
  tapered group 7 to the one-width ladder (path A: 2.21 to 2.05 mV). At one width group 0 would
  have been about 6.6 mV by hand (code 63's 2.21 mV times 3.0).
- The raw row holds at every code run, at most 21.8 mV at 3 sigma. The headroom row keeps
  0.280 V at ff_hot (`signoff sim ... headroom --corner ff_hot`; 0.279 V at one width), and
  dc_gain reads 3.994 to 3.996 (`dc --corner tt`).
- The degeneration term still rises from 3.3 mV at code 7 to 4.0 mV at code 63 while the ladders'
  sigma differs by at most 11 % between groups: the rest of the rise is in the sensitivity,
  which the run does not split.
- The sum is over the plan's 5 mV at codes 7 to 63 (5.2 to 5.8 mV): the MOS threshold term is
  3.7 to 4.1 mV at the groups' top codes (2.9 mV at code 0, where I·R_d is 1.32 times larger),
  and strings A and B's ratio, which the taper does not touch, is 1.07 to 1.18 mV at codes 7 to
  23, over its 1 mV budget.
- Code 23 is not a row; its run checks the guesses (benches/nodeset.inc, now a line in the code
  within each group). One operating point of 120 stopped: sample 21, range 0, 1.0 V, where KLU's
  gmin stepping ended in NaN. The guesses made at codes 0, 32 and 63 stopped 3 of 60 there.
  Samples 5 and 21 go to gmin stepping in range 0 at codes 23, 31 and 63 alike, where the
  guesses are the nominal solution, so that miss is the sample's, not the code's.

## Range 1: critical cases

Range 1 must divide gm1 and gm2 by four without moving any matched ratio that carries V_B/R1 by
more than 0.5 mV sigma at the input. Dropping three of four copy units, as the first cut did,
moved the offset by 75 mV sigma between the ranges (first-cut table above).

**Option (a): every current a quarter, resistors and strings four times longer by reconnecting
four parts** (`make range-option-a`, benches/range/option_a.sp, record in
docs/range-option-a.md). Critical case: follower A at tank 2's code in range 1 at ss_cold
(code 39, I_B = 1.14 µA). The copy current settles to 1 % in 2.71 µs after a falling edge
against 50 ns, and string A alone takes 2.68 µs; the switching ripple loses 42.5 %, of which
33 points are string A's own RC (four sub-strings in series give four times the resistance and
four times the capacitance). At tt and ff_hot the loss is 53 and 74 %. Option (a) fails both of
its risks by far.

**Option (c): gm1 and gm2 unchanged, one class-AB divider by four after the subtraction**
(`make range-option-c`, benches/range/option_c*.sp). The divider alone fails: the 50 nA signal of
tank 2 rides on a ±2.4 µA square wave, and the crossover and the 2 to 3 % gain difference between
its N and P halves shift the switching mean by 18 to 21 % sigma over 20 seeds (−0.45, −0.25 and
+11.4 % at tt, ss_cold and ff_hot without mismatch) and drop its ripple gain to 0.10 to 0.17.
With a capacitive split for the ripple added beside it, the divider's offset change is 0.15 to
0.21 mV sigma (30 seeds) and the mean shift +0.09 to +0.56 %, but its weak-inversion mirrors
spread range 1's time constant by 2.3 % sigma per chip and lag it by 1.1 to 1.7 %.

**Attempt 1: a compensated passive divider after the subtraction** (ns_div in commit c33a3f3).
It was chosen over (a) and (c) by their figures and tried in the whole sensor. In range 1 the
core's summed output goes to node iout instead of vc; 24 MΩ of rhigh (R_a) with 2 pF (C_a) carries
a quarter of it into vc, and 8 MΩ (R_b) to vsense with 6 pF (C_b) to avss carries the other three
quarters back, with R_a·C_a = R_b·C_b. The split is a ratio of units of one resistor and one
capacitor, so it is the same for both signs and at every frequency: no current path changes
with the range, and the ripple's mean is not moved. Its one new error is the buffer's offset,
which drives V_os/(R_a + R_b) into vc and appears at the input as 3·R1/R_a = 0.11 of it at code 63.
- Offset change between the ranges: 0.23 mV sigma from the term run above (the buffer's input pair
  and load), within 0.5 mV. The buffer's load pair was enlarged from 4 to 16 µm² for it.
- Time constant: range 1 was 4.01 to 4.33 times range 0 at the same code (AC at tt, codes 48
  and 13, with C_b still returned to vsense), as the core's and the resistors' own capacitance
  add to C_b's side; the tau bench picks the code per corner.
- Switching ripple at tank 2: the divider returns C_b's current to avss, not to the buffer's
  output, because through vsense the buffer's output impedance cut the ripple (AC at 1 MHz, tt,
  code 48, vsense against the ideal: 0.55 with C_b to vsense and 0.90 with C_b to avss on one
  state of the core, 0.87 on its last state).
- What it did not hold: the core's own 1.2 pF at iout sits beside C_b, so with 6 pF range 1's
  code 0 gave 87 us at ss_cold, and no code reached the 80 us target (4.8 pF gives 75 us, AC,
  not run on the tau bench). Its 8 pF hold the switching ripple's charge: a switching run that
  starts from an operating point starts iout off its periodic state, and the error bleeds into
  vc over R_a·C_a (48 us) and then the loop's 320 us (tank 2's drift of −6.9 % at tt). An
  initial condition for iout taken from an AC point was written into the ripple deck but not run
  before the attempt was taken back.

**Attempt 2: the same divider, in the project.** Neither candidate of the architecture holds its
critical case; the passive divider keeps every device that carries V_B/R1 in both ranges and has
no crossover, so it is range 1 of the core in the project (ns_div: 24 and 8 MΩ, 2 and 4.8 pF).
What attempt 1 left open was settled on the whole sensor (schematic):
- Range 1's time constant at code 0, ss_cold: 76.1 us with 4.8 pF (AC, the tau bench's
  measurement at codes 0 and 2 in a scratch deck that was not committed, on commit bc7c923), so the 80 us target is reached; the CI run's
  tau row is in the README.
- Start state: the ripple deck's drift came from a fault of the deck itself, whose switching run
  started from the zero-current state (docs/failures.md); with it mended and iout started at the
  top of its swing, tank 2's switching run settles within the 2 % check at every corner.
- Split at 1 MHz: C_b was chosen by range 1's time constant at code 0, ss_cold (above), and at
  1 MHz the split then sits about 10 % above a quarter (0.276 on attempt 1's core, AC at tt,
  code 48; the cause of the difference was not traced). That lead makes up the core's own loss
  at tank 2. A
  12 us divider trimmed to an exact quarter lost 14.4 % of tank 2's ripple, and its operating
  point at ss_cold, code 63, range 1 found no solution from nothing (docs/failures.md).

## Clean-clone CI run of 0d7b35b

| row | codes | figure (schematic) |
|---|---|---|
| offset_raw | 0, 31, 63; both ranges and rails; tt, 30 samples | mean ± 3 sigma from -21.09 to 21.07 mV, within ±25 mV |
| offset_trimmed | 0 and 63, trim chosen at the code; every corner, 20 samples | -2.67 to 2.10 mV, within ±4 mV |
| offset_trimmed_codes | trim chosen at 63, judged at 13 and 0; tt | -9.44 to 6.53 mV, 24 of 80 outside ±4 mV (signoff/pending) |

The trim at the code in use holds at every corner; a trim carried from code 63 to another code
group does not, as R17 expects.
