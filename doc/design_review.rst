Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. A second reading of the plan added two cases, and the changed plan
(cascoded first stage, separate tail reference, new bias and probe ports, the blocks as built)
went through the same review once the whole circuit worked at the typical corner. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Rows whose test belongs to a part not built yet say so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A vcm pin returned the next-stage loads and the input common mode to the 50 kohm divider
       tap, so an output common-mode error pulled the CMFB reference and multiplied itself. At
       slow_cold the tail margin fell to about 0.11 V.
     - medium
     - The CMFB reference is an internal, unloaded divider tap. No vcm pin leaves the macro, and
       every bench returns its loads and input common mode to its own vdd/2 source.
     - Row tail_margin (ac.tail_margin_mv, at least 70 mV with the input common mode at
       vdd/2 - 50 mV) at every corner, and the startup row at every corner.
   * - 2
     - DAC cells that sink only when enabled add up to 28 uA to one first-stage node, and the
       output common mode moves by about 0.9 mV per code.
     - medium
     - Every cell is two equal halves, and a disabled cell sends one half to each side.
     - Row dac_cm_current (trim_dac.cm_change_ua, at most 0.1 uA over all codes), and
       vocm_shift_mv printed by the trim bench for every sample.
   * - 3
     - A SAR that samples on the comparator's deciding edge acts on the previous decision. With
       +5.3 mV it ends at code 8 and leaves -2.7 mV.
     - medium
     - The comparator decides on the rising edge and holds its result in an SR latch. The SAR
       acts on the falling edge.
     - The cocotb bench (row logic_bench) with a model comparator deciding on the rising edge,
       the planted fault tests/faults/sar_rising_edge.patch, which that bench catches, and the
       transistor trim runs.
   * - 4
     - At +15.7 mV the rounding step adds one to magnitude 15 and wraps.
     - medium
     - Rounding holds the magnitude at 15 and asserts limit.
     - SAR bench cases at +-15.4, +-15.6 and +-20 steps, and the trim_limit bench (16 mV forced
       at the input, rows trim_limit_flag and trim_limit_code) at every corner.
   * - 5
     - HD3 was budgeted with the loop gain at 1 MHz, but the third harmonic at 3 MHz sees less.
     - high
     - The budget uses abs(1 + T) at 3 MHz. The op-amp's own HD3 must be at most -42 dBc.
     - Row hd3 at every corner. The open-loop run of the op-amp at the five corners,
       ``make opamp-hd3`` (bench opamp_hd3, outside CI), gives -67.0 to -70.6 dBc on a settled
       record with the extracted core, so the op-amp meets its -42 dBc budget with 25 dB to
       spare (see the design notes and row 18, which corrected an earlier reading).
   * - 6
     - A fixed 0.2 Vppd input gives only 0.72 to 0.75 Vppd at 1 MHz, so HD3 read 1 to 2 dB
       better than at the specified swing.
     - medium
     - The hd3 deck measures the gain at 1 MHz, sets the input for 0.8 Vppd out and prints both.
     - Row hd3_swing (0.79 to 0.81 Vppd), and tests/test_harmonics.py on a known cubic at two
       amplitudes, with missing and garbled records.
   * - 7
     - The lowest GBW sits at ss, 85 C, 1.08 V with wcs passives, which no locked corner ran.
     - medium
     - Corner slow_hot is locked, and the RC pole is at 2.65 MHz.
     - Every row at slow_hot in CI. The crossings outside CI belong to the closing of corners.
   * - 8
     - The trim bench's CPU time was left out of the plan.
     - medium
     - One ngspice run a sample, with 9.6 us of trim and 3.6 us of held-code transient.
     - The CI run time printed by .ci/run.
   * - 9
     - Decision noise was missing from the offset budget.
     - medium
     - A budget line for decision noise, and a comparator offset sigma of at most 1.1 mV.
     - The noise bench prints the wideband output noise at every corner (214 uVrms at tt, see
       the design notes). The model bench runs its own wideband .noise at each corner and draws
       a fresh decision noise at every comparison of its trim search, which feeds
       trim_yield_pct (row model_trim_yield, printed).
   * - 10
     - At slow_cold with the input common mode 50 mV low the plan's 0.10 V tail margin is
       missed, though the tail stays saturated.
     - low
     - The margin is 0.07 V at that input common mode.
     - Row tail_margin, as for finding 1.
   * - 11
     - The DAC step shrinks by 22% at -40 C, so a 3 sigma sample misses the 3 mV held-code
       stretch limit there.
     - low
     - None. It is a stretch row, and cold is the worse end.
     - Row offset_held at -40 C and 85 C.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A stored code cannot be loaded in normal mode with clk idle. The SAR changes state only
       on falling clk edges, so a load with no edge leaves the untrimmed offset.
     - medium
     - A load needs one full clk pulse with code_load high and trim_en low, and the README's
       tester procedure gives it. The load also sets done and clears limit, so it defines every
       output by itself.
     - SAR bench case "load after reset" with clk otherwise idle, and the trim bench's second
       run, which loads the 27 C code with one clk pulse for every sample.
   * - 13
     - No bench judges the binding rows on the extracted op-amp, though the op-amp is drawn.
     - medium
     - The drawn core gets its layout key in signoff/tsuga.toml, so every bench of the models
       configuration simulates the extracted core inside the schematic top level, to the same
       limits. The core also has its own configuration of kind analog (signoff/opamp.toml).
     - Every binding row in ``signoff run signoff/tsuga.toml`` at the five corners, and row
       phase_margin of signoff/opamp.toml, both on the extracted core.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At slow_hot with the input common mode 50 mV high, the room from the first-stage outputs
       down to the tail was 0.261 V against the 0.279 V that pair and cascode need, so the
       cascode sat 44 mV into triode and the DC gain fell by 2 to 5 dB. No row watched the pair
       or its cascode.
     - medium
     - Cascodes at IC 0.29 (264/0.5 um), second stage at 272/0.3 um and 360 uA for a lower Vsg,
       and the cascode bias diode set so that both devices keep 12 mV at slow_hot.
     - Rows pair_margin and cascode_margin at every corner. They were at least 0 mV at zero
       signal on the ac bench, and row 17 raised them to 20 mV at the swing peak.
   * - 15
     - Every mismatch sample is below 2 mV before trim and ends at code -1, 0 or +1, so a dead
       trim or a wrong weight of the large cells would still pass the offset rows.
     - medium
     - Trim runs with an offset forced at the input, and a mismatch run of the DAC.
     - Benches trim_mid (7.6 mV, rows trim_mid_residual and trim_mid_code) and trim_limit at
       every corner, and row dac_dnl (10 mismatch samples of the trim_dac bench).
   * - 16
     - The plan's budget of 60 dB DC gain and 120 MHz GBW no longer holds: the loop gain at
       3 MHz is 18.6 dB at slow_hot, and the slow_hot bandwidth has 0.21 MHz of margin.
     - low
     - The budget is restated from the measured figures: 58 to 65 dB of DC gain, differential
       loop crossover 49 to 69 MHz, HD3 -85 dBc or better. The margin after extraction is
       watched by the analog configuration of the drawn core.
     - Rows bandwidth and hd3 at every corner, on the extracted core since the core was drawn.

