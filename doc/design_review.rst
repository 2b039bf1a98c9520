Design review
=============

Each finding of the design review is listed here with the case that fails, its severity, the
fix (or the reason there is none) and the test or run that covers it. While the part is still
ahead, the last column names the open rows of signoff/pending that hold it instead. A run named
here is ``bash .ci/run`` on a clean clone, which runs ``signoff run
signoff/modulator-sky130.toml`` whole, unless the row says otherwise.

Rows D1 to D9 come from the *Design review of the architecture*. Rows S1 and S2 are cases 1
and 2 of the second review of the architecture. R1 to R4 come from the section "Review of the
merged-core amendment" of the *Design review of the architecture*, R5 and R6 from its
section "Review of the one-topology amendment", and Q1 to Q6 from its section "Review of the
quiet-cascode amendment".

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
       ``tests/test_h1_sim.py::test_q_sized_against_the_tune_bench_at_tt`` holds the bench tune's Q at
       tt within 5 % of Q_sized. On the schematic the sign-off run's bench tune read Q -7.9 to
       +11.0 % off Q_sized at the 27 points (doc/studies/q-tradeoff.md). On the extracted H1
       (the sign-off run of the change that lays H1 out) q_3mhz is met at -4.7 to +18.5 %, the
       worst at ss_high/125 C/1.98 V, a margin of 1.5 points. The layout adds phase lag that
       Q_sized, written from nominal component values, does not hold (see "Weaknesses found
       while laying out H1").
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
       ``tests/test_h1_sim.py::test_polefit_against_eq_4_15`` compares the fit of H1's response at tt
       with eq. 4.15 (each Gm by the law with x, each node's whole conductance) at the tuned Vc and
       half of it. ngspice's .pz gave up on H1 (iteration limit, poles at 1e8 rad/s that the response
       does not have), so ``test_polefit_against_a_ringdown_at_tt`` takes the pole pair from H1's step
       response as the second simulation. ``tests/test_benches.py::test_tune_on_an_ideal_h1_against_its_formulas``
       runs benches/tune.sp on a behavioural H1 with known fc, Q, noise and current. Sizing asserts
       the floor at every ff_low point with R at its lowest (0.262 MHz), and
       ``tests/test_sizing.py::test_h1_fc_floor_past_its_limit_fails`` shows a design past it
       refused. On the schematic fc_3mhz_reach and fc_075mhz_reach are met at the 27 points
       (3.157 MHz and 0.675 MHz at worst).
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
       [[fault]] entries cmfb_sense_cut_fc and cmfb_sense_cut_hd3 of
       signoff/modulator-sky130.toml plant the fault in the extracted H1: in the sign-off run of
       the change that lays H1 out, fc_3mhz_reach read 0 at all 27 points and hd3_3mhz failed at
       24 (-40.3 to -49.2 dBc, three of them untuned), with every run measured and none voided.
       A void that the layout brought is mended too: in mismatch sample 8 the first direct
       iteration of the operating point took a poly body to 7e162 V and ngspice's error voided
       the run; tune.sp and hd3.sp now skip that iteration (``.option noopiter``) and source
       stepping finds the same point.
   * - D4
     - The ring check passes with the input-pair ring deleted, because the block ring still
       encloses the input devices, closed and tied.
     - high
     - Ring declarations are kept in data that no generator writes, each declared ring is
       matched to a distinct innermost loop, and the fault's build rebuilds the GDS. gm_cell
       draws XM1 to XM4 in a ptap ring of their own.
     - The ring check ``python -m betweenkitsgmc.checks.rings`` (KLayout connectivity, run by
       ``make rings`` on gm_cell, resonator_h1 and the five primitives) reads hand-written
       declarations in netlists/CELL.rings. ``tests/test_rings.py`` passes the clean gm_cell and
       resonator_h1 and fails a copy of resonator_h1 with only the block ring, an open ring, an
       untied ring, a missing dummy finger, strip or MIM unit, and a missing or garbled GDS,
       declaration or schematic. Two [[fault]] entries of signoff/modulator-sky130.toml plant
       the case: ring_deleted removes gm_cell's input-pair ring, and ring_deleted_core removes
       each core's triode ring, so that only H1's block ring encloses the groups. Each rebuilds
       its cell's GDS, and the ring check prints ``FAIL gm_cell ring input_pair`` and
       ``FAIL resonator_h1 ring core1_triode``. Both were caught by ``signoff run --only
       faults`` on a configuration holding only these two entries, before they landed, and
       again in the faults check of the sign-off run of the change that adds the primitives.
   * - D5
     - Node 1 swings 1.7 times node 2, and the common-mode window closes at the slow corner.
     - high
     - The window inequality in sizing.py, with node 1's swing at both extreme corners, and
       node 1 rescaled by the thesis's dynamic-scaling rule. It comes with H1's sizing.
     - Sizing writes the window at all 27 points with the node swing (121 mV a side at Q 1.3),
       chooses vcm = 1.01 V and Vc = 0.15 V at tt, and judges the window again with the tuned Vc and
       vc_max that the cores' x gives: the edges bind at ss_high/125 C/1.98 V (0.967 V) and
       ff_low/125 C/1.62 V (1.058 V) (doc/studies/q-tradeoff.md). ``tests/test_h1.py`` checks the
       window just inside and just past its edge and the dynamic scaling (K = 1.48) against a direct
       solve. On the schematic HD3 read -63.3 dBc at worst (tt/125 C/1.62 V), against
       -50 dBc. On the extracted H1 hd3_3mhz is met at -61.6 dBc at worst (ff_low/125 C/1.62 V),
       in the sign-off run of the change that lays H1 out.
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
       (29.3 uA). For H1, sizing writes both ledgers device by device at six points
       (doc/studies/q-tradeoff.md): 47.8 uV at ff_low/125 C/1.98 V and 384 uA at ff_low/-40 C/1.98 V
       at vc_max for the chosen k = 2.375, margins of 20.3 and 23.1 %.
       ``tests/test_h1_sim.py::test_noise_ledger_against_h1`` compares the ledger with .noise
       runs of H1 at ff_low/125 C/1.62 V and ff_low/-40 C/1.62 V, within 15 % (47.3 against
       48.4 uV and 39.9 against 40.7 uV). On the schematic the bench tune read 30.0 to 48.6 uV over
       the 27 points and 381 uA at worst. On the extracted H1 (the sign-off run of the change
       that lays H1 out) noise_3mhz reads 48.2 uV at worst (ff_low/125 C/1.98 V) and
       supply_current 390 uA (ff_low/-40 C/1.98 V), margins of 19.7 and 22.0 %. The current now
       includes both ends of the Vc range: the bench's 17-point sweep had dropped its last point,
       vc_max, to rounding, and read 297 against 304 uA at tt.
   * - D7
     - The CI time estimate left out the CMFB fault re-runs and the cost of the Vc search.
       With them it came to 55-70 min on 2 cores, past the 60-minute limit.
     - medium
     - ``alter`` on the Vc source with secant steps (3 to 5 sweeps), fault runs counted, and
       a measured time ledger with the whole CI timed on 2 cores.
     - benches/tune.sp tunes by ``alter`` on the Vc source and secant steps, 2 to 4 sweeps
       in the sign-off run. The CI time ledger (doc/ci-time.md) times the sizing, each bench,
       the sign-off run and the whole .ci/run on cores 0 and 1, with tune and hd3 at their 27
       points and the 10 mismatch samples on the extracted H1, and both CMFB fault entries (the
       seventh set). The faults check runs each planted row at all 27 points again, so the two
       entries cost about as much as tune and hd3 themselves. To stay within 60 minutes the
       benches took a shorter form:
       hd3 settles 4 periods and saves 5 at a half-point step (it was 20, 10 and a quarter, and
       HD3 moves by 0.18 dB at most at the two points compared), tune takes the largest current
       from three points inside the Vc range with both ends and the tuned point (it swept 17),
       and gmcore takes each slope from two points (it took three).
   * - D8
     - With Magic's "c" extraction the resarray units keep their drawn w and l, so res_ratio
       is met by construction however the array is wired. The same holds for mirror_ratio.
     - high
     - resarray and mirror are extracted with parasitics = "rc", so the wiring resistance
       enters both ratios.
     - signoff/primitives-sky130.toml extracts mirror and resarray with parasitics = "rc". In
       the sign-off run of the change that adds the primitives, res_ratio read 0.071 to
       0.095 % and mirror_ratio 0.054 to 0.079 % over the three corners, against the schematic's
       0.000 % for both. The run of the change that closes each ring's li read the same, with
       Magic's resistance extraction on both (864 wire resistors in mirror, 160 in resarray). ``tests/test_primitive_benches.py`` holds each ratio figure to a hand
       calculation (three units in out2 read +50 %, three strips in R2 +50 %).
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
       After the schematic benches, the boosters left the signal path: one replica loop a core
       sets the cascodes' gate line through an RC low-pass (architecture section 7, "Quiet cascode
       bias"; rows Q1 to Q6).
     - With the per-drain boosters the sign-off run on the schematic read 83.8 uV at
       ff_low/-40 C/1.62 V, the boosters 60.9 of 79.4 uV in the ledger there. With the quiet
       cascode bias the booster, the replica and the gate line reach the output only as common
       mode: the noise ledger gives them no share in the nominal run, and the mismatch check bounds
       the differential share by the drains' Gm sigma (1.85 and 1.70 % at the tuned Vc).
       ``tests/test_h1_sim.py`` checks the referral per core at tt (``test_noise_referral_per_core``)
       and the ledger at two ff_low points (``test_noise_ledger_against_h1``), which print the three
       largest terms. The sign-off run read 48.6 uV at worst on the schematic, and reads 48.2 uV
       on the extracted H1 (ff_low/125 C/1.98 V).
   * - R2
     - The regulated cascode's lag is common to every group of a core, Gd included, and raises
       Q. Core 1 at k = 2 with gm_cell's cascode gives Q +16 % at tt and +19 % at
       ff_low/-40 C, the whole margin that D1 left beyond the R C spread.
     - high
     - The cascode is widened with the summed current so that the sum of gds over its gm stays
       near 0.15 or below, and Q_sized is computed from the complex Gm. With the quiet cascode
       bias the lag is the static degeneration 1 / (1 + x) and the mirror pole.
     - The cascodes are 2 um a uA of drain current, which gives x = 0.197 and 0.196 at tt's
       tuned Vc. Q_sized = 1.273 includes x and the mirror pole.
       ``tests/test_h1_sim.py::test_q_sized_against_the_tune_bench_at_tt`` runs the bench tune at tt
       against it (1.322, 3.9 % above), and ``test_polefit_against_eq_4_15`` holds the fit's Q to
       eq. 4.15 with the mirror poles within 5 %. On the schematic q_3mhz was met at the 27 points
       (-7.4 to +13.7 %), and on the extracted H1 it reads -4.7 to +18.5 % (row D1).
       The cores are laid out and extracted (``signoff run signoff/modulator-sky130.toml`` of
       the commit that lays them out). On the extracted cores the bench gmcore gives every
       group's Gm at tt within 0.05 % of the schematic's (Gm1 20.95 uA/V, Gm3 69.93 uA/V), so the
       degeneration 1 / (1 + x) that Q_sized holds is unchanged by the layout; x itself is not
       printed by any bench and stays the sizing's figure. The bench replicaloop reads the
       replica loop's phase margin at 57.8 deg at least (core 1 at vc_max, ff_low/125 C),
       against 66.6 deg on the schematic, and every signal drain within 1.16 mV of Vc at vc_min
       over the nine points of the bench (core 2's d3 at ss_high/125 C).
   * - R3
     - The CMFB's correction range does not scale with the drain current. Core 1 at k = 2 has
       a range of 1.0 sigma of the mismatch between mirrored and direct currents, the chance
       that all 10 samples stay inside is about 3 %, and a sample outside pins its node at a
       device knee.
     - high
     - The CMFB's correction range scales with each core's current, and sizing checks it
       against the worst-corner drain current plus 4 sigma of the mirror and triode mismatch.
     - Each core's fixed sink is its CMFB's one-sided range. Sizing measures the common-mode
       current that 20 mismatch samples leave at tt, scales it to the worst drain current and sets
       the range to 1.25 times 4 sigma, rounded up to 0.5 uA: 3 and 4 uA against 2.57 and
       3.09 uA needed.
       ``tests/test_h1.py::test_cmfb_range_edge`` and
       ``tests/test_sizing.py::test_h1_cmfb_range_and_chord_checks_hold``. The sign-off run holds the
       schematic to hd3_3mhz_mismatch with 10 fixed-seed samples at tt, and the worst sample read
       -67.8 dBc. On the extracted H1 the worst of the 10 samples reads -65.9 dBc (sample 10).
   * - R4
     - A patch that ties only one CMFB sense gate to vcm leaves the other output regulated, so
       nothing drifts and the fc and HD3 rows pass under the fault.
     - high
     - The patch ties both sense gates of the output core's CMFB, and its test shows the
       output common mode at a rail before the rows are read.
     - tests/faults/cmfb_sense_cut.patch ties XM19 and XM21 of gm_core2 to vss.
       ``tests/test_cmfb_fault.py`` applies it to a copy of netlists/ and checks that both
       gates moved. The [[fault]] entries cmfb_sense_cut_fc and cmfb_sense_cut_hd3 apply it to a
       copy of the project, lay out resonator_h1 again from the patched topology and judge
       fc_3mhz_reach and hd3_3mhz on its extraction. Both were caught in the sign-off run of the
       change that lays H1 out (row D3), and the time they take is in the seventh set of
       doc/ci-time.md.
   * - R5
     - At vcm 0.9 V, SKY130 cannot reach 3 MHz at ss_high/125 C/1.62 V. The simple-mirror cell
       gives 33.9 uA/V at Vc 0.4 V against about 35.9 uA/V needed, so fc sits near 2.65 MHz at
       vc_max.
     - high
     - Sizing chooses SKY130's vcm from the window inequality at ss_high/125 C with the node
       swing, sizes the groups for a lower Vc at tt and restates the Vc range. A run at
       ss_high/125 C with the swing is to show the chord Gm at vc_max above the 3 MHz need.
     - Sizing chooses vcm = 1.01 V, Vc = 0.15 V at tt and the range 0.0247 to 0.282 V with the cores'
       x in the model. Its run at ss_high/125 C/1.62 V with each group's gates swung by the node
       swing gives every chord Gm at vc_max 1.5 to 4.4 % above the 3.0 MHz need with C high
       (``tests/test_sizing.py::test_h1_cmfb_range_and_chord_checks_hold``). On the schematic the
       bench tune read 3.14 MHz at vc_max at ss_high/125 C/1.98 V, the lowest of the 27 points.
       The first extraction of H1 read 2.85 MHz there, since the layout added 8 and 11 % to C;
       with that capacitance taken off the MIM halves (README, "Layout capacitance") the
       extracted H1 reads 3.13 MHz there in the sign-off run of the change that lays H1 out.
   * - R6
     - With simple mirrors and both sense gates tied to vcm, the output common mode stays
       between 0.34 and 0.95 V on SKY130, so the tt points of fc and HD3 pass under the fault
       and a catch at ss depends on luck.
     - high
     - The patch ties both sense gates to vss, so the CMFB sinks turn off and the output rises
       toward the PMOS triode edge. The fault's test keeps R4's precondition that the output common
       mode has left its window toward a rail at every corner.
     - ``tests/test_cmfb_fault.py`` runs tune and hd3 on the faulty schematic at tt,
       ss_high/125 C/1.62 V and ff_low/-40 C/1.98 V, and no run is voided. At vc_max the output
       common mode reads 1.467, 1.329 and 1.588 V, above the small-signal window's 1.179 V, so
       fc_vcmax_mhz reads 0 and fc_3mhz_reach fails at all three corners (the fit there, printed
       as fc_vcmax_out_of_window_mhz, read 5.37, 3.20 and 8.72 MHz: core 2's output PMOS in
       triode adds conductance to node 2 and raises fc by eq. 4.15). hd3_3mhz fails at every
       corner too. Before the window gate, fc_3mhz_reach passed under the fault, and that listed
       miss is gone. On the extracted H1 the entries cmfb_sense_cut_fc and cmfb_sense_cut_hd3
       (the sign-off run of the change that lays H1 out) find the output common mode at vc_max
       at 1.27 to 1.75 V at the 27 points, above the window's 1.179 V, so fc_vcmax_mhz reads 0
       everywhere (the fit, out of the window, 2.83 to 9.89 MHz). At the tuned point the output
       sits at 1.32 to 1.75 V and hd3_3mhz reads -40.3 to -52.2 dBc: it fails at 24 points, of
       which three are untuned, and holds at ff_low/125 C/1.62 V and /1.98 V. The faults check
       and its time are in doc/ci-time.md (seventh set).

   * - Q1
     - The window gate can zero a healthy fc row: with vcm near the window's lower edge at
       ss_high/125 C and the output common mode a few mV below vcm at vc_max, fc_vcmax_mhz
       would read 0 on a healthy H1.
     - high
     - Reach judged in the small-signal window (the inequalities at zero swing), vcm inside it
       by at least the largest measured common-mode error, and a test of both reach figures on
       the healthy bench at both binding points.
     - The sizing writes the window at zero swing into the ``.param`` include (h1_win_lo
       0.846 V, h1_win_hi 1.179 V, the narrowest over the 27 points), runs H1 at vc_min and
       vc_max at every point and refuses a vcm nearer an edge than the largest output
       common-mode error (25.4 mV at ff_low/125 C/1.98 V at vc_max, against 164 and 169 mV of
       room). benches/polefit.py prints fc_vcmax_mhz and fc_vcmin_mhz only inside the window.
       ``tests/test_benches.py::test_tune_reach_only_in_the_window`` runs the bench on the
       behavioural H1 with its output common mode 1 mV inside and 1 mV past each edge, at both
       ends together and at each end alone, and
       ``tests/test_h1_sim.py::test_both_reach_figures_printed_where_each_binds`` runs the
       healthy H1 at ss_high/125 C/1.62 V and at ff_low/-40 C/1.62 V, where the sizing finds fc
       at vc_min highest, and finds both figures printed. ``tests/test_sizing_h1.py`` checks the
       sizing's refusal just inside and just past each edge. The check found the design's own
       case first (see "Weaknesses found while judging reach in the window").
   * - Q2
     - The bottom of the range may bind elsewhere than the probe says: the probe read fc at
       vc_min 0.43 MHz at ff_low/-40 C and 0.732 MHz at 125 C, against the law's 2.07 times
       more at -40 C.
     - high
     - vc_min from the largest fc at vc_min over all nine ff_low points, each with its own x,
       un Cox and R; the replica and signal drains printed against Vc at vc_min.
     - The sizing runs the cores over Vc at all 27 points and takes vc_min from all nine ff_low
       points with R both over temperature and as simulated
       (``tests/test_sizing_h1.py::test_vc_range_binds_at_the_extreme_points``,
       ``test_vc_range_takes_the_worse_resistor_model``). It binds at ff_low/-40 C/1.62 V, and
       the sign-off run reads fc at vc_min highest there (0.686 MHz). The probe's low figure at
       -40 C was not found again with the replica's load as built (netlists/README.md).
       ``tests/test_h1_sim.py::test_drains_at_vc_min`` runs the bench replicaloop at
       ff_low/-40 C/1.98 V, ff_low/125 C/1.98 V and ff_low/125 C/1.62 V: the replica drains
       within 0.62 mV of Vc, the signal drains within 1.54 mV (the output side d3 and d4 the
       lowest), a Gm 1.1 to 3.5 % below the law at vc_min.
   * - Q3
     - The budgets predate their own follow-ups: the raised vc_max and vcm leave no k more
       than 1 to 2 % of margin on current and noise before extraction.
     - high
     - The joint ledger redone with the re-derived vc_max and vcm before k is chosen, each
       row's margin stated, and current that bypasses the signal drains cut first.
     - The replica draws a tenth and a twelfth of a drain, each booster's tail 4 uA, each
       fixed sink 1.25 times its need, the CMFB's output sinks at l = 20 um. All six candidates
       (k 2.25 to 2.5, two mirror widths) hold both ledgers within 90 %, and k = 2.375 with
       mirrors 1.5 times as wide has the largest least margin, 20.3 % on noise and 23.1 % on
       current. The sign-off run on the schematic reads 48.6 uV and 381 uA, margins of 19.0 and
       23.7 %. The margins rose from about 10 % when the mirrors became low-threshold devices,
       which moved vcm to 1.01 V (doc/studies/q-tradeoff.md).
   * - Q4
     - A law test that takes x from the same run would absorb the law's own error, and a
       model with k = Gm / Vc from the tuned point puts Gm at vc_min 1.8 to 2.5 times high.
     - medium
     - x computed by the sizing code and compared with a core bench run at vc_min, the tuned
       Vc and vc_max; x at each point's tuned Vc at most 0.35.
     - ``tests/test_h1_sim.py::test_gm_law_with_x_against_the_core_bench`` compares every
       group's Gm by the sizing's law (raw Gm and x from the sizing's own runs of the cores)
       with the bench gmcore at vc_min, the tuned Vc and vc_max at tt and
       ss_high/125 C/1.62 V, within 5 %; the ratio to the thesis's law (0.36 to 0.97) is in the
       README's sizing table. The sizing refuses an x above 0.35 at a tuned Vc; the largest is
       0.319 (ff_low/-40 C/1.98 V). The Verilog-A model's Gm(Vc) comes with the hand-over views
       (``project:handover_sky130``).
   * - Q5
     - The freed area is overstated: three boosters fewer a core is 4,893 um2, and the replica
       and the RC take some back.
     - medium
     - The area budget recounted with one booster, the replica branch and the RC a core; the
       RC's MIM over core devices where no m3 or m4 track runs.
     - Each core keeps one booster, the replica devices (XMR1 w=0.5 l=3.06 to 3.24, XMR2 one
       cascode finger, XMR3 w=1 l=1) and the gate line's RC: a 0.69 x 240.7 um poly strip and
       a 25 x 25 um MIM. Laid out by the dense generator and clean in DRC and LVS in the sign-off
       run, core 1 is 8,890 um2 and core 2 10,485 um2, each under the 16,000 um2 budget without
       the MIM over the devices; with the capacitor and resistor arrays H1 projected to about
       28,000 um2 (doc/studies/area-sky130.md). Laid out whole, with two routing channels, a
       block ring and the passive row wider than the cores, H1 is 33,574 um2 (the sign-off
       figure resonator_h1.area_um2), core 1 now 8,841 um2 with its ports' m4 escapes.
   * - Q6
     - The poly resistance does not follow temperature in sign-off runs: the combined
       library's res_xhigh_po body keeps its value at -40 and 125 C, where the kit's ngspice
       library moves it by +11.0 and -11.8 %.
     - medium
     - The sizing takes R(T) from the model's tc1 and tc2; an own short run of tune with R1
       and R2 scaled by their tc stands in, under a 'tool:' row.
     - The sizing reads tc1 and tc2 from the kit's ngspice library and takes R(T) for the Vc
       range (each end with R both over temperature and as simulated), the fc floor and the
       resistors' noise. ``tests/test_rpoly_temp.py`` holds R(T) to a strip run under that
       library at -40 and 125 C (within 0.3 %) and shows the combined library's strip flat. The
       same library gives the body no noise in .noise, so the sign-off runs leave out R1 and
       R2's thermal noise; the ledger counts it (README). ``tests/test_h1_rtemp.py`` stands in
       for the sign-off runs: tune with R1 and R2 drawn 0.882 and 1.111 times as long (their tc
       at 125 and -40 C) at ss_high/125 C/1.62 V, ff_low/125 C/1.98 V and ff_low/-40 C/1.62 V,
       where every row that tune prints holds (fc at vc_max 3.20 MHz, noise 48.7 uV, fc at
       vc_min 0.666 MHz at the three points). The 'tool:' row ``project:rpoly_temperature``
       says what the sign-off runs leave out. doc/studies/crossings-sky130.md runs the crossings
       with R scaled the same way.
   * - mutants
     - Two netlist mutants passed every met row at review: one Gm1 gate of core 1 swapped
       (Gm1 halved) and one Gm3 device of core 2 at twice its length, because no row judged
       H1's gain.
     - medium
     - The tune bench prints h1_gain_db, abs(H1) at the tuned fc from the fit, and the project's
       binding row h1_gain holds it within +/-20 % of the sizing's value (architecture section 9,
       "Gain at the tuned point").
     - ``tests/test_benches.py`` checks the figure against eq. 4.15 on fitted sections and on
       the behavioural H1, with the sized value above and below; ``tests/test_h1_sim.py::
       test_gain_against_eq_4_15_numerator_at_tt`` holds it to Q abs(N(j w0)) / (w0 C)^2 with the
       model's Gm (2.375 against 2.468, 3.8 %). The sign-off run reads -14.5 to +12.3 % over the
       27 points on the schematic. ``tests/test_mutants.py`` applies tests/faults/gm1_gate_swapped.patch
       and tests/faults/gm3_long.patch to copies and runs tune at tt, ss_high/125 C/1.62 V and
       ff_low/-40 C/1.98 V. Neither moves the gain past 20 %, since at w0 the numerator is led by
       Gm3 j w0 C: the Gm1 mutant moves it by about 3.5 points and passes every row that tune
       prints, the Gm3 mutant by 9.6 to 15.2 points and fails fc_3mhz_reach and supply_current.
       Three listed misses hold this:
       ``misses:test_mutants::test_gain_row_catches_the_mutant[gm1_gate_swapped]``,
       ``misses:test_mutants::test_gain_row_catches_the_mutant[gm3_long]`` and
       ``misses:test_mutants::test_rows_catch_the_mutant[gm1_gate_swapped]``.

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

These are not rows of the locked table either. With the quiet cascode bias the signal drains
sit near Vc only to the cascodes' drain-voltage sensitivity: the output-side drains d3 and d4,
whose cascodes see the output common mode, read 2 to 6 mV above Vc at the tuned Vc and vc_max,
and the mirror side d1 and d2 up to 2 mV below at vc_min, in the sizing's runs of the cores.
Gm follows the mean of the four, so the law's error stays under 6 % (the bench gmcore against
the law, ``tests/test_h1_sim.py``). A cascode of 1 um instead of 0.5 um cut the output side's
offset by about a third in a probe run (not kept), for twice the gate area; it was not taken.

Under mismatch the drains spread by 3.2 to 3.5 mV (sigma) at the tuned Vc and 2.0 to 2.2 mV at
vc_min, mostly the replica cascode's own offset, one finger wide. As a Gm error that is 1.6 to
1.75 % at the tuned Vc and 6.5 to 7.3 % at vc_min (the sizing's mismatch check); the tune bench
takes it out by Vc, and at vc_min it moves fc by about half as much.

A PMOS diode as the replica's load collapsed the whole core near vc_max at -40 C and 1.62 V
(netlists/README.md); the nmos follower keeps the replica held there. What the mirrors' own
diodes did at that point is in the next section.

Dynamic gmin stepping once found an operating point of H1 with core 1's booster tail 0.8 V
above vdd (ff_low, 27 C, 1.98 V, Vc 0.150 V), held there by the kit model's gate current; the
tune run then printed a supply current of -2.2 mA and no tuned figures. Every deck of the
cores and of H1 and every sizing run now finds its operating point by source stepping
(``.option gminsteps=0``), as a supply coming up would; the bench powerup shows the drains
settling from a cold start at every corner.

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
ff_low/-40 C. With the quiet cascode bias the sizing tries the mirrors at 1.5 and 2 times the
width the window needs and takes 1.5; fc_3mhz_reach reads 7.8 MHz at ff_low/-40 C/1.62 V in the
sign-off run.

doc/studies/crossings-sky130.md runs the bench tune at ss with low R and C and at ff with high
R and C, with R1 and R2 scaled by their tc at each temperature and again as sized. No row
misses there on the schematic; it is run again on the extracted H1.

Weaknesses found while judging reach in the window
--------------------------------------------------

The sizing's common-mode check (H1 at vc_min and vc_max at all 27 points, row Q1) failed on the
first design: with the mirrors XM9, XM10, XM13 and XM14 drawn as standard pfet_01v8, the output
common mode at vc_max read 0.840 V at ff_low/-40 C/1.62 V, 240 mV below vcm = 1.08 V, and
0.973 V and 1.008 V at tt and ss_high at -40 C/1.62 V. An operating point there read the mirror
diode's threshold at 1.10 V and its VSG at 1.345 V, so a1 of core 2 sat at 0.275 V, XM5 had
10 mV of vds, d1 sagged to 0.265 V against Vc = 0.347 V, and core 2's CMFB ran out of range
with its sinks off. No mirror width fixes this, because the diode's threshold alone takes 1.1 of
the 1.62 V. The reach row had passed there only because fc stays far above 3 MHz; under the
window gate it read 0. The mirrors are now sky130_fd_pr__pfet_01v8_lvt (netlist kind
pmos_lvt): with the same sizes a probe run (not kept) found the largest error at either end of
the range 21.5 mV. The sizing now measures the mirrors' vdsat on that device, 0.308 V at tt
against 0.268 V, so the window's upper edge fell and the sizing chose vcm = 1.01 V and
Vc = 0.15 V at tt. That lowered the current and the noise by the ledgers, from 449 to 384 uA
and from 53.7 to 47.8 uV at their worst points, and raised x at the tuned Vc from 0.16 to 0.20.
The stretch rows of the cores' own conductance now read up to 17.0 and 21.0 % at ss_high
against the 15 % aimed at (11 and 14 % at tt), since the cascodes' gain falls with Vc. The
layout of the cores must draw the low-threshold implant around the mirrors.

Weaknesses found while laying out the cores
-------------------------------------------

The mirrors are drawn with the low-threshold marker (lvtn over each mirror row, to the row's
full height), and the cores are clean in DRC and LVS. These findings come from the sign-off run
of the commit that lays the cores out, and gate nothing.

The replica loop loses about 9 deg of phase margin to the layout: 57.8 deg at least after
extraction (core 1 at vc_max, ff_low/125 C) against 66.6 deg on the schematic. The crossover
stays above 2.3 MHz. The extraction is of capacitance only (parasitics = "c"), so the gate
line's poly strip keeps its drawn resistance and no wire resistance is added.

The cores' own conductance reads 16.9 and 20.9 % of the node's at ss_high after extraction,
as on the schematic (17.0 and 21.0 %), since the extraction changes no DC figure: every group's
Gm at tt is within 0.05 % of the schematic's.

gm_cell was rebuilt with the dense generator (11,329 um2, from 16,231 um2). Its two stretch
rows that missed before still miss: the noise in band reads 63.8 uV at ss_high (63.8 uV with
the first floorplan, run again here with `signoff sim` on that commit's GDS) and the loop's
margin above the crossover 2.49 dB at ss_high (2.76 dB before).

A MIM drawn with a full m4 sheet over its plate reads about 4 % high after Magic's extraction,
which counts m4 over the plate as m4 over m3 (the kit's tech file says so). The MIM template
therefore draws its top plate's m4 as a single spine, and the routing keeps every m4 riser off
the whole outline of a MIM.

Weaknesses found while laying out H1
------------------------------------

The first extraction of the whole block read each node's capacitance a side 199 and 261 fF
above the schematic's (wiring in the cores and the channels, the drains' junctions, the MIMs'
own wiring), 8 and 11 % of C. fc at vc_max then fell to 2.85 MHz at ss_high/125 C, the tuned Vc
there rose past vc_max, and fc_3mhz_reach, q_3mhz, noise_3mhz and h1_gain all failed at those
three points. The sizing now takes the layout's capacitance off the MIM halves, from a record
that betweenkitsgmc.node_cap measures on the extracted H1 (README, "Layout capacitance"); the
second pass read 206 and 258 fF and the third 206 and 258 fF again. With it every row holds.

Q rises after extraction more than the capacitance explains: q_3mhz read +13.7 % at worst on
the schematic of the earlier sizing and reads +18.5 % on the extracted H1 (ss_high/125 C/1.98 V),
a margin of 1.5 points. The layout's capacitance on the drains d1 to d4 and on the mirror
gates adds lag to every group alike, which raises Q, and Q_sized holds only the cores' x and
the schematic's mirror pole. Q_sized also uses the standard PMOS's constants for the
low-threshold mirror, 3.9 % below the tune bench at tt; that is mended in the SKY130 review
repairs. No run here tried more damping.

The schematic alone now carries the layout's capacitance less, so its fc reads about 4 % high.
A schematic sim of the tune bench read fc at vc_min 0.760 MHz at ff_low/-40 C/1.62 V, above the
0.75 MHz of fc_075mhz_reach, which the extracted H1 meets at 0.690 MHz; the datasheet's
schematic column shows it.

The tune bench's Vc search on that schematic once ended 0.12 % off 3.0 MHz after eight steps
(ss_high/27 C/1.8 V), having passed a step 0.087 % off: the fitted fc moves by up to 0.2 %
between Vc steps of tens of uV, where the fit's window shifts by a point. A search that ends
untuned now leaves the step nearest 3.0 MHz (``tests/test_benches.py``).

