# CI time ledger (design review D7)

The limit: `.ci/run` ends within 60 minutes on a 2-core machine.

The figures below come from two sets of runs on this project's development machine, every
command pinned to cores 0 and 1. Each figure is the whole-process wall time, the median of 3
runs after one warm-up run that was not counted, unless it says one run. A `signoff sim` figure
includes signoff's own set-up and, for a laid-out cell, its extraction, not only ngspice.

The first set was run on 2026-12-21 on an Intel Xeon at 2.00 GHz (8 cores, 24 GiB), from commit
"opamp second stage and nulling device for phase margin after extraction; ledgers and loop
bench". Its whole `.ci/run` was one run on a clean clone with an empty HOME.

| step | what runs | wall time (median) |
|---|---|---|
| `make layouts` | bound netlists and layouts of opamp and gm_cell, both exporters | 12.0 s |
| `signoff sim signoff/modulator-sky130.toml gmcell --corner tt` | bench gm_cell_dc.sp on the extracted gm_cell | 13.7 s |
| `signoff sim signoff/modulator-sky130.toml gmnoise --corner tt` | bench gm_cell_noise.sp on the extracted gm_cell | 5.4 s |
| `signoff sim signoff/modulator-sky130.toml gmloop --corner tt` | bench gm_cell_loop.sp on the extracted gm_cell | 5.7 s |
| `bash .ci/run` | install of the venv from the registry, `make test`, `make`, the pending list | 146.2 s (one run) |

The second set was run on 2026-12-21 on an AMD EPYC (8 cores, 24 GiB) with H1 sized, from
commit "Booster compensation from a sweep over the corners (Rz 7 um, Cc 15 um); core loop bench
gmcoreloop with stretch rows; figures of the study and review follow". Its whole `.ci/run` was
one run on a clean clone with an empty HOME (`taskset -c 0,1 bash .ci/run`).

| step | what runs | wall time (median) |
|---|---|---|
| `python -m betweenkitsgmc.sizing --kit sky130`, cold | un Cox, H1 at six candidates with their ledgers, the CMFB and chord checks; the run cache removed before each run | 92.3 s |
| `make test`, warm | pytest, 232 tests; the sizing cache kept, tests/test_h1_sim.py simulating afresh | 47.9 s |
| `signoff sim signoff/modulator-sky130.toml gmcore --corner tt --schematic` | bench gm_core.sp on the two core schematics | 18.0 s |
| `signoff sim signoff/modulator-sky130.toml gmcoreloop --corner tt --schematic` | bench gm_core_loop.sp on the two core schematics | 1.6 s |
| `signoff run signoff/modulator-sky130.toml` | DRC, LVS and extraction of opamp and gm_cell; the gm_cell benches at 3 corners; gmcore at 3 corners; gmcoreloop at 9 points | 68.7 s |
| `bash .ci/run` | as above, with the cold sizing inside `make test` | 214 s (one run) |

The core bench is slow for its size because each operating point of the cores goes through
gmin stepping.

