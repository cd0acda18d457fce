.. ---------------------------------------------------------------------
.. design_review.rst  review findings, fixes and their coverage
.. ---------------------------------------------------------------------

==========================
Schivo design review table
==========================

1 Review of the plan
====================

The plan was reviewed before design began, working from the kit's model
files by hand and with small numpy models, without circuit simulation.
A second set of cases was raised later from the plan and the
specification alone. Each finding is listed below with the case that
fails, its severity, the fix that was built and the run that covers it.
The runs are the benches of signoff/schivo.toml unless a block bench
under bench/blocks is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At VCTRL 0.6 V the V-I output current must change sign, which a
       follower that only sources cannot carry; the span collapses to the
       RANGE step.
     - serious
     - Every branch is unipolar. VOFF lifts the divider foot, a matched
       replica cell carries (VOFF + (V_P - VOFF)/3)/R1, and the two
       currents enter the two ends of R2, so only their difference
       appears across it (vi_stage, exp_gen).
     - gain bench, rows gain_span and db_linearity over the whole VCTRL
       range in both ranges.
   * - DR2
     - Wake-up at the least current, low range at VCTRL 0 V and ff_cold,
       is a large-signal charge that takes several microseconds.
     - serious
     - RANGE acts only in rf_mirror, so the pair, the clamp and every tail
       keep their high-range currents. I_P is 10 uA, so the pair never
       runs below 0.33 uA (3.3% of I_P with the plan's K of 2.92 /V at
       ff_cold). At ff_cold in the low range the RF bias is
       within 5% 1.1 us after release (wake bench, schematic).
     - wake bench, rows wake_bias and wake_gain, low range at VCTRL 0 V
       among the settings.
   * - DR3
     - A -20 dBm carrier rectifies in the RF device, so a wake bench that
       reads the bias with the carrier on sees the carrier.
     - serious
     - The bias error comes from carrier-free runs, the gain from -40 dBm
       bursts ending 2 us and 10 us after release, final values from the
       end of the 10 us run.
     - wake bench; settling measure tested on a known exponential with
       ripple (tests/test_measure.py).
   * - DR4
     - At VCTRL 1.2 V a dead reference still gives IMAX through the clamp,
       and a bare operating point can hide a dead reference.
     - serious
     - Start-up runs at VCTRL 0 V in both ranges and 1.08 V against a
       copy forced on with .ic. The clamp figure comes from a settled
       transient after a supply ramp. V_P is printed wherever a current
       or gain is.
     - startup bench, rows startup and pivot_*; planted fault
       ref_startup_open, caught by pivot_clamp.
   * - DR5
     - A square-law RF device gives too little span at ss_hot.
     - serious
     - RF device W = 250 um at L = 0.15 um in the first cut, now 750 um
       at L = 0.18 um (FC1), R_P = 245 ohm, IMIN = IMAX/319 (IMAX/313
       since the resizing of design notes, section 11.1). The span is
       27.9 dB at ff_hot and 25.4 dB with K 21% low at 85 C.
     - gain bench, row gain_span at every corner.
   * - DR6
     - The pivot window was wrong and its error terms were not budgeted.
     - serious
     - Effective pivot held within 1.09 to 1.19 V. The pair's drains are
       held close to each other and the clamp sense node sits at the
       output diode voltage, so neither adds a systematic pivot offset.
     - clamp bench, rows imax_clamp, imax_clamp_mismatch, pivot_clamp and
       pivot_clamp_mismatch; gain bench, row db_linearity.
   * - DR7
     - IMAX mismatch was under-budgeted and the tt centring not counted.
     - serious
     - rf_mirror at 1:12.5 with a 0.8 mA reference (1:8.33 and 1.2 mA
       since the resizing of design notes, section 11.1); the clamp's output
       mirror is trimmed by design to put IMAX plus IMIN on 10.0 mA at tt.
     - clamp bench, rows imax_clamp and imax_clamp_mismatch.
   * - DR8
     - The cascode-node pole costs gain at the bottom of the low range,
       and a 50 mV grid misses the fit window's ends.
     - minor
     - The gain sweep has 31 points 40 mV apart with 0.12 and 1.08 V on
       the grid.
     - gain bench, row db_linearity; fit tested with a known kink
       (tests/test_measure.py).
   * - DR9
     - Resistor, PNP and MIM mismatch were left out of the pivot budget.
     - minor
     - Mismatch samples draw every device's mismatch from the kit.
     - clamp bench, 30 samples, rows imax_clamp_mismatch and
       pivot_clamp_mismatch.
   * - C1
     - R1 (poly) and R2 (n-diffusion) can sit at opposite resistor
       extremes, which the corners never combine; K then falls or rises
       by about 20%.
     - serious
     - The RF stage's gain law was straightened and K lowered (FC1).
       With R2 scaled in a copy of the netlist the linearity is 0.73 dB
       at -40 C with K high, and the span 25.4 dB at 85 C with K low
       (make crossings, schematic).
     - make crossings, gain and wake benches at the k_* corners of
       bench/crossings.toml (doc/notes.rst, section 5).
   * - C2
     - A fixed 1.25 V VCAS lets the cascode see more than 1.98 V at
       1.98 V supply and 0 dBm output.
     - serious
     - VCAS is 0.785 VDD from a resistor divider in rf_mirror. The peak
       is 1.90 V at ff_cold and 0 dBm out (stress bench, schematic).
     - stress bench, row rf_stress at ff_hot and ff_cold.
   * - C3
     - Wake-up is tested only where the clamp need not release.
     - serious
     - The wake bench adds carrier-free runs at VCTRL 0.6 and 1.08 V in
       the high range.
     - wake bench, row wake_bias_release.

