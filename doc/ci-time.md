# CI time ledger (design review D7)

The limit: `.ci/run` ends within 60 minutes on a 2-core machine.

Run: 2026-12-21, on this project's development machine (Intel Xeon at 2.00 GHz, 8 cores, 24 GiB),
every command pinned to cores 0 and 1 (`taskset -c 0,1`). Each figure is the whole-process wall
time, the median of 3 runs after one warm-up run that was not counted (the whole `.ci/run`: one
run, on a clean clone with an empty HOME, from commit "opamp second stage and nulling device for
phase margin after extraction; ledgers and loop bench"). A `signoff sim` figure includes
signoff's own set-up and the extraction of the cell, not only ngspice.

| step | what runs | wall time (median) |
|---|---|---|
| `make test` | pytest, 87 tests; three ngspice runs of gm_cell (dc, noise) and the un Cox run | 21.3 s |
| `make layouts` | bound netlists and layouts of opamp and gm_cell, both exporters | 12.0 s |
| `signoff sim signoff/modulator-sky130.toml gmcell --corner tt` | bench gm_cell_dc.sp on the extracted gm_cell | 13.7 s |
| `signoff sim signoff/modulator-sky130.toml gmnoise --corner tt` | bench gm_cell_noise.sp on the extracted gm_cell | 5.4 s |
| `signoff sim signoff/modulator-sky130.toml gmloop --corner tt` | bench gm_cell_loop.sp on the extracted gm_cell | 5.7 s |
| `signoff run signoff/modulator-sky130.toml` | DRC, LVS and extraction of opamp and gm_cell; the three benches at 3 corners | 33.1 s |
| `bash .ci/run` | install of the venv from the registry, `make test`, `make` (sizing, layouts, templates, sign-off), the pending list | 146.2 s (one run) |

What is not in this ledger yet: the resonator's benches tune (27 runs a kit), hd3 (37), the two
CMFB fault entries (27 + 27 more), the ring fault, the primitives' benches and the quantizer's
(architecture section 13). They are timed here when they land. With 146 s now against 3600 s,
the measured unit costs above (about 5 s for a small bench run under signoff on 2 cores) leave
room for them; the per-run cost of the SKY130 model load is the figure to watch as the run count grows: a
one-transistor tt deck took 4.0 s wall in ngspice alone (`time ngspice -b`, unpinned, the same
day), nearly all of it the model load.
