Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the requirements and the plan. They worked concrete cases through it and reported only faults that they could show with a failing case. A second reading of the plan against the requirements added cases S1 to S5. Each row gives the failing case, its severity, the fix that the design carries (or the reason for none) and the test or run that covers it. A row whose test or run is not built yet stands in ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain trim at N = 20 with the presets 19.51 and 20.49 output cycles a reference cycle apart. Monitor differences of 15 and 16 LSB unwrap about zero to +15 and -16, the sum loses whole cycles and D reads 1.31 instead of 0.98.
     - Breaks bandwidth and phase margin
     - Each difference is unwrapped about the advance that the count predicts. A spread over 2 LSB marks the measurement bad and it is repeated once.
     - Bench ``logic`` (row logic_bench), cases ``trim_n10_ideal`` to ``trim_n20_inl``: N = 10, 15 and 20 with preset advances of 0.47 to 0.51 cycle on both sides, a quantised monitor and a 0.5 LSB INL pattern, D within 0.5% (within 0.05% in the runs made). The differences are unwrapped about the first difference of each window and the count sets the whole cycles (doc/logic.md, Gain trim).
   * - R2
     - Band 0 at ff with cap_scale 0.8 and N = 10 starts near 2.9 GHz when the bands are planned at 1.85 to 7.0 GHz, so the band search ends in cal_fail.
     - Breaks range_low
     - The bands are sized from the starved ring measured at ff (band 0 at 0.15 V) and ss (band 15 at VDD - 0.15 V).
     - Bench ``vco`` at tt, ss and ff (rows range_low, range_high). The crossing of fast and hot at low supply with cap_scale 0.8 is run outside CI.
   * - R3
     - Binary-weighted band capacitors give 5% steps at the slow end and 15 to 19% at the fast end, so bands 13 to 15 leave gaps.
     - Breaks band_overlap
     - Thermometer-decoded elements that grow with the code give constant steps. Each band covers at least 20%, and a degenerated V-to-I holds the gain within 15% over the window.
     - Bench ``vco`` prints every adjacent overlap and each band's reach either side of V_mid (row band_overlap).
   * - R4
     - The ten-cycle transistor run starts at a fitted control voltage. A 0.1% frequency residue moves the response by half of a 30 ps step, and counting ring edges between reference edges miscounts an edge near the reference.
     - Breaks model_agreement, lock_count, lock_correction
     - The control voltage is found on the loaded transistor ring and divider until the residue is under 0.03%, the residue and starting phase are printed, the step is 100 ps, ring cycles are counted per divided-clock period and monitor readings compared modulo 32 LSB.
     - Bench ``loop`` (row loop_start, 14.7 to 89.3 ppm over the corners), tests of the cycle count with a ring edge 5 ps either side of the divided edge, tests of the correction measurement, and a test of the model agreement with a 30 ps step and a 0.1% offset, with and without the offset term.
   * - R5
     - N = 20 at ss with band 15 topping out at 0.99 N f_ref. Nothing detects the missing reach, acquisition drives the control to a rail, and STATUS shows neither lock nor cal_fail.
     - Breaks function
     - Reach is checked at the end bands by extrapolating the V_lo or V_hi reading, acquisition times out after 512 cycles with one retry, and a clamped trim is flagged.
     - Bench ``logic`` (row logic_bench), cases ``end_band_short`` (band 15 tops out at 0.99 N f_ref, cal_fail with the reach flag), ``trim_clamps`` (D asks for trim 20, cal_fail with the clamp flag) and ``acquire_timeout`` (two time-outs, cal_fail). Bench ``model`` locks every N from 10 to 20 at tt, ss and ff, where the ss ring locks N = 20 in band 15.
   * - R6
     - One interpolator edge for every frequency either breaks the fine step (edge too short at 2.5 GHz) or turns each sensing device's 15 mV into 3 ps or more at ss and 5 GHz.
     - Breaks dnl or fine_step
     - The first cut's weighted inverter pairs missed the DNL row under mismatch (2.21 and 1.92 LSB at ss), so the monitor was redesigned (doc/monitor.md). Each summing node is now a divider of the kit's ideal capacitors and resistors between two phase buses, so the phase buffer in front of it is its only active device. Sixteen arbiters each sense a node against its complement and drive two codes, so each code edge carries one arbiter's offset. The bus load is switched in sixteen settings of 1.85 fF (ld3 to ld0) that the logic chooses from the found band and N, which keeps the bus edge at 1.7 to 2.3 phase spacings.
     - Bench ``interp`` at 2.5 and 5.0 GHz at tt, ss and ff prints the steps and the bus edge (rows fine_step_low, fine_step_high). Bench ``interp_mismatch`` at ss prints the largest DNL over 20 seeds with every arbiter offset, 0.677 and 0.683 LSB at 2.5 and 5.0 GHz (row dnl met; dnl_stretch at 0.5 LSB is missed).
   * - R7
     - The replica delay omits the reference fan-out to 32 arbiters, which leaves 5 to 7 LSB of offset that a fixed correction can't remove across corners.
     - Breaks monitor_accuracy
     - A zero mux steers one gated ph0 edge into the reference path, and the stored reading is subtracted modulo 32.
     - Bench ``loop`` prints raw and corrected readings against the delay that ngspice measures. Tests of the zero subtraction's sign and wrap. The zero pulse is half a ring period wide and is lost on a bus edge of 2.7 phase spacings (ss, 5 GHz, load setting 1, bench interp), which read 10 LSB off, so the load table keeps every edge at or below 2.31 spacings at tt, ss and ff at −40 and 125 °C and bench interp fails a slot without exactly one arbiter clock (doc/failures/monitor-zero-runt.md). A zero pulse of a whole period would give margin and is not built.
   * - R8
     - Run as one bench, the 40 ns transistor loop and a 2 us settling run at 1 ps steps would overrun any time limit.
     - Breaks every loop row
     - Separate ``settle`` and ``loop`` benches. The settling run replaces ring and divider by one fitted phase integrator.
     - Every bench prints its simulators' CPU minutes (``sim_cpu_min``), and the README gives them for each bench and corner from the CI run.
   * - R9
     - Static phase error at ss reaches 24 ps from a 55 ps reset overlap, a 25% pump deficit and leakage.
     - Breaks static_phase_error at ss
     - A replica branch held at vctrl keeps up and down within 10%, the reset delay tracks the pump, and control-node leakage stays under 50 nA.
     - Bench ``pump`` prints the up and down currents at both ends of the window (7.4% apart at ss) and the reset width, which is 63 ps at ss and still open (``pump-reset-ss``). Row static_phase_error from bench ``settle`` (6.6 ps at ss).
   * - R10
     - A planted pump fault of a doubled trim MSB shows only where the chosen code is 8 or more.
     - Weakens a planted fault
     - Plant a pump unit mirror with twice its fins instead, which moves bandwidth_high at every corner.
     - The ``[[fault]]`` entry ``tests/faults/pump_mirror_fins.patch`` (every leg of the trim mirror at twice its fins and weight), caught in bench ``model`` at every corner: 17.6, 15.1 and 17.8 MHz at tt, ss and ff against 12 MHz, in runs on patched copies. In CI it reruns the typical-corner copy of the row (bandwidth_high_typical) to keep the sign-off within its CPU budget.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - N = 20 calibrated at -40 C and 0.735 V leaves f(V_mid) up to 7.4% below target. After the die warms to 125 C and the supply falls to 0.665 V, the band has too little tuning left, the control leaves its window and the recalibration stops the fabric clock.
     - Breaks function in the field
     - Each band must cover the search error plus the full temperature and supply drift at fixed process, or the ring bias must compensate temperature. On the tt process the first-cut ring holds this. Band 14 makes 5.148 GHz at V_mid at -40 C and 0.735 V, and 5.201 GHz at 125 C and 0.665 V (+1.0%), and it reaches 4.05 to 6.37 GHz cold and 4.50 to 5.79 GHz hot, so a target 7.4% above the cold V_mid frequency (5.53 GHz) is still reached hot with 4.8% to spare. These figures come from one-off runs of the loop bench's reduced ring deck (ring, phase buffers, divider and output buffer) outside CI. The ss and ff processes are not run yet, and the ring at ss locks 5 GHz at 0.41 V of a window that ends at 0.515 V.
     - Bench ``drift`` and the project's row drift_reach (margin at least 0%) at tt, ss and ff, for N = 10 and 20 in both directions. It first read −1.74% at ff, where band 0 chosen cold still made 2.544 GHz at 0.15 V hot and at low supply. Band 0's element was enlarged (doc/failures/ring-range-fast-hot.md), and the row now reads 8.80, 5.23 and 3.76% at tt, ss and ff.
   * - S2
     - Pump and preset mirrors with 0.15 V of headroom move by about 20% for a 15 mV offset. Up against down differs by 28% at one sigma, worth 13 ps of static error over the reset overlap, and the pump-to-preset ratio moves the bandwidth.
     - Breaks static_phase_error and bandwidth
     - Stacked or degenerated current sources in the pump and presets, and fixed-seed mismatch runs of pump, bias and presets held to the static-error and bandwidth limits.
     - Bench ``pump_mismatch`` (20 copies of detector, pump, bias and presets in one session, each at the trim the logic would give it) and the model bench's 20 copies of pump, bias and presets, with the project's rows static_error_mismatch, bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch (doc/pump-mismatch.md). The trim legs, presets and bias copies are degenerated with ideal resistors. The rows still miss and stand in ``signoff/pending`` after three recorded attempts: the worst static error is 36.8, 28.9 and 37.8 ps at tt, ss and ff, because the pump's own up and down sources could not be degenerated without losing the upper trim codes at ss, and the lowest crossover is 4.14 and 4.24 MHz at tt and ss with one copy clamping its trim at ff, because the constant-gm core moves I_b by 30 to 55% sigma.
   * - S3
     - The model measures ring gain only at the three presets, about V_mid -+ 0.05 V, while the lock point can sit 0.15 V from V_mid. If the gain there is 0.6 of the measured value, the true crossover is 5.1 MHz and the model still reports 8.5 MHz.
     - Breaks bandwidth_low and phase_margin
     - The model characterises every band across the whole window and computes bandwidth and phase margin from the local slope at each N's lock voltage.
     - Bench ``model`` characterises the 16 bands at seven control voltages across the window and prints, for every N, the band, trim code, lock voltage, local Kvco, crossover and margin (doc/model.md). Rows bandwidth_low, bandwidth_high and phase_margin.
   * - S4
     - A ring phase 1.5 LSB late spreads to about 0.4 LSB of DNL, which passes, yet it spreads the gain-trim differences by 3 LSB. The trim rejects a valid measurement twice, and the outcome is undefined.
     - Breaks function
     - The spread limit must exceed what the permitted monitor nonlinearity can cause, a second bad measurement must end in a defined state (cal_fail or the sum, which telescopes), and the logic bench needs a mismatched monitor.
     - Bench ``logic``, case ``late_phase``: one ring phase 1.5 LSB late spreads the differences by 3 codes against a limit of 5, the measurement is accepted and D stays within 0.03%. A second bad measurement ends in the fail state with the gain flag set (case ``monitor_garbled``).
   * - S5
     - An interpolator load chosen from N alone can't hold the edge within 1.2 to 1.5 phase spacings over the 1.9:1 corner spread, and frequencies between 2.5 and 5.0 GHz are never simulated.
     - Breaks fine_step and dnl between the tested frequencies
     - Choose the load from N and the found band, which together show the corner's speed, with enough settings for the whole spread, and check the fine step and DNL at every N.
     - The load table of rtl/mon_load.sv has one entry for each band and N in steps of 1.85 fF, and benches interp and interp_mismatch run the band search before they load the monitor. ``make interp-sweep`` runs bench interp at every N from 10 to 20 at tt, ss and ff, and the table was set from its runs at −40 and 125 °C and at tt at 25 °C, with the points it moved rerun: 0.855 to 1.181 at edges of 1.68 to 2.31 spacings (record Phase monitor, Finer load step). Bench interp_mismatch at ss meets 0.75 LSB at every N (0.671 to 0.716 LSB, the N whose load did not change taken from the runs of the three-bit table). Rows fine_step_load_low and fine_step_load_high hold N = 16 (0.948 to 1.075 at ss).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - Id
     - Case
     - Severity
     - Repair
     - Covered by
   * - L1
     - A clean-clone CI took 49 minutes on 8 cores and 176 CPU-minutes, the transistor run 36 to 43 minutes a corner, because it repeated whole-IP free runs at 1 ps steps.
     - Stops every later landing
     - A budget of 20 CPU-minutes for any bench at one corner and 150 for the whole sign-off. The transistor run starts its divider in a known state, so one short whole-IP check places the reference edges of the main run, and it runs at 50 steps a ring cycle with KLU (66 at ff, where the ring collapses the step at 50). Every ngspice run uses one thread. The ring sweep walks the 16 bands in one transient for each control voltage, and the settling run ends once the model says it has settled and paces its steps near the edges.
     - Every bench prints ``sim_cpu_min``. The README's bench-time table gives each bench and corner from the CI run. The whole run took 197.0 and 218.6 CPU-minutes in two CI runs of the same benches, and bench flow 18.3 and 20.9, so neither budget is held with margin yet (``signoff-cpu`` and ``flow-cpu`` in ``signoff/pending``).
   * - L2
     - The ring's gain is about twice the plan's, so the trim code sits near 4, where one code step is 25%.
     - Threatens bandwidth_low and bandwidth_high
     - None needed. The model bench puts the crossover at 7.45 to 9.89 MHz over every N and corner, with codes 3 to 5. Halving the pump unit would narrow the spread at ff but lower the ss minimum to 6.5 MHz, so the unit stays.
     - Bench ``model``, a line per N with band, code and crossover (rows bandwidth_low, bandwidth_high, phase_margin).
   * - L3
     - The precharge to V_mid takes 432 to 618 ns against the planned 100 ns.
     - Threatens lock_time
     - None needed. V_mid is applied from the start of calibration, so the precharge runs under the band search. The model counts the measured precharge, and the worst lock time is 2.93 µs at ss against 4 µs.
     - Bench ``model`` (row lock_time).

   * - L4
     - The monitor read within 1.90 of 2 LSB at ss without mismatch, and range_high at ss was 5.4% above its limit, before the wire-load study doubles the ring's and the interpolator's loads.
     - Threatens monitor_accuracy and range_high
     - The error at ss is up to 1 LSB of quantisation between the reading and the stored zero, 0.15 LSB of nonlinearity, 0.35 LSB of zero residue and, under mismatch, up to 0.56 LSB of INL (doc/monitor.md). With the first-cut ring the doubled load took range_high at ss to 4.307 GHz through the floating nodes of the band switches, so the ring stage and band elements were scaled by 1.75 (doc/failures/ring-top-band-wire-load.md). The scaled ring moved the bands, so the load table was refit, and band 15 at N = 20 takes setting 0 so that a hot die at the doubled load keeps its zero pulse (doc/monitor.md).
     - ``make wire-study`` (doc/wire_load_study.md) reruns benches vco, interp, interp_mismatch, jitter and loop at 0.15 and 0.30 fF on the ring and the interpolator at tt, ss and ff. Every row holds at 0.30 fF: range_high at ss 5.268 GHz, monitor_accuracy 0.61, 1.00 and 1.16 LSB at tt, ss and ff, dnl at ss 0.701 and 0.689 LSB. Bench ``loop`` (row monitor_accuracy) and bench ``vco`` (range_high) hold the nominal load in CI.
   * - L5
     - With 15 mV on every monitor device, six seeds at ss gave a largest DNL of 0.68 to 1.21 LSB at 5.0 GHz and 0.53 to 0.99 LSB at 2.5 GHz from the decision instants alone, and one missing code.
     - Breaks dnl
     - The capacitive interpolator and the 16 arbiters of R6, with the bus load chosen from the band and N. Over 20 seeds with the arbiters' offsets the first cut read 2.21 and 1.92 LSB, the landed monitor 0.677 and 0.683 LSB.
     - Bench ``interp_mismatch`` at ss and 2.5 and 5.0 GHz (rows dnl and dnl_stretch).
   * - L6
     - With 15 mV on every device of detector, pump, bias and presets, six seeds at ss gave up against down of 56 against 91 uA, a static error from the zero-offset charge of up to 26.6 ps and a pump gain moving by -37% to +11%.
     - Breaks static_phase_error and bandwidth under mismatch
     - Degenerated trim legs, presets mirrors and bias copies with the kit's ideal resistors (doc/pump-mismatch.md). Degenerating the pump's own up and down sources brought up against down from 61% to 27% at tt but left the upper trim codes no headroom at ss, so it was taken out. Attempts 4 and 5 of L10 repair the static error, and the bandwidth under mismatch stays open under L10.
     - Bench ``pump_mismatch`` and the model bench's mismatch copies (rows static_error_mismatch, bandwidth_low_mismatch, bandwidth_high_mismatch, phase_margin_mismatch), the bandwidth rows listed in ``signoff/pending``.