2 Review of the first cut
=========================

The first cut of the whole chain was reviewed from its netlists, its
sign-off run and the waveforms of the gain, wake and loops benches. The
findings and their coverage are listed below. Figures come from
`signoff run signoff/schivo.toml` with the bias core extracted and the
reference and RF stage as schematics, unless a block bench is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - dB-linearity failed when cold (1.19 dB at ff_cold), because the
       RF stage's alpha fell from 1.02 to 0.31 across the high window.
     - serious
     - Common source of 750 um at L = 0.18 um, which stays in moderate
       inversion up to IMAX, and K lowered from 2.3 to 1.70 /V (R2 of
       2 x 88.8 um). The change was reviewed before it was built
       (section 3). Linearity is 0.35 to 0.58 dB over the corners and 0.28 to 0.73 dB at
       the crossings (make crossings, schematic).
     - gain bench, row db_linearity; bench/blocks/rf_alpha.sp for alpha
       against current; make crossings.
   * - FC2
     - V_P left its window in mismatch (1.080 V in sample 12), with a
       sigma near 20 mV.
     - serious
     - 24:1 PNP ratio, an amplifier pair of twice the area and
       strong-inversion lvt mirror units (doc/notes.rst, 2.1 to 2.4).
       V_P spans 1.107 to 1.167 V over the 30 samples.
     - clamp bench, 30 samples, row pivot_clamp_mismatch;
       bench/blocks/ref.toml for the reference alone.
   * - FC3
     - The clamp engaged 1.44 us after PD release and its loop kept 47
       degrees at ff_cold.
     - serious
     - The clamp amplifier drives a diode that the bypass mirrors, so
       the one dominant pole sits at the sense node (doc/notes.rst,
       2.9). The clamp loop keeps 76 to 81 degrees and the RF bias settles to 5%
       within 1.16 us of release at every setting.
     - loops bench, rows stability and stability_clamp (55 degrees);
       wake bench, rows wake_bias, wake_bias_release and wake_settle
       (1.2 us).
   * - FC4
     - The V_OFF follower in ref had no stability run.
     - serious
     - The follower is its own subcircuit, ref_follower, whose loop
       closes in the parent, and the loops bench opens it at VCTRL 0 and
       1.2 V. It keeps 63 to 72 degrees.
     - loops bench, row stability (pm_fol_*).
   * - FC5
     - Once drawn, no loop was checked on the extracted netlist.
     - serious
     - The step bench excites the V-I, pair and clamp loops of the
       extracted core with 20 mV VCTRL and 2% IREF steps, clamp free
       and engaged, and prints overshoot and ringing. The worst
       overshoot is 8.7% with one crossing.
     - steps bench, rows step_overshoot (23%) and step_ringing.
   * - FC6
     - Clamped IMAX had 2% of its 12% left at ff_hot, and 30 samples
       spanned -8.2% to +6.2%.
     - minor
     - The clamp's output diode, sense copy and output copy are
       cascoded, the sense node holds the IMAX units at their diode's
       drain voltage, and the RF mirror units are three times wider.
       IMAX spans 9.67 to 10.39 mA (9.98 mA at tt) over the corners and 9.48 to 10.40 mA over the 30
       samples (sigma 2.41%).
     - clamp bench, rows imax_clamp, imax_clamp_corners (8%),
       imax_clamp_typical, imax_clamp_mismatch and
       imax_clamp_mismatch_sigma; core bench of
       signoff/bias_core.toml, row core_imax.
   * - FC7
     - The documents said gm follows the bias current.
     - minor
     - The datasheet states the law with alpha (section 4.2) and plots
       alpha against current at the five corners from the model's gain
       law. bench/blocks/rf_alpha.sp prints alpha at the ends of each
       range.
     - model bench (alpha.txt at each corner, doc/alpha.png by
       doc/plot_alpha.py); bench/blocks/rf_alpha.sp.

