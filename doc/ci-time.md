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
gmin stepping. What is not in this ledger yet: the resonator's benches tune (27 runs a kit), hd3
(37), the two CMFB fault entries (27 + 27 more), the ring fault, the primitives' benches and
the quantizer's (architecture section 13). They are timed here when they land. With 214 s now
against 3600 s, a small bench costs about 5 to 20 s a run under signoff on 2 cores, and the
per-run cost of the SKY130 model load is the figure to watch as the run count grows: a
one-transistor tt deck took 4.0 s wall in ngspice alone (`time ngspice -b`, unpinned, on the
first day), nearly all of it the model load.
