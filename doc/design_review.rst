Design review
=============

Each finding of the design review is listed here with the case that fails, its severity, the
fix (or the reason there is none) and the test or run that covers it. While the part is still
ahead, the last column names the open rows of signoff/pending that hold it instead. A run named
here is ``bash .ci/run`` on a clean clone, which runs ``signoff run
signoff/modulator-sky130.toml`` whole, unless the row says otherwise.

Rows D1 to D9 come from the *Design review of the architecture*. Rows S1 and S2 are cases 1
and 2 of the second review of the architecture. R1 to R4 come from the section "Review of the
merged-core amendment" of the *Design review of the architecture*, and R5 and R6 from its
section "Review of the one-topology amendment".

A case is rated high when, left unfixed, it would make a row of the locked table pass falsely
or fail, or would let a planted fault go uncaught. It is rated medium when it touches a stretch
row, a row of the project's own, the CI time limit or the reach of a check, and low when only a
datasheet or report figure is affected.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - D1
     - With fc tuned to 3.0 MHz, a Q set by R1, R2 and C follows R C, whose corners move
       together, so q_3mhz misses at the corners (SKY130 ss_high gives Q +28 % at 27 C).
     - high
     - Most of each node's damping is a damping transconductor of the Gm law on the same Vc,
       so Q becomes a ratio of W/L. R1 and R2 carry at most 15 % of their node's conductance
       (architecture sections 7 and 8).
     - Sizing (``python -m betweenkitsgmc.sizing --kit sky130``) gives Gd1 and Gd2 85 % of each
       node's conductance and R1 and R2 15 % at the tuned point at tt. The core bench
       (benches/gm_core.sp, the sign-off bench gmcore) prints each group's Gm and each node's
       conductance at the three corners on the core schematics.
       ``tests/test_h1_sim.py::test_r2_q_and_fc_from_ac_fit`` fits H1's AC response at tt.
       Q over the corners is open: ``modulator-sky130:spec:q_3mhz``.
   * - D2
     - The fc read from the peak of abs(H) is not the pole pair's fc. With every Gm at
       0.25 x Table 4.1 the peak sits at 0.731 MHz while the denominator gives 1.051 MHz, so
       fc_075mhz_reach passes falsely.
     - high
     - The fc and Q of a response come from a biquad fit to the complex AC response (the post
       script benches/polefit.py, not written yet), checked against a .pz run and a hand
       calculation of eq. 4.15. Sizing asserts that the fc floor 1/(2 pi C sqrt(R1 R2)) is
       at most 0.375 MHz at ff_low/125 C.
     - Sizing asserts the floor (0.23 MHz at ff_low/125 C for the chosen design);
       ``tests/test_sizing.py::test_h1_fc_floor_past_its_limit_fails`` shows a design past it
       refused. ``tests/test_h1_sim.py::test_fit_follows_the_pole_not_the_peak`` checks a
       biquad fit on a case whose abs(H) peak sits at 2.13 MHz and whose pole pair is at
       3.00 MHz. polefit.py and the tune bench are open:
       ``modulator-sky130:spec:fc_3mhz_reach``, ``modulator-sky130:spec:fc_075mhz_reach``.
   * - D3
     - With the CMFB sense cut, the output sits at a rail, the Vc search finds no 3 MHz and
       ngspice voids the run. signoff records an error, which is no catch, so a planted CMFB
       fault would void runs instead of failing rows.
     - high
     - The benches keep measuring under a fault (.op and out_cm_v first, search measures in
       may_fail, tuned-only printing) and come with H1. gm_cell's CMFB has named sense devices
       XM19 (gate outp) and XM21 (gate outn) for the planned patch.
     - Open: ``project:cmfb_sense_fault``.
   * - D4
     - The ring check passes with the input-pair ring deleted, because the block ring still
       encloses the input devices, closed and tied.
     - high
     - Ring declarations are kept in data that no generator writes, each declared ring is
       matched to a distinct innermost loop, and the fault's build rebuilds the GDS. gm_cell
       draws XM1 to XM4 in a ptap ring of their own.
     - ``tests/test_layout.py::test_gm_cell_input_devices_sit_in_a_ring_of_their_own`` for
       gm_cell. The ring check and its fault come with the primitives. Open:
       ``project:ring_check``, ``project:ring_fault``.
   * - D5
     - Node 1 swings 1.7 times node 2, and the common-mode window closes at the slow corner.
     - high
     - The window inequality in sizing.py, with node 1's swing at both extreme corners, and
       node 1 rescaled by the thesis's dynamic-scaling rule. It comes with H1's sizing.
     - Sizing writes the window at five points with the node swing (121 mV a side at Q 1.3)
       and chooses vcm = 1.08 V and Vc = 0.17 V at tt; both binding edges sit at
       ss_high/125 C (doc/studies/q-tradeoff.md). ``tests/test_h1.py`` checks the window just
       inside and just past its edge and the dynamic scaling (K = 1.48) against a direct solve.
       HD3 is open: ``modulator-sky130:spec:hd3_3mhz``.
   * - D6
     - Noise near 64-69 uV at ff_low/125 C by a hand estimate, and the plain fix (doubling C
       and every Gm) breaks supply_current.
     - high
     - Current and noise ledgers device by device before layout (src/betweenkitsgmc/ledger.py,
       written by ``python -m betweenkitsgmc.sizing`` into build/sizing/sky130.json), and a
       .noise run of one Gm cell against the noise ledger.
     - For one gm_cell, tests/test_ledger.py compares the noise ledger with a fresh .noise run
       of benches/gm_cell_noise.sp at tt, 27 C, Vc = 0.2 V (ledger 89 nV/rtHz, .noise
       84 nV/rtHz, within 15 %) and the cell's supply current with the current ledger
       (29.3 uA). For H1, sizing writes both ledgers device by device at five points
       (doc/studies/q-tradeoff.md): the noise ledger reads 77.7 uV at ff_low/-40 C and
       59.7 uV at tt, the current ledger 448 uA at ff_low/-40 C at vc_max. No candidate of
       C and booster current holds both rows. ``tests/test_h1_sim.py::test_r1_band_noise_at_ff_cold``
       compares the ledger with a .noise run of H1 (82.7 uV, +6.5 %). Open:
       ``modulator-sky130:spec:noise_3mhz``, ``modulator-sky130:spec:supply_current``.
   * - D7
     - The CI time estimate left out the CMFB fault re-runs and the cost of the Vc search.
       With them it came to 55-70 min on 2 cores, past the 60-minute limit.
     - medium
     - ``alter`` on the Vc source with secant steps (3 to 5 sweeps), fault runs counted, and
       a measured time ledger with the whole CI timed on 2 cores.
     - The CI time ledger (doc/ci-time.md) times the sizing, each bench, the sign-off run and
       the whole .ci/run on cores 0 and 1 (whole .ci/run with H1 sized: 214 s on a clean
       clone). It covers what exists. The resonator's benches and faults are timed when they
       land.
   * - D8
     - With Magic's "c" extraction the resarray units keep their drawn w and l, so res_ratio
       is met by construction however the array is wired. The same holds for mirror_ratio.
     - high
     - resarray and mirror are extracted with parasitics = "rc", so the wiring resistance
       enters both ratios.
     - Open: ``primitives-sky130:*``.
   * - D9
     - One Verilog-A parameter set cannot match the transistor AC at every corner. At
       ss_high/125 C the transistor fc at a given Vc falls by about a third and the model's
       own rows fail at the extremes.
     - medium
     - Per-corner k = Gm / Vc, R and C, measured node by node on that corner's extracted run,
       in a generated include outside the committed .va.
     - Open: ``project:handover_sky130``.
   * - S1
     - A failed 3.0 MHz search prints hd3_dbc, q_err_pct and vn_in_uvrms that can pass the
       tuned rows.
     - high
     - Not built yet. tune.sp and hd3.sp print hd3_dbc, q_err_pct and vn_in_uvrms under their
       row names only when fc is within 0.1 % of 3.0 MHz and Vc is inside (vc_min, vc_max).
       Otherwise the figures are printed under datasheet-only names, so the rows fail.
     - ``python doc/studies/second_review_case1.py`` (eq. 4.15 with damping, Q = 1.3). Left
       at fc = 2.0 MHz, the 3.0 MHz output swings 0.670 times the tuned one, so HD3 reads
       6.9 dB lower and the case holds. The rule is listed in the reasons of
       ``modulator-sky130:spec:hd3_3mhz``, ``modulator-sky130:spec:hd3_3mhz_mismatch``,
       ``modulator-sky130:spec:q_3mhz`` and ``modulator-sky130:spec:noise_3mhz``.
   * - S2
     - The loop bench omits H1's damping, so loop_snr can read about 30 dB high.
     - medium
     - Not built yet. The loop bench measures each node's total conductance (Gd, R1 or R2, and
       output conductance) on the extracted netlist, uses it in H1 and H2, and checks the
       model's H1 fc and Q against tune.sp.
     - Nothing run, because the loop model does not exist yet. The rule is listed in the
       reason of ``project:loop_model``.
   * - R1
     - On a shared drain a booster's noise voltage moves the current of every group, so its
       power grows as the square of the core's summed Gm and does not fall with the impedance
       level k. H1 reads about 54 uV at k = 1 and 45 uV at k = 2, and at ff_low/-40 C the
       booster term alone is 41-47 uV.
     - high
     - The ledger carries booster noise per drain as v_op times the sum of gds, the booster
       input-pair current is a sizing variable, and every corner is ranked at its own tuned Vc.
     - The noise ledger of sizing lists each booster by its drain. At ff_low/-40 C
       (Vc 0.091 V) core 2's four boosters are the largest terms. ``tests/test_h1_sim.py``
       checks the referral per core at tt (``test_noise_referral_per_core``, within 5.4 % in
       power) and the ledger at ff_low/-40 C (``test_r1_band_noise_at_ff_cold``), and prints
       the points ranked at their own tuned Vc. The row is open:
       ``modulator-sky130:spec:noise_3mhz``.
   * - R2
     - The regulated cascode's lag is common to every group of a core, Gd included, and raises
       Q. Core 1 at k = 2 with gm_cell's cascode gives Q +16 % at tt and +19 % at
       ff_low/-40 C, the whole margin that D1 left beyond the R C spread.
     - high
     - The cascode is widened with the summed current so that the sum of gds over its gm stays
       near 0.15 or below, with more booster gain at 3 MHz. Q_sized is computed from the
       complex Gm and the lag's spread is carried in the Q budget.
     - The cascodes are 2 um a uA of drain current, which gives x = 0.187 in both cores
       (weak inversion floors x near 0.16 at this Vov and Vc). Q_sized = 1.47 includes the
       lag and the mirror pole. ``tests/test_h1_sim.py::test_r2_q_and_fc_from_ac_fit`` fits
       H1's AC at tt: Q 1.505 (+2.6 %), fc 3.006 MHz. Open:
       ``modulator-sky130:spec:q_3mhz``.
   * - R3
     - The CMFB's correction range does not scale with the drain current. Core 1 at k = 2 has
       a range of 1.0 sigma of the mismatch between mirrored and direct currents, the chance
       that all 10 samples stay inside is about 3 %, and a sample outside pins its node at a
       device knee.
     - high
     - The CMFB's correction range scales with each core's current, and sizing checks it
       against the worst-corner drain current plus 4 sigma of the mirror and triode mismatch.
     - Each core's fixed sink is its CMFB's one-sided range. Sizing measures the common-mode
       current that 20 mismatch samples leave at tt, scales it to the worst drain current and
       sets the range to 1.5 times 4 sigma: 5 and 6 uA against 4.49 and 5.37 uA needed.
       ``tests/test_h1.py::test_cmfb_range_edge`` and
       ``tests/test_sizing.py::test_h1_cmfb_range_and_chord_checks_hold``. Open:
       ``modulator-sky130:spec:hd3_3mhz_mismatch``.
   * - R4
     - A patch that ties only one CMFB sense gate to vcm leaves the other output regulated, so
       nothing drifts and the fc and HD3 rows pass under the fault.
     - high
     - The patch ties both sense gates of the output core's CMFB, and its test shows the
       output common mode at a rail before the rows are read.
     - Open: ``project:cmfb_sense_fault``.
   * - R5
     - At vcm 0.9 V, SKY130 cannot reach 3 MHz at ss_high/125 C/1.62 V. The simple-mirror cell
       gives 33.9 uA/V at Vc 0.4 V against about 35.9 uA/V needed, so fc sits near 2.65 MHz at
       vc_max.
     - high
     - Sizing chooses SKY130's vcm from the window inequality at ss_high/125 C with the node
       swing, sizes the groups for a lower Vc at tt and restates the Vc range. A run at
       ss_high/125 C with the swing is to show the chord Gm at vc_max above the 3 MHz need.
     - Sizing chooses vcm = 1.08 V, Vc = 0.17 V at tt and the range 0.0175 to 0.352 V. Its run
       at ss_high/125 C/1.62 V with each group's gates swung by the node swing gives every
       chord Gm at vc_max 2 to 5 % above the 3.0 MHz need with C high
       (``tests/test_sizing.py::test_h1_cmfb_range_and_chord_checks_hold``). Open:
       ``modulator-sky130:spec:fc_3mhz_reach``.
   * - R6
     - With simple mirrors and both sense gates tied to vcm, the output common mode stays
       between 0.34 and 0.95 V on SKY130, so the tt points of fc and HD3 pass under the fault
       and a catch at ss depends on luck.
     - high
     - The patch ties both sense gates to vss, so the CMFB sinks turn off and the output rises
       toward the PMOS triode edge. The fault's test keeps R4's precondition that the output common
       mode has left its window toward a rail at every corner. The SKY130 variant to vss was
       not run.
     - Open: ``project:cmfb_sense_fault``.