Review of the first circuit
---------------------------

The landed netlists and benches were run and probed at the locked corners and at a skew corner
(fs, 1.08 V, 85 C with bcs passives), which the lock then gained as skew_hot. No binding row
failed. These are the faults that the probes showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At skew_hot with the input common mode 50 mV high, the cascode sat 17.3 mV into triode
       and the pair kept 3.8 mV. At slow_hot with 0.8 Vppd out the first-stage nodes swing
       about +-15 mV, and at the peak the cascode went 1.6 mV into triode. The margin rows ran
       only at zero signal and on four corners.
     - medium
     - The second stage went to IC 0.53 (918/0.3 um), which lowers its Vsg by 74 mV at
       skew_hot and lifts the first-stage outputs with it. The cascodes went to IC 0.19 and
       the bias diode to IC 3.3. The first-stage loads, whose drain voltage is that same Vsg,
       then kept only 8 mV at the swing peak at fast_hot, so they went to a lower inversion
       coefficient as well (see the design notes).
     - Rows pair_margin, cascode_margin and load_margin (headroom bench, at least 20 mV over
       both sides, input common modes of vdd/2 +- 50 mV, zero signal and a settled 0.8 Vppd
       tone at 1 MHz) at every corner on the extracted core, with rows headroom_swing_low and
       headroom_swing_high holding the tone at 0.79 to 0.81 Vppd at either input common mode. The crossings in doc/crossings.rst run the same bench.
   * - 18
     - The opamp_hd3 bench read -41.9 dBc at slow_hot with HD2 at -38.6 dBc, which a symmetric
       netlist cannot make. Its 2 to 6 us window held the open-loop pole's settling. The design
       notes blamed the input pair, which was wrong.
     - medium
     - The bench runs 40 us and reads the last 4 us, and benches/harmonics.py prints HD2 beside
       HD3. The notes were corrected.
     - ``make opamp-hd3`` at the five corners, recorded in the design notes, and the tests of
       benches/harmonics.py on a known square term and on a drifting record.
   * - 19
     - The trim DAC's reference cascode sat 21 mV into triode at slow_cold and 36 mV at
       slow_hot.
     - low
     - Kept, with the reason in its comment. Its drain sits 4 to 13 mV below the cells' drains
       over the five corners, which moves the unit current by at most 0.3% (2.000 to 2.006 uA
       from 2 uA), the same for every cell.
     - Row dac_dnl, the trim_mid and trim_limit rows at every corner, and the unit current that
       the trim_dac bench prints.

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed design was probed after the drawn core, the model and the flow had landed: a
clean-clone CI run, operating points at the five corners, the core extracted again, and the
SAR bench, the reset test and the model's tests run against mutants. No binding row failed.
The findings keep their names from that review (R5 to R9, B3) beside their numbers here.
R4 (supply straps sized by resistance) belongs to the drawing of the other blocks and is not
covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20 (R5)
     - With the reset values changed to done = 1, sign = 1, magnitude = 15 and limit = 1, the
       SAR bench reported no failure and the reset test no unknown output. No case asserted
       rst_n during a search or after done. With trim_en dropped after the sixth falling edge
       the half cell stayed in the DAC while code did not show it.
     - medium
     - The bench and the reset test compare every output with its reset value while rst_n is
       held and after release. New cases assert rst_n after each of the first six edges and
       after done, and drop trim_en after each edge and then restart the trim. The half-cell
       flip-flops are cleared by rst_n and trim_en together, so an abandoned search leaves
       exactly what code shows.
     - Rows logic_bench, logic_reset and logic_reset_values (sar bench, 31 cases), and the
       planted fault sar_reset_values.patch, which gives 9 failures.
   * - 21 (R6)
     - The 1 MHz gain error stayed within the 0.3 dB row with an ideal op-amp, with the loop
       term doubled and with the GBW divided by 3, and the model's tests passed with the op-amp
       gain doubled or halved and with the summing-node capacitance doubled.
     - medium
     - A unit test of the closed loop against its closed form (finite a0 and p1, loaded
       summing node), and a figure that compares the model with the transistors' own
       closed-loop ac at 2.5 MHz.
     - Row model_agreement_2m5 (at most 0.1 dB at the five corners) and
       tests/test_model.py, which fails on each of those mutants.
   * - 22 (R7)
     - The offset test set a_beta to 0, so swapping Id/gm for gm/Id took the untrimmed sigma
       from 0.57 to 14.6 mV and no test or row failed.
     - medium
     - A test with a_vt = 0 and a known a_beta, and rows on the model's untrimmed sigma and
       on its limit rate.
     - Rows model_untrimmed_sigma (at most 2 mV) and model_limit_rate (at most 0.27%), and
       the current-factor test, which fails on the swapped, halved and dropped term.
   * - 23 (R8)
     - Rin, Rf, Cf and a 20 fF summing-node load were typed into the model bench, so a changed
       Cf moved the transistors' pole and not the model's. The comparator's latch gain and
       noise were design-time constants, and its PMOS latch pair was left out.
     - medium
     - The model bench finds every element of the feedback block by its nets in the netlist
       it is handed and measures copies of them at the corner. The summing node carries the
       pair's gate capacitance (0.74 pF at tt) and the gain-step gates. The model bench runs
       the comparator's own deck, which prints both latch gains and a noise estimate, and the
       comparator offset has the PMOS latch term.
     - The model rows at the five corners, and the test that a changed Cf moves model_pole.
   * - 24 (R9)
     - The DAC switch's comment claimed 5 mV of drop at 0.5 V. The DAC bench held its outputs
       at vdd/2 + 50 mV instead of at the first-stage node. The start-up bench turned ibias on
       before the supply only. The headroom bench printed two swings under one name.
     - low
     - The comment gives the measured drop, 16 to 51 mV over the corners with the cascode at
       least 108 mV above saturation. The DAC bench holds its outputs at the first-stage node
       of the amplifier at its corner. The start-up bench adds ibias ramping with the supply
       and ibias arriving 5 us late. The headroom bench prints tone_vppd_low and
       tone_vppd_high.
     - Rows dac_dnl and dac_cm_current, startup, startup_ramp and startup_late, and
       headroom_swing_low and headroom_swing_high, at their corners.
   * - 25 (B3)
     - CI took 2020 s on 8 cores, 618 s of it in the faults check, because the model's fault
       reran the whole model bench at five corners.
     - medium
     - The fault aims at a short bench of the trim step alone (model_step, 18 s against
       245 s), the configurations run side by side, and each new bench's CPU time is in the
       design notes.
     - The run time that .ci/run prints.