Review of the second to fourth landings
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - Id
     - Case
     - Severity
     - Repair
     - Covered by
   * - L7
     - A die calibrated cold at ss and N = 20 warms to 125 °C. The reference path's delay moves the monitor's reading by 4 to 5 codes, the lock detector holds the phase it took at lock, and a loss restarts the calibration.
     - Breaks function in the field
     - Not built yet.
     - Listed in ``signoff/pending`` as ``review-lock-drift``.
   * - L8
     - The product takes the monitor's zero with the ring free-running at V_mid of the found band, up to about 5% off frequency, while bench loop takes it in lock.
     - Makes monitor_accuracy untrue for the product
     - The sequencer takes the zero after the acquisition, with the loop locked and the detector on, so the ring runs at N·f_ref. The lock detector, gain trim and self-test compare raw codes, and the lock detector skips the zero-mode readings. The plant holds the reference path's offset in seconds, so a zero taken at another ring frequency reads another code. Bench loop's zero is the product's: the zero pin high with the loop locked at N·f_ref, the last zero-mode word stored.
     - Logic bench case ``zero_at_lock`` (206 ps path offset, the search ending in a band 5% slow at V_mid: PHASE within one code of the ring phase, where a zero taken at V_mid would read 1.65 codes off), ``tests/test_plant.py`` (zero-mode code at two ring frequencies), ``tests/test_logic_sim.py`` (state order); bench ``loop`` at every corner (row monitor_accuracy).
   * - L9
     - Benches settle and loop ran the pump at trim code 8 while the calibration gives codes 3 to 6 at N = 20, so their rows judged a loop about twice as fast as the product's.
     - Makes the transistor rows untrue for the product
     - Both benches find the band and code by the logic's own arithmetic (``clamon.bands.calibrate``: the band search at V_mid, then the ring at V_lo and V_hi), codes 4, 6 and 3 at tt, ss and ff, and run the pump there. Bench pump_mismatch trims its seed-free copy the same way. doc/trim-point.md gives every row at both codes.
     - Benches ``settle`` and ``loop`` at every corner (rows static_phase_error, lock_start, lock_held, reference_spur, model_agreement_settling, power, monitor_accuracy, lock_count, lock_correction, model_agreement, loop_start), each printing band and trim; ``tests/test_bands.py``.
   * - L10
     - The four mismatch rows were marked out of reach after three attempts on one lever, and the benches divided the zero-offset charge by the mean current and took the mean as the detector's gain, where only the smaller current acts at lock.
     - Breaks static error and bandwidth under mismatch
     - The static error is now the zero-offset charge over the current that cancels it, and the model takes the smaller current as the gain (known-answer tests in both orders). The pump matches up to down by feedback on its output devices (attempt 4) and the detector's overlap follows the pump (attempt 5), which meets static_error_mismatch at every corner (9.6, 10.2 and 8.4 ps). The bandwidth rows stay missed: attempt 6 (preset span made by the pump's own currents, trim from the smaller half-span) meets them at ss and misses at tt and ff on copies whose bias current falls to 0.1 to 0.2, which need a code above 15, and attempt 7 (codes equal in ratio on top of attempt 6) still clamps copies with 0.09 to 0.16 of the seed-free current at every corner. Neither was carried into the product. The out-of-reach marks are removed, and the rows stay pending without them.
     - Bench ``pump_mismatch`` (row static_error_mismatch) and bench ``model``'s mismatch copies (rows bandwidth_low_mismatch, bandwidth_high_mismatch, phase_margin_mismatch, listed in ``signoff/pending``); ``tests/test_pump_mismatch.py``, ``tests/test_loop_mismatch.py``; records Pump under mismatch, attempts 4 to 7.
   * - L11
     - clk_out runs through every calibration, so at N = 10 the band search drives the spine up to 93% above the frequency asked for.
     - Breaks the integrator's fabric timing
     - Not built yet.
     - Listed in ``signoff/pending`` as ``review-output-gate``.
   * - L12
     - The monitor misses its fine step and DNL limits between the rows' points (DNL 0.846 LSB at ss and 4.0 GHz, fine steps to 1.247 at tt, −40 °C and 3.5 GHz).
     - Breaks dnl and fine_step between the tested points
     - The sweep of every N from 10 to 20 at tt, ss and ff at −40 and 125 °C, and of the DNL at ss at every N, found one fine-step point (tt, −40 °C, 3.5 GHz) and four DNL points (N = 14 to 17) out, and hot fast dies with bus edges up to 3.6 phase spacings. A fourth load bit of 1.85 fF halves the load step, and the load is looked up from band and N together in a table fitted to those sweeps, which tells a cold typical die from a hot fast one where the index 2 × band + 10 − N could not. The DNL at N = 14 to 17 then reads 0.673 to 0.698 LSB and the cold typical point 0.902 to 1.089 (bench interp_mismatch at ss and bench interp, schematic).
     - ``make interp-sweep`` and ``make dnl-sweep`` (outside CI, doc/monitor.md); rows fine_step_cold_typical_low and fine_step_cold_typical_high (tt, −40 °C, 3.5 GHz) and dnl_between (ss, 3.25 and 4.0 GHz: the point that missed, and N = 13, which with N = 18 was the tightest point of the DNL sweep, 0.715 and 0.716 LSB); the tightest fine-step point of the sweep (ss, 125 °C, 2.5 GHz) is row fine_step_high; ``tests/test_monitor.py`` runs rtl/mon_load.sv in Icarus at every band and N against the table; record Phase monitor, Finer load step.