3 Review of the changed plan
============================

The new RF device and the lower K change the plan's numbers, so the
changed plan was reviewed before it was built, from the specification
and the changed plan alone, with hand sums and single-device ngspice
decks against the kit's models. The review proposed K as 1.89 /V. Its
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The linearity budget was broken. The plan's alpha table through
       its own formula gives 0.76 dB at ff_cold and 0.88 dB with K 29%
       high, and a bench of the stage gave 0.78 to 0.84 dB with slow
       devices, low passives and K high, against 0.75 dB.
     - serious
     - K lowered a further 10%, to 1.70 /V (R2 of 2 x 88.8 um). With
       the cascode bypass of 8.4 pF the whole chain reads 0.68 dB with
       K 29% high and 0.65 dB at ss_cold with low passives, the span
       keeps 25.4 dB with K 21% low at 85 C (make crossings, schematic),
       and the budget's estimate is 0.72 dB (doc/notes.rst, section 5).
     - make crossings, gain bench at k_high_cold, k_low_hot and the new
       crossing ss_cold_passive_low (doc/notes.rst, section 5).
   * - R2
     - The pivot terms were stale after the change: the pair offset
       referred to VCTRL grows as K falls, leaving little for resistor
       mismatch in the 50 mV budget.
     - minor
     - No circuit change. The pivot is measured, not budgeted, in every
       mismatch sample.
     - clamp bench, 30 samples, row pivot_clamp_mismatch.
   * - R3
     - The RF mirror unit is 1/12.14 of the common source, not 1/12.5
       (1/8.09 against 1/8.33 since the resizing of design notes,
       section 11.1);
       the ratio relies on the drain voltage at X.
     - minor
     - The 10.3 um fingers trim the +3% that the drain voltages give,
       as the comment in rf_mirror says. IMAX is centred on the
       extracted core by the clamp's output mirror.
     - clamp bench, rows imax_clamp and imax_clamp_typical.
   * - R4
     - The plan's inversion coefficient of 1.5 to 2 at IMAX is low; the
       reviewer's bench gives 2.5 to 4.6.
     - minor
     - No circuit change. The datasheet gives the stage's law by alpha
       rather than by inversion level.
     - bench/blocks/rf_alpha.sp (gm and alpha against current).

4 Review of the second-release plan
===================================