Review of the gain step and the feedback block
----------------------------------------------

The gain step and the feedback block, as built, went to one reviewer who had no part in them
and got the requirements and the changed plan. The reviewer worked cases through it with its own
decks on the extracted op-amp core, at the locked corners and at ss, ff, sf and fs at -40 C with
either set of passives. No case broke the circuit. The findings are about what the rows can see.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The mode-change settling time compared the record with its own last microsecond, so a
       common mode that fell from 544 to 80 mV in 300 ns and stayed there read 0.3 us and
       passed, and a 20 mV differential tail with a 10 us time constant read 1.87 us.
     - medium
     - The trim bench prints the common mode of the last microsecond against vdd/2, and a
       record whose last microsecond still drifts by more than a quarter of the tolerance
       between its halves counts as unsettled.
     - Row mode_vocm_error (within 50 mV of vdd/2) beside mode_settle, and tests/test_trim.py
       with the stuck and the drifting record.
   * - 27
     - The 18 dB gain row ran only at the middle input common mode, 17.86 dB at slow_cold. With
       the common mode 50 mV high it reads 17.76 dB there and 17.71 dB at ss, 1.08 V, -40 C
       with bcs passives, where the gate is 706 to 733 ohm. Referred to the source EMF through
       the 100 ohm per side the latter reads 17.52 dB.
     - medium
     - The 18 dB gain and bandwidth rows run at both input common-mode ends in CI. The datasheet
       states the gain from pin to pin, with the source's share. The gate stays at 100/0.13 um,
       because the pin-to-pin gain keeps 0.15 dB of room at that crossing.
     - Rows gain_high_cm and bandwidth_high_cm at the five corners, and the ac crossings of both
       modes at both common-mode ends in doc/crossings.rst.
   * - 28
     - Start-up in the 18 dB mode had no row, and the start-up deck stopped with "timestep too
       small" on the ibias node at slow_cold in that mode and at the ss, 1.32 V, -40 C crossing
       in the 12 dB mode.
     - medium
     - The start-up deck integrates with gear, and a start-up row runs in the 18 dB mode.
     - Row startup_high at the five corners, and the start-up crossings.
   * - 29
     - The mode step runs only in the 27 C trim transient, so it is never seen at -40 C, where
       the gate is weakest, and the held-code runs at -40 and 85 C and the forced-offset trims
       repeat a step that no row reads.
     - low
     - None in CI. The reviewer's own step in both directions at each corner's temperature,
       input common mode at either end, gave at most 6.7 mV of common-mode and 12 uV of
       differential glitch, back within 1 mV in 12 ns. Moving the step into the held-code run
       costs the same CPU and is left for later.
     - The reviewer's runs, recorded here.
   * - 30
     - With 7.6 mV forced at the input, the 18 dB mode keeps 0.66 mV after a 12 dB trim,
       because an offset ahead of the amplifier scales by 8 while the DAC's share scales by
       9/8 of 4.
     - low
     - No row reads trimmed_high_mv from the forced-offset benches. The datasheet says that an
       offset at the inputs is trimmed only for the mode it was trimmed in.
     - Row offset_trimmed_high, which reads only the mismatch samples.
   * - 31
     - The 18 dB input resistance is 4.64 to 5.63 kohm per side at 100 kHz over the corners,
       not 5 kohm.
     - low
     - The datasheet gives the range.
     - The reviewer's ac runs of the input current.
   * - 32
     - The 18 dB bandwidth at slow_hot with the input common mode 50 mV low keeps about 130 fF
       of summing-node-to-output coupling before it reaches 1.8 MHz.
     - low
     - The drawn feedback block must keep that coupling under 100 fF.
     - Row bandwidth_high_cm on the extracted feedback block, once it is drawn.
   * - 33
     - The plan gave the VCM divider a 20 um cap, and the netlist had 30.4 um from an edit of Cf.
     - low
     - Back at 20 um.
     - None needed.