Review of the fifth to seventh landings
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - Id
     - Case
     - Severity
     - Repair
     - Covered by
   * - L13
     - A clean clone of e39eab5 on a host without AVX-512 fails ``.ci/run``: tests/test_planned.py compared tests/cases/blocks_tt.json with ``clamon.planned`` exactly, and numpy's power gives another last digit there (ring_hz[5] 2248049851.598772 against 2248049851.5987725).
     - Stops a landing on any host of that kind
     - The committed file and its generator are compared within 1e-12 relative, and a test checks that this tolerance still catches a change of 1e-9. The README's cost table and the cost baseline are compared with their generator within 0.1%.
     - ``tests/test_planned.py`` (``test_committed_file_matches_its_generator``, ``test_comparison_catches_a_changed_value``), ``tests/test_cost.py``. This machine also lacks AVX-512, and the exact comparison failed here before the change.
   * - L14
     - The wire-load study ran before the calibrated trim, the dump-node pump, the new detector, the zero at lock and the four-bit load table, and rows added since were never run at 0.30 fF.
     - Makes the study untrue for the landed design
     - Not built yet.
     - Listed in ``signoff/pending`` as ``review-wire-study``.
   * - L15
     - The crossings predate the dump-node pump, and the pump's dump loop was never run with slow transistors and −20% passives or fast transistors and +20% passives.
     - Crossings not closed for the landed blocks
     - Not built yet.
     - Listed in ``signoff/pending`` as ``review-crossings``.
   * - L16
     - The self-test and ZERO take zero-mode words and unchecked words, so a lost zero pulse leaves PHASE near 0 with no flag and an early self-test fails a good die.
     - Wrong self-test and a silent monitor failure
     - Not built yet.
     - Listed in ``signoff/pending`` as ``review-zero-check``.
   * - L17
     - The reach check of the end bands uses factors fixed at tt, so the window edge it tests moves at ff with a low supply or +20% passives.
     - Minor
     - Not built yet.
     - Listed in ``signoff/pending`` as ``review-reach-factors``.
   * - L18
     - Under 15 mV per device the gain trim of 2, 1 and 2 of 20 copies clamped at tt, ss and ff, and the others reached 3.45 to 16.98 MHz and 48.5°, because the presets' own mirrors made the span that the trim counts and the constant-gm core spread I_b by 30%, 13% and 55% sigma.
     - Breaks bandwidth and phase margin under mismatch, and yield
     - Evaluated on every bench of the IP and not carried. Attempt 8 redraws the bias core (9.6%, 5.0% and 11.9% sigma, lowest of 60 copies at 0.77, 0.85 and 0.73 of the seed-free current), and attempt 9 steers the pump's own sources into the presets through an ideal 500 Ω, sets the trim from the smaller half-span and makes the trim fifteen legs equal in ratio, placed with spare codes at both ends. Together they meet bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch at tt, ss and ff with seed 1 and no clamp, and on seeds 2 and 3 except 13.03 MHz at ff on seed 2. Their operating point starts N = 20 slow at ff, where bench settle misses model_agreement_settling (33.6%), and the landed pump misses it the same way once it starts slow (30.5%), so the rows stay pending and the pump's up-pulse acquisition at ff comes first. No device is split into parallel instances; the core's stacks are longer channels, each device with its own 15 mV.
     - Rows bandwidth_low_mismatch, bandwidth_high_mismatch and phase_margin_mismatch in ``signoff/pending`` with their best figures; ``pump-up-acquisition-ff`` and ``bias-core-mismatch`` in ``signoff/pending``; records Pump under mismatch, attempts 8 and 9 (branch integ, head 6aaebc1); ``python -m clamon.bias_spread`` by hand, ``tests/test_bias_spread.py``.
   * - L19
     - The same tree (e39eab5) took 90 CPU-minutes and 16 minutes of wall time on 8 cores on the review's host, with bench vco at 1.08 CPU-minutes at tt, and 172 to 219 CPU-minutes in the project's CI runs, with bench vco at 1.9 to 2.9 and the same figures to the last digit. An absolute CPU budget measures the host, and two attempts were spent on it.
     - Misdirects work
     - The cost of each bench at each corner and point, of each fault and of the whole run is given as a ratio to bench vco at tt in the same run, and a change that raises a ratio by more than a tenth states its reason. The plan's budgets become 8 times vco at tt for a bench at one corner and 80 for the whole run (the plan's 20 and 200 CPU-minutes over 2.5 CPU-minutes for vco at tt, between the 1.9 and 2.9 of the CI runs of c42f5c5 and d19d110).
     - ``make cost`` (``python -m clamon.cost``), which ``.ci/run`` runs after ``make test`` to print the ratios and every ratio that rose by more than a tenth over ``signoff/cost_baseline.csv`` (written from the recorded CPU-minutes of the CI run of c42f5c5); that step prints and gates nothing. ``tests/test_cost.py``: a hand-written run folder with known ratios, a missing vco at tt, garbled log, values, report and recorded lines, the comparison in both orders, and the README table and the baseline against their generator. The budgets are missed in the run of c42f5c5 (whole run 103.7, bench flow 9.63, bench loop at ff 8.63) and met in that of d19d110 (whole run 75.4), so they stay in ``signoff/pending`` as ``signoff-cpu`` and ``flow-cpu``.
   * - L20
     - During frequency acquisition the detector gives pulses of several ns. The dump node falls at I_dn/Cdump (about 22.5 mV/ns at code 4) while up is on and the pump's amplifier raises the up current, but the pump was checked only with 250 ps pulses, and lock_time came from a model with a linear pump.
     - Threatens lock_time
     - The width run measures the charge of lone up and down pulses of 30 ps to 3 ns at the calibration's code for N = 20. Up pulses deliver up to 1.99, 1.36 and 2.72 times their linear charge at tt, ss and ff, and down pulses stay within 4% (failure note Up charge runs away in long up pulses). The model bench measures the curve at its own corner and the plant gives each detector pulse the curve's charge in place of I·t. lock_time then reads 2.928, 2.936 and 2.696 µs at tt, ss and ff, the same as with the linear pump, with single N moved by one lock window (Loop model, Pump charge during acquisition). The pump itself is unchanged.
     - Bench ``model`` at every corner (row lock_time, with the curve of its own width run, printed as q_ratio_max_up and the other curve figures); bench ``pump`` at tt, ss and ff (the curve's figures and pump_width.csv, run by hand); ``tests/test_plant.py`` (linear, saturating and swapped curves, pulses past the widest width), ``tests/test_pump.py`` (the run's schedule, windows, settling check and curve figures on known charges), ``tests/test_figures.py`` (the curve in the block figures and their files).
   * - L21
     - The DNL rows and the bandwidth rows under mismatch are judged on one fixed draw. A second draw of 20 seeds gave 0.800 LSB at ss and N = 13, and a second draw of pump, bias and presets copies gave 4.77 to 15.57 MHz and 52.8° at ss.
     - The monitor's DNL and the loop's bandwidth are met on one draw, not over the population
     - The model and pump_mismatch benches take ``--at mismatch_seed=N`` on branch integ, and ``make mismatch-draws`` ran seeds 2 and 3 at tt, ss and ff on the circuits of attempts 8 and 9: 6.09 to 13.03 MHz, at least 56.1°, no clamp, and 12.4 to 16.2 ps of static error (record Pump under mismatch, attempt 9). The landed pump was not run on further draws, and the DNL part is not built yet.
     - Records Pump under mismatch, attempt 9; ``review-dnl-population`` in ``signoff/pending``.
   * - L22
     - Band 0 at ff, 125 °C and 0.70 or 0.735 V stays above 2.5 GHz, so N = 10 ends in cal_fail.
     - Breaks range_low
     - The V-to-I's floor resistor R0 is 3.45 kΩ in place of 3 kΩ.
     - Row ``range_low_fast_hot`` (bench ``vco``).
   * - L23
     - The self-test asked for exactly 64 counts, so a locked loop whose divided edge meets the ``ref_clk`` edge, reading 63 or 65, failed.
     - Fails good dies
     - The count check takes 63 to 65.
     - Case ``selftest_edge_on_reference`` (row logic_bench).
   * - L24
     - PHASE and monitor_accuracy named no reference node, and the datasheet claimed the jitter stretch met with figures that read low.
     - Misleads users
     - Both name the buffered reference; the stretch is stated missed at ss.
     - Datasheet; pending ring-power, jitter-budget.