The second release moves the RF mirror into the RF block, draws the
reference and the RF stage, and adds a digital gain mode. Its plan was
reviewed from the specification and the changed plan alone. SR5 belongs
to the drawn RF stage and is built in this release. SR1 to SR4 and SR6
belong to the digital gain mode. Its DAC (SR2, SR3) is built, and the
sequencer and its flow (SR1, SR4, SR6) stand in signoff/pending under
digital_mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A free-running 16 MHz clock in power-down draws about 9 uA in
       twenty flip-flops, against 2 uA, and no transistor bench sees it.
     - serious
     - Planned: the clock is gated in OFF by the kit's clock-gate cell,
       and the logic's OFF-state power is added to the transistor figure.
     - Not built: the digital mode's power-down row from a pd bench and
       the flow bench's OFF-state power row, whose limits add up to
       2 uA; listed in signoff/pending under digital_mode.
   * - SR2
     - A 6-bit code steps 0.42 to 0.57 dB where the gain law is steepest.
     - serious
     - A 7-bit DAC (ip/dac.spice), one code V_P / 112 (10.2 mV), with
       the step checked at every corner and in 30 samples.
     - signoff/schivo_tx.toml, dac bench, rows dac_gain_step,
       dac_gain_step_mismatch, dac_gain_rising and
       dac_gain_rising_mismatch.
   * - SR3
     - The DAC's full scale left the clamp code no room and its error
       was not budgeted.
     - serious
     - V(VCTRL) = V_OFF + 300 kohm (code I_U - I_OFF) with
       I_U = V_P / (112 * 300 kohm), so code 112 reaches V_P. The clamp
       code must lie in 104 to 124 and the full-scale error within 2%.
     - signoff/schivo_tx.toml, dac bench, rows dac_clamp_code,
       dac_clamp_code_mismatch, dac_full_scale and
       dac_full_scale_mismatch; clamp bench at code 127.
   * - SR4
     - The stock sky130hd flow names no slow or fast corner.
     - serious
     - Planned: the design's own configuration names the slow and fast
       Liberty files and derates by 5%.
     - Not built: the flow bench and the locked flow slack rows at the
       slow and fast libraries; listed in signoff/pending under
       digital_mode.
   * - SR5
     - 10 mA along the common source's source bus drops about 3 mV, 3%
       of IMAX, between the mirror's sources and the average finger, and
       capacitance-only extraction cannot show it.
     - minor
     - The mirror's reference units sit beside the common source at its
       finger pitch, and their sources join the source bus by a Kelvin
       tap placed where the bus potential, with the tap wire's own drop
       at 1.2 mA, equals the current-weighted mean of the source
       stripes. The bus drops 0.61 mV on average at 10 mA (1.11 mV at
       its far end), and the tap leaves the mirror an offset of about
       0 mV at IMAX and +0.46 mV in the low range, computed from the
       drawn geometry by `make layout`.
     - The drop recorded in doc/notes.rst (section 10.2);
       clamp bench on the drawn driver, rows imax_clamp,
       imax_clamp_typical and imax_clamp_mismatch.
   * - SR6
     - A reset switches the carrier off at full power.
     - minor
     - Planned: reset is the one abrupt power-down, stated in the plan.
     - Not built: the logic bench's reset cases and the locked
       logic_reset row; listed in signoff/pending under digital_mode.

5 Review of the first release as landed
=======================================

