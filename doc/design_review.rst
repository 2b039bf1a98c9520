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
       On the schematic the sign-off run's bench tune reads Q -4.1 to +4.7 % off Q_sized at the
       27 points (doc/studies/q-tradeoff.md). The row waits for the layout:
       ``modulator-sky130:spec:q_3mhz``.
   * - D2
     - The fc read from the peak of abs(H) is not the pole pair's fc. With every Gm at
       0.25 x Table 4.1 the peak sits at 0.731 MHz while the denominator gives 1.051 MHz, so
       fc_075mhz_reach passes falsely.
     - high
     - The fc and Q of a response come from a biquad fit to the complex AC response (the post
       script benches/polefit.py), checked against a second simulation and against eq. 4.15
       evaluated in a test. Sizing asserts that the fc floor 1/(2 pi C sqrt(R1 R2)) is
       at most 0.375 MHz at ff_low/125 C.
     - ``tests/test_benches.py::test_fit_follows_the_pole_where_the_peak_sits_below_it``
       reproduces this case (peak 0.731 MHz, pole 1.051 MHz) and the fit returns the pole.
       ``tests/test_h1_sim.py::test_polefit_against_eq_4_15`` compares the fit of
       H1's response at tt with eq. 4.15 at Vc = 0.17 and 0.085 V. ngspice's .pz gave up on
       H1 (iteration limit, poles at 1e8 rad/s that the response does not have), so
       ``test_polefit_against_a_ringdown_at_tt`` takes the pole pair from H1's step response
       as the second simulation. ``tests/test_benches.py::test_tune_on_an_ideal_h1_against_its_formulas``
       runs benches/tune.sp on a behavioural H1 with known fc, Q, noise and current. Sizing
       asserts the floor (0.23 MHz at ff_low/125 C), and
       ``tests/test_sizing.py::test_h1_fc_floor_past_its_limit_fails`` shows a design past it
       refused. On the schematic fc_3mhz_reach and fc_075mhz_reach are met at the 27 points
       (3.14 MHz and 0.700 MHz at worst).
   * - D3
     - With the CMFB sense cut, the output sits at a rail, the Vc search finds no 3 MHz and
       ngspice voids the run. signoff records an error, which is no catch, so a planted CMFB
       fault would void runs instead of failing rows.
     - high
     - The benches keep measuring under a fault: .op and out_cm_v first, a search that ends
       where no pole pair is found and leaves the last Vc tried, tuned-only printing, a
       lower-limit figure of 0 where nothing resonates and no upper-limit figure. The search
       uses no measure, so the benches list none in may_fail. The post scripts exit non-zero
       only for a missing or garbled file.
     - ``tests/test_benches.py`` runs both benches on a behavioural H1 with no Gm
       (``test_tune_on_a_dead_h1_still_measures``) and one that cannot reach 3.0 MHz
       (``test_tune_out_of_range_prints_no_tuned_row``, ``test_hd3_out_of_range_prints_no_tuned_row``),
       and feeds the post scripts garbled and missing files
       (``test_search_and_post_refuse_garbled_files``). ``tests/test_cmfb_fault.py`` runs
       both benches on H1 with the CMFB sense cut at three corners with no run voided. The
       [[fault]] entries come with the layout: ``project:cmfb_sense_fault``.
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
       On the schematic HD3 reads -70.1 dBc at worst (ss_high/125 C/1.62 V), against
       -50 dBc. The row waits for the layout: ``modulator-sky130:spec:hd3_3mhz``.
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
       (doc/studies/q-tradeoff.md): the noise ledger reads 79.4 uV at ff_low/-40 C and
       61.8 uV at tt, the current ledger 448 uA at ff_low/-40 C at vc_max. No candidate of
       C and booster current holds both rows. ``tests/test_h1_sim.py::test_r1_band_noise_at_ff_cold``
       compares the ledger with a .noise run of H1 (84.7 uV, +6.7 %). On the schematic the
       bench tune reads 49.1 to 83.8 uV over the 27 points, over 60 uV at all of tt and
       ff_low, and 447 uA at worst against 500 uA. Open:
       ``modulator-sky130:spec:noise_3mhz/schematic``, and both rows wait for the layout:
       ``modulator-sky130:spec:noise_3mhz``, ``modulator-sky130:spec:supply_current``.
   * - D7
     - The CI time estimate left out the CMFB fault re-runs and the cost of the Vc search.
       With them it came to 55-70 min on 2 cores, past the 60-minute limit.
     - medium
     - ``alter`` on the Vc source with secant steps (3 to 5 sweeps), fault runs counted, and
       a measured time ledger with the whole CI timed on 2 cores.
     - benches/tune.sp tunes by ``alter`` on the Vc source and secant steps, 2 to 4 sweeps
       in the sign-off run. The CI time ledger (doc/ci-time.md) times the sizing, each bench,
       the sign-off run and the whole .ci/run on cores 0 and 1, now with tune and hd3 at
       their 27 points and the 10 mismatch samples. The fault runs are timed when the
       [[fault]] entries land with the layout.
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
     - tune.sp and hd3.sp print hd3_dbc, q_err_pct and vn_in_uvrms under their row names only
       when fc is within 0.1 % of 3.0 MHz and Vc is inside (vc_min, vc_max). Otherwise the
       figures are printed under datasheet-only names, so the rows fail.
     - ``python doc/studies/second_review_case1.py`` (eq. 4.15 with damping, Q = 1.3). Left
       at fc = 2.0 MHz, the 3.0 MHz output swings 0.670 times the tuned one, so HD3 reads
       6.9 dB lower and the case holds.
       ``tests/test_benches.py::test_tuned_only_within_01_percent_and_inside_the_range``
       checks the rule just inside and just past each edge, and
       ``test_tune_figures_follow_the_tuned_rule`` and ``test_hd3_figures_tuned_untuned_and_dead``
       check the printed names.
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
       checks the referral per core at tt (``test_noise_referral_per_core``, within 6.2 % in
       power) and the ledger at ff_low/-40 C (``test_r1_band_noise_at_ff_cold``), and prints
       the points ranked at their own tuned Vc. The row is open:
       ``modulator-sky130:spec:noise_3mhz/schematic``.
   * - R2
     - The regulated cascode's lag is common to every group of a core, Gd included, and raises
       Q. Core 1 at k = 2 with gm_cell's cascode gives Q +16 % at tt and +19 % at
       ff_low/-40 C, the whole margin that D1 left beyond the R C spread.
     - high
     - The cascode is widened with the summed current so that the sum of gds over its gm stays
       near 0.15 or below, with more booster gain at 3 MHz. Q_sized is computed from the
       complex Gm and the lag's spread is carried in the Q budget.
     - The cascodes are 2 um a uA of drain current, which gives x = 0.187 in both cores
       (weak inversion floors x near 0.16 at this Vov and Vc). Q_sized = 1.52 includes the
       lag and the mirror pole. ``tests/test_h1_sim.py::test_r2_q_and_fc_from_ac_fit`` fits
       H1's AC at tt: Q 1.549 (+1.8 %), fc 2.988 MHz. On the schematic q_3mhz is met at the 27
       points (-4.1 to +4.7 %). The row waits for the layout: ``modulator-sky130:spec:q_3mhz``.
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
       ``tests/test_sizing.py::test_h1_cmfb_range_and_chord_checks_hold``. The sign-off run
       holds the schematic to hd3_3mhz_mismatch with 10 fixed-seed samples at tt. Each prints
       its output common mode (1.067 to 1.087 V at the operating point), and the worst sample
       reads -79.0 dBc. The row waits for the layout:
       ``modulator-sky130:spec:hd3_3mhz_mismatch``.
   * - R4
     - A patch that ties only one CMFB sense gate to vcm leaves the other output regulated, so
       nothing drifts and the fc and HD3 rows pass under the fault.
     - high
     - The patch ties both sense gates of the output core's CMFB, and its test shows the
       output common mode at a rail before the rows are read.
     - tests/faults/cmfb_sense_cut.patch ties XM19 and XM21 of gm_core2 to vss.
       ``tests/test_cmfb_fault.py`` applies it to a copy of netlists/ and checks that both
       gates moved. The [[fault]] entries come with the layout: ``project:cmfb_sense_fault``.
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
       (``tests/test_sizing.py::test_h1_cmfb_range_and_chord_checks_hold``). On the schematic
       the bench tune reads 3.14 MHz at vc_max at ss_high/125 C/1.62 V, the lowest of the 27
       points. The row waits for the layout: ``modulator-sky130:spec:fc_3mhz_reach``.
   * - R6
     - With simple mirrors and both sense gates tied to vcm, the output common mode stays
       between 0.34 and 0.95 V on SKY130, so the tt points of fc and HD3 pass under the fault
       and a catch at ss depends on luck.
     - high
     - The patch ties both sense gates to vss, so the CMFB sinks turn off and the output rises
       toward the PMOS triode edge. The fault's test keeps R4's precondition that the output common
       mode has left its window toward a rail at every corner.
     - ``tests/test_cmfb_fault.py`` runs tune and hd3 on the faulty schematic at tt,
       ss_high/125 C/1.62 V and ff_low/-40 C/1.98 V. out_cm_v reads 1.67, 1.51 and 1.83 V,
       above the window's 1.134 V, and no run is voided. The search finds no 3.0 MHz, so
       hd3_3mhz fails at every corner (and q_3mhz and noise_3mhz with it). fc_3mhz_reach does
       not fail: fc at vc_max reads 6.87, 5.07 and 10.4 MHz, with Q 0.6 to 0.9. An
       operating-point run at tt at vc_max (not kept) found core 2's output PMOS XM10 and XM14
       in triode (vsd 0.18 V against vdsat 0.25 V). Their conductance adds to node 2's, which
       raises fc by eq. 4.15. That case is kept as a listed miss
       (``misses:test_cmfb_fault::test_fc_reach_row_fails_under_the_fault``).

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