Weaknesses found while building gm_cell
---------------------------------------

These are not rows of the locked table. The project's stretch rows print them and gate nothing.

The phase margin of the regulated-cascode loop fell from 52 deg on the schematic to 30.6 deg
after extraction at ff_low with the first floorplan. Two changes brought it to 59.6 deg. Bands
now keep each opamp beside its cascode, and the opamp's second stage runs at 1 uA with a
shorter nulling device. The stretch row gm_cell_loop_pm reads this margin from the bench
benches/gm_cell_loop.sp.

The margin above the crossover is thin. The stretch row gm_cell_loop_hf_margin takes the loop
gain's highest point from twice its crossover to 1 GHz and reads it as a margin below 0 dB,
which must be at least 6 dB. On the schematic, with benches/gm_cell_loop.sp run alone at each
corner, it read 5.7 dB at tt, 2.6 dB at ss_high and 5.5 dB at ff_low. On the extracted netlist
the sign-off run of the clean-clone .ci/run read 2.76 dB at ss_high, and the three corners
ranged from 2.76 to 9.17 dB. The loop gain sits a few dB under 0 dB between 10 and 20 MHz,
above the nulling zero, so a nulling resistance about 20 % higher could move the crossover up.
No mismatch run was made. The fix in view is a nulling device biased from a replica, which is
a change of topology. Until then the row stays printed as missed.

Weaknesses found while sizing H1
--------------------------------

These are not rows of the locked table either. In the sign-off run on the schematics, at vc_max
over the three corners at -40, 27 and 125 C, the regulated-cascode loops of the cores keep at
least 59.8 deg of phase margin (benches/gm_core_loop.sp, stretch rows gm_core1_loop_pm and
gm_core2_loop_pm). Their gain above twice the crossover stays only 3.2 to 6.1 dB under 0 dB in
core 1 and 4.2 to 7.1 dB in core 2, worst at ff_low/-40 C, against the 6 dB that the stretch
rows gm_core1_loop_hf_margin and gm_core2_loop_hf_margin ask for. A nulling resistor of 7 um
and a Miller capacitor of 15 um a side were chosen from a sweep of both on the schematic. A
longer resistor gave more phase margin at 27 C but let the crossover jump past 100 MHz at
ss_high/-40 C (31 deg). The extracted cores will show whether the margin holds.

At vc_min (17.5 mV) the boosters leave the triode drains 1.6 mV below vc at ss_high/125 C,
because their input pair leaves saturation there. The groups' Gm is then about 9 % low, which
lowers fc at vc_min and so does not threaten fc_075mhz_reach.