The third set was run on 2026-12-21 on the same AMD EPYC with H1's benches tune and hd3 on the
schematic. The `.ci/run` is from commit "CMFB fault test sizes first where no sizing exists;
README bench notes", one run on a clean clone with an empty HOME (`taskset -c 0,1 bash
.ci/run`). The other steps are from commit "Sizing fixture shared in tests/conftest.py; test
names and fault notes say what was run", which changes only the tests' fixtures and names.

| step | what runs | wall time (median) |
|---|---|---|
| `signoff sim signoff/modulator-sky130.toml tune --corner tt --schematic` | bench tune at the 9 points of tt (temp x vdd), 2 to 4 sweeps each in the Vc search | 49.2 s |
| `signoff sim signoff/modulator-sky130.toml hd3 --corner tt --schematic` | bench hd3 at the 9 points of tt and the 10 mismatch samples | 113.7 s |
| `make test`, warm | pytest, 267 tests, with the bench tests on the behavioural H1 and the CMFB fault test (tune and hd3 at three corners on the faulty schematic) | 120.3 s |
| `bash .ci/run` | a cold sizing inside `make test` (190 s for the tests), then `make`: the sign-off run with tune at 27 points, hd3 at 27 points and 10 samples (its spec check 365 s) | 588 s (one run) |

`signoff sim` exits 1 on tune because the noise_3mhz row misses on the schematic. The time is
still the whole bench. On 2 cores tune takes about 5.5 s of wall time a point and hd3 about
6 s (the medians above over their 9 and 19 runs). The sign-off run holds 64 such runs.

The fourth set was run on 2026-12-22 on the same AMD EPYC, with the cores of the quiet cascode
bias and the sizing at all 27 points. The steps were timed pinned to cores 2 and 3 while another
`.ci/run` ran on cores 0 and 1, from the sources of commit "CMFB output sinks at their own length
for the lowest gm/I; tune integrates its noise band by trapezoid; fixed the figures of the
study, review, READMEs and pending list to the sign-off run" (the benches' timings are of the
commit before it, whose decks differ only in tune's noise integral).

| step | what runs | wall time (median) |
|---|---|---|
| `python -m betweenkitsgmc.sizing --kit sky130`, cold | 27 points measured, six candidates, each with its cores run over 26 Vc values at all 27 points, ledgers at six points and the mismatch runs; two ngspice runs at once | 458 s (one run) |
| `signoff sim signoff/modulator-sky130.toml tune --corner tt --schematic` | bench tune at the 9 points of tt | 29.3 s |
| `signoff sim signoff/modulator-sky130.toml hd3 --corner tt --schematic` | bench hd3 at the 9 points of tt and the 10 mismatch samples | 72.8 s |
| `signoff sim signoff/modulator-sky130.toml replicaloop --corner tt --schematic` | bench replicaloop at -40, 27 and 125 C | 2.3 s |
| `signoff sim signoff/modulator-sky130.toml powerup --corner tt --schematic` | bench powerup, one 60 us transient of H1 | 3.3 s |
| `bash .ci/run` | a cold sizing inside `make test`, then `make`: the sign-off run with tune at 27 points, hd3 at 27 points and 10 samples, gmcore, replicaloop and powerup | 1089 s (one run) |

The whole `.ci/run` is one run on a clean clone of commit "Time ledger with the quiet cores;
settle_h1 opens with its title" beside a copy of ../shared, with an empty HOME, pinned to cores
0 and 1: `make test` took 751 s of it, the cold sizing inside, and the sign-off run's spec check
274 s. The cold sizing is now the longest step; `make` finds its runs in build/sizing/runs and
takes them from there. The sign-off run's spec check took 81 to 85 s on the development machine's
eight cores in the runs of this change.

The fifth set was run on 2026-12-22 on the same AMD EPYC, with the reach judged in the
small-signal window, the gain row and the low-threshold mirrors, from commit "Reach judged in
the small-signal window, a gain row, R1 and R2 over temperature in a stand-in run; low-threshold
mirrors, since the window check found the output common mode 240 mV low at vc_max at -40 C and
1.62 V". The steps were timed with farm-bench pinned to cores 2 and 3 while the `.ci/run` below
ran on cores 0 and 1.

| step | what runs | wall time (median) |
|---|---|---|
| `python -m betweenkitsgmc.sizing --kit sky130` | the fourth set's sizing with H1's common-mode runs at vc_min and vc_max at 27 points; the run cache was kept, but the new mirrors change every deck of the cores and of the device measurements, so nearly every run was simulated; not pinned, while other runs used the machine | 540 s (one run) |
| `signoff sim signoff/modulator-sky130.toml tune --corner tt --schematic` | bench tune at the 9 points of tt | 22.7 s |
| `pytest tests/test_cmfb_fault.py tests/test_mutants.py tests/test_h1_rtemp.py` | tune and hd3 at three corners on the CMFB fault, tune at three corners on each of the two mutants, tune at three points with R1 and R2 scaled | 71.6 s |
| `bash .ci/run` | a cold sizing inside `make test` (391 tests, 742 s), then `make` with the sign-off run (its spec check 248 s) | 1069 s (one run) |

The whole `.ci/run` is one run on a clean clone of that commit beside a copy of ../shared, with
an empty HOME, pinned to cores 0 and 1. It ends at 18 minutes, inside the 60-minute limit.

The sixth set was run on 2026-12-22 on the same AMD EPYC, with the dense generator and the
cores, capacitor and resistor arrays laid out (eight cells), from the sources of commit
"Dense generator on laygo2's place and route; the merged cores and the C and R arrays laid
out". `make layouts` was timed with farm-bench pinned to cores 4 and 5; `make test` and `make`
were one run each in the development checkout, pinned to cores 0 and 1, with nothing else
running, after the machine had been restarted (no build folder: the venv and the cold sizing
are inside `make test`).

| step | what runs | wall time (median) |
|---|---|---|
| `make layouts` | bound netlists and layouts of the eight cells, both exporters | 13.75 s |
| `make test` | the venv, a cold sizing, pytest with 481 tests | 767 s (one run) |
| `make` | the layouts, then the sign-off run: DRC, LVS and extraction of eight cells (10, 11 and 11 s) and the spec check with gmcore and replicaloop on the extracted cores (495 s) | 539 s (one run) |

The spec check grew from 248 s to 495 s, since gmcore and replicaloop now run on the extracted
cores, each run of ngspice near 1.7 GB. The whole `.ci/run` of that commit took 1,290 s
(21.5 minutes), one run on a clean clone beside a copy of ../shared, with an empty HOME, pinned
to cores 0 and 1: `make test` 683 s with 481 tests, and the sign-off run's spec check 536 s. It
ends inside the 60-minute limit.

The seventh set was run on 2026-12-22 with resonator_h1 laid out whole, its rows judged on the
extracted netlist and the two CMFB fault entries in the configuration. Each figure is one
`.ci/run` on a clean clone beside a copy of ../shared, with an empty HOME, pinned to cores 0
and 1 with nothing else heavy on the machine. The steps' times come from the clone's file
times and the sign-off log; the per-run figures are the wall time of each
run folder of that run's sign-off (from its deck's creation to its last file), with two runs
at once.

| step | what runs | commit "H1 laid out whole ..." | commit "Shorter CI form ..." |
|---|---|---|---|
| `make test` | the venv, a cold sizing, pytest | about 770 s (the venv 27 s, the sizing about 440 s, 532 tests in 300 s) | about 820 s (532 tests in 292 s) |
| `make` | the sizing from its cache, every layout, the sign-off run | about 2880 s | about 1910 s |
| spec check | every bench on the extracted cells: tune and hd3 on H1 at 27 points, hd3 in 10 samples, gmcore, replicaloop, powerup, the gm_cell benches | 1627 s | 1151 s |
| faults check | both CMFB entries: H1 laid out again from the patched netlists, extracted, and tune or hd3 at 27 points, the two entries at once | 1207 s | 722 s |
| `bash .ci/run` | all of it | 3659 s (61.0 minutes) | 2738 s (45.6 minutes) |
| tune, one run | on the extracted H1, spec check | 43.2 s | 25.6 s |
| hd3, one run | on the extracted H1, spec check | 34.1 s | 24.8 s |
| gmcore, one run | on the extracted cores | 180 s | 158 s |

The first commit's run passed every check but ended 61 minutes after it started, past the
60-minute limit, so the benches took a shorter form, never fewer corners, points, samples,
rows or faults. Every operating point of the extracted cells takes source stepping (the
direct iteration does not converge, with or without a larger iteration limit), about 1.5 s
in H1 and 8 s in gmcore, so the cuts were of operating points and transient periods: tune
took the largest current from 9 points of a Vc sweep and now takes it from three inner points
besides both ends and the tuned point; hd3 settles 4 periods instead of 6; gmcore takes each
of its six slopes from two points instead of three. Earlier in the same change hd3 had
already gone from 20 settling and 10 saved periods at a quarter-point step to 6 and 5 at a
half-point step, and tune from a 17-point sweep that dropped vc_max to 9 points with both ends
(README, "Benches", gives the effect on HD3). KLU as ngspice's solver ran the tune bench in
two thirds of the time but refuses .noise, so it was not taken.

The second commit's run ends at 45.6 minutes with SIGNOFF PASS, and its figures equal the first
run's but for HD3, which moved by at most 0.31 dB at any point or sample (the worst, -61.65 dBc
at ff_low/125 C/1.62 V, by less than 0.01 dB), and the largest supply current, which reads up to
0.21 uA lower at a point where it peaks inside the Vc range between the fewer points taken. gmcore stays the slowest bench a run, since each of its operating points
on the extracted cores takes about 8 s of source stepping.

The faults check runs the planted row at all 27 points, and its two entries run at once, so
each of their runs takes about twice as long as in the spec check. In a run with --only faults
the check also ran the clean design's spec first (1771 s on seven cores); the whole run reuses
the spec check's figures.

## The primitives and the ring faults

The change that adds the layout primitives, the ring check and the two ring faults (commit
"Layout primitives on SKY130 as library calls ...") was run the same way: `bash .ci/run` on a
clean clone, pinned to cores 0 and 1, exit 0 in 2933 s (48.9 minutes), with 693 tests passed
and 3 xfailed in 320 s. `signoff run signoff/modulator-sky130.toml` ended SIGNOFF PASS (spec
check 1276 s, faults check 757 s for its four entries) and `signoff run
signoff/primitives-sky130.toml` SIGNOFF OPEN, on the guard ring's LVS alone, which
signoff/pending holds as a 'tool:' row. The worst figure of every row of H1 in this run
equals that of the run before it, on the same benches, so the longer spec check (1276 s
against 881 s) is the machine's pace during this run, not the change.

The new parts, timed with `farm-bench` on two other cores of the same machine while that run
went on (medians of the counted runs):

| what | runs | wall time, median |
|---|---|---|
| `signoff run signoff/primitives-sky130.toml -j 2`, whole (five cells, four benches at three corners) | 3 | 6.4 s |
| the ring check on resonator_h1 (`python -m betweenkitsgmc.checks.rings`) | 5 | 0.54 s |

In the faults check the two ring entries rebuild gm_cell and resonator_h1 in their copies and
run the ring check; a configuration holding only these two entries ran them in 17 s on six
cores (`signoff run --only faults`).

## The implant check

The change that draws 0.39 um tap bars and adds the implant check and its fault (commit "Tap
bars 0.39 um wide, ...") was run the same way: `bash .ci/run` on a clean clone, pinned to cores
0 and 1, exit 0 in 2950 s (49.2 minutes), with 712 tests passed and 3 xfailed in 390 s.
`signoff run signoff/modulator-sky130.toml` ended SIGNOFF PASS (spec check 1076 s, faults check
805 s for its five entries), and `signoff run signoff/primitives-sky130.toml` SIGNOFF OPEN on
the guard ring's LVS alone. Every row's worst figure equals that of the run before it.

The check itself, timed with `farm-bench` on cores 2 and 3 while that run went on (medians):

| what | runs | wall time, median |
|---|---|---|
| the implant check on resonator_h1 (`python -m betweenkitsgmc.checks.implants`) | 5 | 0.21 s |
| the implant check on all 14 cells in turn, as `make implants` runs it after the layouts | 3 | 2.4 s |

The fault implant_short rebuilds gm_cell in its copy and runs the check. A configuration holding
only it and ring_deleted ran both in 8 s on eight cores (`signoff run --only faults`).

What is not in this ledger yet: the quantizer's benches (architecture section 13). They are
timed here when they land.
