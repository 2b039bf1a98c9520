# Design review: the project's table

One row for each finding of the architecture's design review (D1 to D9) and for each case of
the second review of the plan. Each row names the test or run that shows the finding handled,
or the open row of signoff/pending while the work is still ahead. Runs named here are those of
`bash .ci/run` on a clean clone (its `signoff run signoff/modulator-sky130.toml`, whole) unless
a row says otherwise.

| id | finding | handled by | state |
|---|---|---|---|
| D1 | Q set by R and C misses q_3mhz at the corners | damping transconductors in the sizing (architecture section 7, 8) | open: project:sizing, modulator-sky130:spec:q_3mhz |
| D2 | fc read from the peak of abs(H) is not the pole pair's fc | benches/polefit.py, checked against a .pz run and a hand calculation of eq. 4.15 | open: modulator-sky130:spec:fc_3mhz_reach, fc_075mhz_reach |
| D3 | a planted CMFB fault would void runs instead of failing rows | gm_cell's CMFB has named sense devices XM19 (gate outp) and XM21 (gate outn) for the planned patch; the benches' may_fail and tuned-only printing come with H1 | open: project:cmfb_sense_fault |
| D4 | the ring check passes with the input-pair ring deleted | gm_cell draws XM1..XM4 in a ptap ring of their own (tests/test_layout.py::test_gm_cell_input_devices_sit_in_a_ring_of_their_own); the ring check and its fault come with the primitives | open: project:ring_check, project:ring_fault |
| D5 | node 1 swings 1.7 times node 2; the common-mode window closes at the slow corner | the window inequality in sizing.py comes with H1's sizing | open: project:sizing |
| D6 | noise near 64-69 uV; the plain fix breaks supply_current | current and noise ledgers of one gm_cell (src/betweenkitsgmc/ledger.py, written by `python -m betweenkitsgmc.sizing` into build/sizing/sky130.json) against a fresh .noise run of benches/gm_cell_noise.sp at tt, 27 C, Vc = 0.2 V (tests/test_ledger.py: ledger 89 nV/rtHz, .noise 84 nV/rtHz, within 15 %); supply current of the cell against the ledger (29.3 uA). On the extracted gm_cell, one cell alone gives 37.9 uV rms over 2.9 to 3.1 MHz at tt and 63.8 uV at ss_high (the project's stretch row gm_cell_noise_band), more than the whole H1's 60 uV | one cell done; H1 open: modulator-sky130:spec:noise_3mhz, supply_current |
| D7 | CI time left out the fault re-runs and the search's cost | docs/ci-time.md: each bench, the sign-off run and the whole .ci/run timed on cores 0 and 1 (whole .ci/run: 146 s on a clean clone) | measured for what exists; the resonator's benches and faults are timed when they land |
| D8 | res_ratio and mirror_ratio met by construction with "c" extraction | resarray and mirror extracted with parasitics = "rc" | open: primitives-sky130:* |
| D9 | one Verilog-A parameter set cannot match the transistor AC at every corner | per-corner k = Gm / Vc, R and C in a generated include | open: project:handover_sky130 |

## Second review of the plan

| case | finding | what was run | state |
|---|---|---|---|
| 1 | a failed 3.0 MHz search prints hd3_dbc, q_err_pct and vn_in_uvrms that can pass the tuned rows | `python docs/studies/second_review_case1.py` (eq. 4.15 with damping, Q = 1.3): left at fc = 2.0 MHz, the 3.0 MHz output swings 0.670 times the tuned one, so HD3 reads 6.9 dB lower. The case holds. | not built yet. Rule for tune.sp and hd3.sp: print hd3_dbc, q_err_pct and vn_in_uvrms under their row names only when fc is within 0.1 % of 3.0 MHz and Vc is inside (vc_min, vc_max); otherwise print them under datasheet-only names, so that the rows fail. Listed in the reasons of modulator-sky130:spec:hd3_3mhz, hd3_3mhz_mismatch, q_3mhz and noise_3mhz. |
| 2 | the loop bench omits H1's damping, so loop_snr can read about 30 dB high | nothing run: the loop model does not exist yet | not built yet. Rule for the loop bench: measure each node's total conductance (Gd, R1 or R2, and output conductance) on the extracted netlist, use it in H1 and H2, and check the model's H1 fc and Q against tune.sp. Listed in the reason of project:loop_model. |

## Weaknesses found while building gm_cell (not rows of the locked table)

- The regulated-cascode loop's phase margin fell from 52 deg (schematic) to 30.6 deg after
  extraction at ff_low with the first floorplan. Two changes brought it to 59.6 deg: bands
  that keep each opamp beside its cascode, and a second stage of 1 uA with a shorter nulling
  device (the project's stretch row gm_cell_loop_pm, bench benches/gm_cell_loop.sp).
- The margin above the crossover is thin. The project's stretch row gm_cell_loop_hf_margin
  (the loop gain's highest point from twice its crossover to 1 GHz, as a margin below 0 dB)
  read 5.7 dB at tt, 2.6 dB at ss_high and 5.5 dB at ff_low on the schematic
  (benches/gm_cell_loop.sp run alone at each corner), under its 6 dB; on the extracted
  netlist the clean-clone .ci/run's sign-off run read 2.76 dB at ss_high, the three corners
  ranging from 2.76 to 9.17 dB. The loop gain sits a few
  dB under 0 dB between 10 and 20 MHz, above the nulling zero, so a nulling resistance about
  20 % higher could move the crossover up. No mismatch run was made. A nulling device biased
  from a replica (a topology change) is the fix in view; the row stays printed as missed.