The first release was reviewed from its netlists, layout, benches,
waveforms at the worst corners and a clean-clone CI run. The findings
below are built in this release except L4, which stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At peak gain the driver was only conditionally stable. The
       Edwards-Sinsky factor mu fell to -0.41 at tt and -0.86 at ff_cold
       between 1.4 and 2.1 GHz, and the magnitude of S11 exceeded 1 at 2.44 GHz at the
       fast corners.
     - serious
     - 20 ohm of res_generic_po in series with the gate (XRG) gives the
       input real loss, for about 1.3 dB of peak gain. The least mu is
       1.0001 at every corner, at the ends of the sweep where the
       DC-blocked input is nearly lossless, and at least 1.008 between 1
       and 3 GHz, where it was -0.86. Peak gain is at least 13.54 dB
       (stability and gain benches, sign-off run, every block
       extracted).
     - stability bench (bench/stability.sp), row stability_mu (mu at
       least 1 from 100 MHz to 30 GHz, VCTRL 0, 0.6 and 1.2 V in both
       ranges, every corner); tests/test_twoport.py for the S-parameter
       and mu code.
   * - L2
     - The loops bench lost its wire loads when the core was drawn, so
       its margins were taken with less capacitance than the drawn core
       has.
     - serious
     - The loops bench is a command bench that opens each loop in a flat
       copy of the netlist that the other benches simulate, with the
       loop's driven gates moved to a Tian probe. With every block drawn
       each loop carries its extracted capacitance, and the bench prints
       which netlist each loop was opened in. It fails if a loop's break
       point is not found. The least phase margin is 55.0 degrees, on the
       reference's loop at ss_cold (loops bench, sign-off run).
     - loops bench, rows stability and stability_clamp.
   * - L3
     - The V-I loops had the least margin (52.3 deg at ff_hot), and no
       gain margin was printed, so a second crossing would pass unseen.
     - minor
     - With the extracted wiring the V-I loops fell to 35 degrees at
       ff_hot. Their Miller cap grew from 12 to 17 um square and the
       nulling resistor from 8 to 20 kohm (doc/notes.rst, section 8.2).
       Each loop's gain margin is printed beside its phase margin. The
       V-I loops keep at least 68.8 degrees (ff_hot), and every loop at
       least 55.0 degrees and 12.1 dB (the reference's loop at ss_cold),
       with every block extracted (loops bench, sign-off run).
     - loops bench, rows stability_vi (55 deg) and
       stability_gain_margin (10 dB); gain margin code tested in
       tests/test_measure.py.
   * - L4
     - Under a 3:1 load mismatch at 0 dBm out the cascode's drain-source
       voltage peaks at 2.05 to 2.17 V against 1.98 V.
     - minor
     - Open. The specification's load is 50 ohm, where rf_stress holds
       (1.89 V at ff_cold, stress bench, sign-off run). Ruggedness against mismatch is left for a
       later release.
     - Nothing: ruggedness under mismatch lies beyond the
       specification's 50 ohm load, and no bench covers it yet.

6 Review of the whole driver drawn
==================================

The release with every block drawn was reviewed from its netlists,
layout scripts, bench results at every corner, the pending list and a
clean-clone CI run. L5 to L8 and L11 were built in the release that
followed it, and L9, L10 and L12 to L14 in the one after.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5
     - Sign-off took 47 minutes and 11,500 s of CPU with every block
       drawn, most of it in operating points that fell back to gmin
       stepping and in the model bench.
     - serious
     - The direct Newton solve fails in the V-I loop and the
       reference's loop (design notes, section 13.1), so every
       configuration skips it and solves with KLU. The benches that
       sweep operating points (gain, stability, loops, the model's bias
       law and whole chain) seed them from one point solved that way, a
       .nodeset of every net, and converge directly at 59 of 62 gain
       points with the same solution (0.0007 dB at tt, section 13.1;
       tests/test_deck.py). Each ac point solves
       one operating point (keepopinfo), the transient benches step as
       their figures need (section 13.3), and the model bench runs its
       staircases in two processes that each load the kit's models once
       (section 13.4). A clean clone's
       `bash .ci/run` took 13 min 20 s on 8 cores and 4,436 s of CPU in
       all, pytest and the datasheet's plots included, with every
       bench, corner, sample, row and fault kept. With the seeding and
       the model's staircases in two processes it took 17 min 56 s and
       4,929 s, on a machine that ran unchanged decks 1.5 to 1.9 times
       slower than earlier the same day (section 13.6). With the range
       change of section 7 and the stress bench's search it took
       14 min 35 s and 4,351 s, and 16 min 53 s and 4,522 s on the final commit.
     - A clean clone's `bash .ci/run`, timed; each bench's CPU at tt
       before and after in the design notes, section 13.6; the seeded
       decks against the same decks unseeded at tt, section 13.1.
   * - L6
     - The clamped current's relative sigma read 3.05% over 30 samples
       against its own 2.7% and went to the pending list with no
       circuit change.
     - serious
     - The clamp's nmos units, its output copy and the RF mirror's
       units were given area (design notes, section 11.1). `make
       montecarlo` gave 2.19% over 300 samples, 9.466 to 10.632 mA, and
       gives 2.12%, 9.337 to 10.532 mA, with the range change of
       section 7 (clamp bench at tt, every block extracted). The row
       left the pending list.
     - clamp bench, rows imax_clamp_mismatch_sigma and
       imax_clamp_mismatch; `make montecarlo`.
   * - L7
     - The datasheet's wake-up plot showed the trapezoidal rule's
       ringing as if the circuit rang.
     - minor
     - The carrier-free wake runs integrate with gear. wake_bias at
       ss_cold fell from 0.446% to 0.002% on the same circuit (0.003% in
       the sign-off run of this release), and the plot is redrawn from
       the sign-off run (design notes, section 12).
     - wake bench and doc/plot_wake.py.
   * - L8
     - `make` on a clean clone stopped at the first bench whose row was
       missed, with two benches of six in its table.
     - serious
     - `make` runs every bench of its table whatever a row reads, marks
       a missed row under its bench's table, and fails only after the
       table is written.
     - `make` on a clean clone.
   * - L9
     - The two ranges leave a hole in the gain when hot.
     - serious
     - Four mirror units in the low range, a range step of 4, and R2
       10% longer, K 1.87 /V (design notes, section 14.1). The ranges
       overlap by at least 3.31 dB (ss_hot) and the span is at least
       24.85 dB (ss_hot), every block extracted. At the K-low crossing
       the span is 20.24 dB (schematic). R2 10% and 14% longer both
       miss 22 dB there, and no range step can reach it, so the
       crossing is listed (section 14.2, RC1 below).
     - gain bench, rows range_overlap (own, 0.5 dB) and gain_span;
       `make crossings`.
   * - L10
     - In power-down with VCTRL held at 1.2 V, the VCTRL pin draws
       4.35 uA through the V-I divider, which the pd bench did not count.
     - serious
     - Each V-I cell opens its divider's foot with the same switch in
       power-down (design notes, section 14.3). The pd bench sums VDD,
       VCTRL, RANGE and PD and prints each pin's share: 0.538 uA in
       all at ff_hot.
     - pd bench, row pd_current with every driven pin summed.
   * - L11
     - The model's bias law was the chain's own current at the points
       where the model was compared with it.
     - serious
     - The bias law comes from the reference and the bias core into the
       RF mirror alone, cut from the extracted RF block, and the chain
       is compared at 0.02 to 1.18 V, 20 mV off the law's grid (design
       notes, section 13.5).
     - model bench, rows model_agreement and model_agreement_corners;
       the planted fault cascode_bypass_short_side.
   * - L12
     - The datasheet gives no maximum output power.
     - minor
     - The stress bench finds the largest output at which the RF stack
       reads 1.97 V, +1.03 dBm at ff_cold and +1.56 dBm at ff_hot, and
       the datasheet states +1.0 dBm out and -14.8 dBm in as absolute
       maximum ratings (design notes, section 14.4).
     - stress bench, rows max_output (own, at least 1.0 dBm) and
       max_output_stress (own, 1.98 V) at ff_hot and ff_cold.
   * - L13
     - The low range's gain at the radio's drive is above its .ac
       value.
     - minor
     - The model gives the gain law at the input that gives -6 dBm at
       peak gain, with its linearity, span and overlap (design notes,
       section 14.5), and the datasheet shows it beside the .ac law.
     - model bench, printed figures drive_lin_err_db, drive_span_db and
       drive_overlap_db; doc/plot_drive.py; tests/test_model.py.
   * - L14
     - IMIN never acts as a floor.
     - minor
     - Kept, because raising it to the exponential's current at 0.12 V
       would take about 5 dB from each range's width. The datasheet
       states what it does, 1.9 to 4.3% of the bias at VCTRL 0 V (design
       notes, section 14.6).
     - The datasheet, section 4.5, from the gain bench's points at
       VCTRL 0 and 1.2 V.
   * - L15
     - The datasheet left out that VDD must be decoupled beside the
       coil, and called RFOUT matched at every corner.
     - serious
     - The datasheet and README state both conditions.
     - No bench: every bench's VDD is ideal, and none prints S22.