Weaknesses found while building H1's benches
--------------------------------------------

The first transient of H1 (benches/hd3.sp at tt) showed the common mode of both nodes
oscillating near 2.5 MHz with about 1 V peak to peak, while the differential output was
clean. No AC run shows this, because the common-mode loop of a core's CMFB sees almost no
capacitance to ground at the outputs (C is floating across each node), so the pole at vcmfb
lies inside the loop's bandwidth. Each core now has Miller capacitors XCC1 and XCC2 (mim
w=l=10) from its outputs to vcmfb. With 0.05 pF and with 0.2 pF a side, a common-mode current
kick settled within 1 us at all five sizing points, and 0.2 pF was kept for its faster
settling. The sizing takes their share of C off the MIM halves. The hd3 bench prints the
output common mode's swing (out_cm_pp_mv) at every point, so a return of the oscillation
shows there.

The mirror-side cascodes ran out of headroom at ff_low/-40 C/1.62 V near vc_max. The PMOS
diode needed about 1.38 V of VSG for its 35 uA in an operating-point run of that point (not
kept in the project), so a1 sat at 0.24 V, below Vc, and fc at
vc_max read 2.93 MHz in the sign-off bench tune, a miss of fc_3mhz_reach on the schematic.
A wider mirror lowers VSG only slowly, because the PMOS threshold there is about 1.1 V, so
doubling the width was taken (1.28 um a uA). fc_3mhz_reach then reads 9.07 MHz at that point,
but the cascode XM5 still leaves saturation at the top of the range at the low supply. The
mirrors' noise raised the noise ledger from 59.7 to 61.8 uV at tt and from 77.7 to 79.4 uV at
ff_low/-40 C.

doc/studies/crossings-sky130.md runs the bench tune at ss with low R and C and at ff with high
R and C. No row but noise_3mhz misses there.
