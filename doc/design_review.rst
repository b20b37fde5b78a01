==================================================================================================
Design review findings
==================================================================================================

Every finding of every review round of hesper-lfp (the design review document: the plan's first
round R1-R10, the second review S1-S6, the review of the plan for drawing the core P1-P6, the
third review T1-T7), the two cases of the second round first written up here, and a third case
found after the third review (case 3): the failing
case, its severity, the fix or the reason for none, and the test or run that covers it. Severity
is "serious" where the failing case breaks a row of the specification or hides a broken design
from the sign-off, "minor" where it misstates a figure or costs time. A row marked *open* names
the item of signoff/pending that holds it, or the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - no defined chopper or logic state at the operating point: bistable flops, floating OTA
       inputs, broken .op for pm, cm_pm, noise
     - serious
     - idle and reset are the straight phase; enable straight from EN; pseudo-resistors from
       op/on with no switch in the DC path; benches start with PHI1 high
     - every deck with the kit cells checks its .op (lfp.post ``check_op``); every co-simulated
       deck checks the transient's first point (``check_start``): ch1 high, ch2 low, en high,
       rst low, or no figure
   * - R2
     - the settling bench stored its DC input on Cin at .op
     - serious
     - 0 V at the start, a 2 mV step mid-phase, edges judged 1 ms later against the neighbouring
       half periods
     - bench settle; tests/test_measure.py::test_settling_refuses_an_alternating_output
   * - R3
     - the gain row had no budget (39.0 dB at ss)
     - serious
     - fu >= 120 kHz at ss, A0 >= 80 dB, bridging <= 0.5 fF
     - rows gain, function at every corner; bench loop prints the crossover
   * - R4
     - the CM loop did not fit the stage-2 current
     - serious
     - CMFB-driven load <= 1/4, DDA gain <= 1, current budget 100 uA
     - row cm_pm at every corner and 0/70 C; fault tests/faults/cmfb_load_split.patch (cm_pm)
   * - R5
     - the CM loop could not be probed once the core is extracted
     - serious
     - op/on and opx/onx kept as separate ports of lfp_core
     - bench loop (lfp_chan_open, Tian's probe at op/opx)
   * - R6
     - noise referred by the static gain, 1.36x high
     - serious
     - refer by the chopped gain from the same run
     - lfp.measure.fold_noise; tests/test_measure.py::test_fold_noise_refers_by_the_chopped_gain_not_the_static;
       row noise
   * - R7
     - the start-up figure passed a dead bias and failed a good one
     - serious
     - t0 at VDD 95 % or EN at VDD/2; reference from the enabled operating point; fail below 90 %
     - bench startup; tests/test_measure.py::test_start_time_refuses_a_bias_that_never_starts
   * - R8
     - the ripple row could not fail: a dead or sign-swapped trim read as trimmed
     - serious
     - the trim procedure checks period, duty, whole periods, common mode and the slope's sign
       and size
     - tests/test_trim.py (flat, dead, sign-swapped captures fail); bench ripple; fault
       tests/faults/trim_sign_swapped.patch (the DC test of the trim)
   * - R9
     - power-up re-biases only through the pseudo-resistors
     - serious
     - bench channel from all nodes at 0 V with a supply ramp and EN, at every corner
     - bench channel (rows function_tt, function) on the kit-cell logic
   * - R10
     - CI over 30 minutes
     - serious
     - psrr one run a seed with both tones; the trim search in few captures; faults on short
       benches; merged fingers; then the co-simulated logic (T2)
     - notes/runtime.md, from the clean-clone CI runs
   * - case 1
     - (second round) the OTA latches with inputs and outputs at VDD when the electrode common
       mode arrives late
     - serious
     - clamp PMOS on the OTA's tail (vclamp), then the restore path and its detector (S3)
     - bench recover, row latch_recovery at every corner
   * - case 2
     - (second round) the production trim needs settled ripple, with no upper bound on the
       settling time
     - serious
     - lfp.trim waits and refuses a capture still decaying; the restore path after a code change
       (S2); Rp not bounded above (P2)
     - tests/test_trim.py (a decaying capture fails); row trim_settle at every corner
   * - case 3
     - after a long power-down or a cold start, EN's window left the OTA inputs near vss
     - serious
     - an NMOS beside each PMOS restore pair
     - rows wake_gain, cold_start_gain at every corner; fault restore_nmos_gate_stuck.patch
   * - S1
     - every ``m=N`` device drew one mismatch with one copy's sigma
     - serious
     - ``m=N mult=N`` throughout; DAC bits as separate instances
     - ``make mismatch`` (30 samples, notes/mismatch.md); tests/test_mismatch.py
   * - S2
     - a trim change is not settled for seconds
     - serious
     - the restore path with lfp_ctrl's long window after a code change; at ss 0 C the NMOS of
       case 3, which keeps its replica's current there
     - bench trimstep, row trim_settle at every corner
   * - S3
     - a late electrode common mode leaves the channel without gain
     - serious
     - the restore path's detector (DET) closes the path while the pair is cut off
     - bench recover, row latch_recovery; ``make restore-off`` (off-state leakage at ff 70 C)
   * - S4
     - the start of chopping moved the OTA's offset at 0 C
     - serious
     - found to be the operating point's tolerance on floating nodes, not a circuit mechanism;
       captures after the restore window
     - scratch runs recorded in notes/failures.md; bench ripple captures after the window
   * - S5
     - the crossings fail where the corners pass
     - serious
     - the crossings run once, mended (vclamp at 23/36 of vdd)
     - ``make crossings`` (notes/crossings.md)
   * - S6
     - the noise bench's operating point came from the transient fallback
     - serious
     - the analog blocks with static logic levels and nodesets; nodes checked against a settling
       transient
     - bench noise (lfp.post noise); tests/test_post_noise.py
   * - P1
     - the drawn core's row was not locked
     - serious
     - the core's limits file in the lock
     - signoff/lfp_core.toml (row core_pm) in CI
   * - P2
     - bounding Rp alone cannot meet a 20 ms trim settle
     - serious
     - a restoring path after each code change instead (S2); Rp stays unbounded above
     - row trim_settle at every corner
   * - P3
     - a fast-settle switch can make the OTA ring; its control undefined at DC
     - serious
     - tens of MOhm; rst gated by PHI2 & run
     - bench loop_rst (rows pm_restore, cm_pm_restore); rst checked low at every start
   * - P4
     - command benches would keep simulating the schematic core
     - serious
     - lfp_core in every command bench's cell list; lfp.deck fails on a missing cell
     - tests/test_deck.py::test_build_fails_when_the_netlist_lacks_a_needed_cell; tests/test_config.py
   * - P5
     - a model-moving fault in the trim step cannot be caught
     - serious
     - a fault that a gating row sees and that moves the model: Cfb as two units
     - fault tests/faults/cfb_two_units.patch (row gain at every corner; the model's Cin/Cfb
       moves with it)
   * - P6
     - EN falling during PHI2 leaves no non-overlap gap
     - serious
     - ch1 rises only after PHI2 falls
     - bench/logic/lfp_ctrl_tb.sv (row logic_bench); bench channel checks ch1 and ch2 never high
       together; fault tests/faults/logic_unsynchronised_ch2.patch
   * - T1
     - the restore window stores the input: 276 mV pp at 4 kHz after the window (bench channel,
       tt, 2 mV at 300 Hz)
     - serious
     - a short across Cin's driven plates during each restore phase
     - *open*, not yet built: the issue "The restore window stores no input, the enable settles
       any code, and trim settling closes at ss", part 1 (its row on bench channel)
   * - T2
     - co-simulating the logic alone does not bring CI within budget
     - serious
     - lfp_ctrl co-simulated in every chopping bench but channel; each bench's own cost cut, shown
       unchanged at tt
     - notes/runtime.md: the clean-clone CI run of 2026-12-26 07:40 (1770 s on eight cores,
       about 11,510 s of ngspice time), its table a bench; the evening's two runs, with and
       without the restore path's NMOS, on a slower machine (2945 s and 2992 s), and the final
       commit's (2850 s)
   * - T3
     - a window after EN as long as after a code change is not enough at ss
     - serious
     - about 16 periods after EN, or a window ended by a common-mode comparator
     - *open*: the same issue, part 3 (signoff/pending: power_up_with_code)
   * - T4
     - in the co-simulated view the detector would meet an ideal comparator
     - serious
     - DET received by its kit inv_1 at transistor level, bridged from that cell's output
     - rtl/cosim.py; tests/test_cosim.py; rows logic_views_* (bench views raises DET in both
       views and checks that it did); *open*: a DET that hovers mid-supply while the channel
       chops (the common mode arriving after the window after EN) is read differently by the
       two views at ss (signoff/pending: recover_late)
   * - T5
     - the views comparison was coarser than the rows it serves
     - serious
     - a deck with EN rising, a code change, a supply tone and the detector, with bounds of
       0.05 dB, 1 mV, 1 dB and 10 %
     - rows logic_views_* (bench views) at every corner; planted fault
       tests/faults/cosim_phases_swapped.patch (PHI1 and PHI2 in the other order at d_cosim),
       caught at every corner
   * - T6
     - the restore loop's margin falls as the switch gets faster
     - serious
     - covered by the closed-path loop rows, which must hold after any change to the switch
     - bench loop_rst, rows pm_restore, cm_pm_restore at every corner
   * - T7
     - the electrodes' load during the window was misstated
     - minor
     - the datasheet states the input resistance during the window
     - *open*: the same issue, part 1 (the datasheet's value follows the short)