7 Review of the range change
============================

The range step of 4, the longer R2 and the divider's foot switch change
the plan's gain law (plan, sections 3 to 5). The change was reviewed
from the specification, the plan, the changed netlists and its runs
before the documents were updated, working its cases through the gain,
wake and loops benches at the corners and through copies of the
extracted decks at the K crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - K-low crossing (ss, 1.62 V, 85 C, R1 high, R2 low): the span is
       21.18 dB and the overlap 0.46 dB (copy of the extracted gain
       deck, 4 um foot switch). The two ranges together cover less than
       the 22.5 dB that both rows need, so no range step can meet them.
     - serious
     - None that holds the other crossing. R2 14% longer reaches only
       20.72 dB there (schematic) and takes the K-high crossing over the
       plan's linearity budget. Listed with its figures (design notes,
       section 14.2; datasheet, section 9.3).
     - `make crossings`, recorded in the design notes, section 14.2.
   * - RC2
     - K-high crossing (ff, 1.98 V, -40 C, R1 low, R2 high): the
       linearity error is 0.88 dB on a copy of the extracted driver
       with the first cut's 4 um foot switch, against the plan's
       0.75 dB for the RF law (0.74 dB on the schematics of this
       release).
     - serious
     - Accepted. The specification's 1.0 dB row holds there, and K
       cannot fall without losing the span when hot (RC1).
     - `make crossings` (schematics only); db_linearity at the five
       corners. No extracted crossing run is kept.
   * - RC3
     - K-high crossing: the wake-up's 5% settling time is 1.48 to
       1.53 us on a copy of the extracted driver with the 4 um switch
       (1.32 us on the schematics of this release), against the 1.2 us
       of wake_settle. The specification's 2 us rows hold (0.000%).
     - serious
     - Listed with its figures. A release boost for the pair's least
       current would shorten it.
     - `make crossings` (schematics only); wake_settle at the five
       corners. No extracted crossing run is kept.
   * - RC4
     - The reference's V_OFF follower loop fell from 66.5 to 57.1
       degrees at ff_cold with a 4 um foot switch on VOFF.
     - minor
     - The switch is 1 um wide, 60.2 degrees at ff_cold, and the loop
       has a row of its own at 55 degrees.
     - loops bench, row stability_voff.
   * - RC5
     - The digital mode gives up the span below V_OFF (0.128 V), now
       2.11 dB at ss_hot against the plan's 1.5 dB, which leaves the
       digital mode about 22.7 dB of span there (gain bench's points,
       sign-off run, design notes, section 14.1).
     - minor
     - The DAC sinks I_OFF, so code 0 holds VCTRL within 50 mV of VSS
       and the digital mode keeps the analog mode's window (M1).
     - signoff/schivo_tx.toml, dac bench, rows dac_span and
       dac_vctrl_zero.
   * - RC6
     - With the foot open, VCTRL has no DC path to VSS in power-down but
       the off switch (12 pA at ff_hot), so a DAC that leaks into VCTRL
       lifts it and the V-I amplifier's input towards VDD.
     - minor
     - The DAC pulls VCTRL to VSS in power-down through its own switch.
     - signoff/schivo_tx.toml, dac bench, rows dac_vctrl_pd and
       dac_pd_current. The digital mode's pd and txramp benches are not
       built (signoff/pending, digital_mode).
   * - RC7
     - The RF stage's layout script computed the low range's Kelvin
       offset for eight units.
     - minor
     - It divides by the number of units.
     - `make layout`, which prints the offset.
   * - RC8
     - The pending list still named the built findings, and the model
       bench had not yet printed the figures at drive.
     - minor
     - The pending list holds only the digital mode, and the sign-off
       run prints the figures at drive.
     - signoff/pending; model bench.

8 Review of the digital-mode plan
=================================

The digital mode's plan was reviewed twice more before its first part,
the gain DAC, was built: once from the range change's landing (M1 to
M4) and once from the revised plan and the kit's Liberty files (D1 to
D5). The DAC, schivo_tx and their dac, loops and clamp benches are built
in this release. The sequencer, its flow and the whole digital mode's
transient are not, and their rows stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A DAC that only sources current leaves code 0 at V_OFF
       (0.128 V), so the digital mode loses 2.1 dB of span at ss_hot.
     - serious
     - The DAC sinks I_OFF, 16 units' worth, so 300 kohm times I_OFF is
       V_P / 7, above V_OFF, and the sink holds VCTRL near VSS at
       code 0.
     - dac bench, rows dac_vctrl_zero and dac_span at every corner.
   * - M2
     - The V-I divider's foot switch adds 1.4 to 3.5 kohm to the
       300 kohm that the DAC's current flows through, 1.4 to 3.5% of
       full scale if the DAC is scaled against the resistors alone.
     - minor
     - The DAC's reference string is two divider lengths of the same
       res_high_po units, each with a copy of the foot switch.
     - dac bench, rows dac_full_scale (every corner) and
       dac_full_scale_mismatch (30 samples).
   * - M3
     - ``schivo`` had no pin for V_P or V_OFF.
     - minor
     - ``schivo`` gains the pins VP and VOFF, left open in every bench of
       the analog mode. The DAC senses VP through 20 kohm of
       res_high_po into a gate and leaves VOFF open.
     - signoff/schivo.toml, every row at every corner against the
       previous release; loops bench of signoff/schivo_tx.toml (D3).
   * - M4
     - The digital mode was filed as one piece of work on the old gain
       law.
     - serious
     - Split in three: the DAC, the sequencer and its flow, and the
       digital mode on the whole driver, on the revised plan.
     - This release builds the DAC; the rest stands in
       signoff/pending.
   * - D1
     - A clock gate enabled by TX_EN alone freezes the sequencer as
       TX_EN falls and leaves the driver on.
     - serious
     - Planned: the gate's enable is TX_EN or a registered 'state is
       not OFF'.
     - Not built: the logic bench and txramp's supply current after
       power-down; signoff/pending, digital_mode.
   * - D2
     - The benches' allowances used up the digital mode's CPU and wall
       time, and .ac at every code would take 1,100 to 1,750 s.
     - serious
     - The dac bench runs .ac on every eighth code and codes 0 and 127
       and takes each code's step from the slope; every code's VCTRL
       comes from a deck of the DAC and VCTRL's DC load alone, and the
       clamp code from a bisection on the driver.
     - The CPU of each bench, design notes, section 15.6; the CI time.
   * - D3
     - The DAC loads VOFF, and the V_OFF follower's margin was 60.2
       degrees at ff_cold with VOFF open.
     - serious
     - The loops bench of the digital mode opens the follower with the
       DAC driving VCTRL, and the DAC's own reference loop, at
       codes 0 and 127.
     - loops bench of signoff/schivo_tx.toml, rows stability_voff_dac,
       stability_dac and stability_gain_margin_tx.
   * - D4
     - The logic's power-down current was to be read at -40 C, where
       it is a thousand times smaller than at 85 C.
     - serious
     - Planned: the OFF-state power at ff_100C_1v95 with CLK running.
     - Not built: the flow bench; signoff/pending, digital_mode.
   * - D5
     - Binary lines wired in reverse order pass every bench that runs
       at codes 0 and 127, and READY rose before VCTRL settled.
     - serious
     - Planned: txramp ramps to code 85 and checks the settled VCTRL
       against the DAC's law; ON follows 8 cycles after the code
       reaches GAIN. VCTRL settles to half an LSB of its DC value
       within 0.063 us of a ramp's last step at every corner (dac
       bench, signoff/schivo_tx.toml run of this release, driver
       extracted, DAC schematic).
     - dac bench, row dac_settle. Not built: txramp and its
       code_err_lsb row; signoff/pending, digital_mode.
