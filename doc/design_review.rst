Design review of the plan
=========================

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand.
They worked concrete cases by hand from the PDK's model parameters and simulated nothing. Findings R1 to
R10 come from the first reading and R11 to R14 from a second one. R15 to R23 come from a reading of the
first-cut channel, its netlists, benches, measurement code, waveforms and operating points. R24 comes from
the clip bench's runs on the channel with the drawn core. R25 to R33 come from a reading of the
signed-off channel and of the plan for the drawn channel, the I/Q pair and power-down, by one reviewer
who had no part in it and recomputed the figures from the PDK's models and the channel's Monte Carlo
runs. R34 comes from the drawn pair's sign-off run. R35 to R40 come from a reading of the plan's output
stage and power-down by one reviewer who had no part in it, who worked the cases by hand and from
single-device runs of the PDK's models. The table gives each failing case, its
severity, the fix carried into the design and the bench or sign-off row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input-stage loads sized by area for noise put 2 to 6 pF on cmc. The cmc pole then sits at the
       common-mode crossover and the common-mode phase margin falls to 25 to 50 degrees at tt and ff_cold.
     - serious
     - The loads take their noise figure from rppd source degeneration instead of gate area, which adds no
       capacitance to cmc. The loop bench prints the common-mode phase margin and crossover at every
       corner.
     - loop bench (pm_cm_high, pm_cm_low) and noise bench, every corner
   * - R2
     - Once the input stage is drawn, its emitter node and the tail device can't be probed, so VCE and the
       tail margin could not be formed on the extracted core.
     - serious
     - The emitter node is the port ``tail`` of plevo_input_stage. VCE is the larger of V(c1) and V(c2) less
       V(tail). The tail margin uses the saturation voltage of the tail's mirror master in plevo_bias.
     - toggle and startup benches (vce_max), headroom bench (tail_margin)
   * - R3
     - The supply ramp starts every npn13G2 at zero current at -20 C, where the kit's self-heating network
       stalls the run.
     - serious
     - Every npn13G2 is instanced with selft = 0, with the reason beside it in the schematic.
     - startup bench at ss_cold and ff_cold
   * - R4
     - At a 1.1 V common mode the switch's NMOS half never conducts, so the switch is the PMOS alone, and its
       capacitance on each virtual ground was in no budget.
     - minor
     - The PMOS alone is sized for about 250 Ohm at tt and Rlo is set from it. The NMOS half stays small.
       The switch and its well are part of every loop and bandwidth run.
     - ac bench (zt_low, bw_low), mc bench
   * - R5
     - A bleed copied 1:10 from the nb master (about 4 um2) adds 0.55 to 0.7 pA/rtHz of noise.
     - minor
     - Each bleed has at least 25 um2 of gate.
     - noise bench
   * - R6
     - The CMFB stack at ss_cold leaves either the error pair's tail or the vsense-side diode's driver near
       the triode edge.
     - minor
     - The error pair's length is chosen for both margins, and the headroom bench prints them.
     - headroom bench at ss_cold
   * - R7
     - The planned anti-parallel collector clamp conducts only near a 1 V difference and bounds nothing.
     - minor
     - No clamp. VCE is watched over every transient.
     - toggle and startup benches (vce_max)
   * - R8
     - At ss_hot beta falls to about 390, which doubles the base-current 1/f noise of the plan's figure.
     - minor
     - The noise budget uses the ss_hot figures.
     - noise bench at ss_hot
   * - R9
     - A failed operating point silently becomes a transient one and can leave a loop in a false state.
     - minor
     - The toggle and headroom benches start from a settled transient, and each settled reference is checked
       against its nominal transimpedance.
     - toggle and headroom benches
   * - R10
     - The rppd corner alone moves the transimpedance by about 0.9 dB against the model's 0.3 dB agreement.
     - minor
     - The model takes Rf, Rlo with the switch at 1.1 V, and Cf from block simulations at each corner.
     - model bench (model_high, model_low at every corner), which fits the feedback network of side 1 in each range at 100 kHz
   * - R11
     - With its n-well at vdd, the switch PMOS has its largest body bias at 1.98 V, so its resistance peaks
       on slow silicon at high supply and -20 C, a condition that no corner of the table runs. The plan's
       budget had it peaking at low supply.
     - serious
     - Each switch PMOS sits in its own n-well tied to its virtual ground, so it has no body bias and its
       resistance no longer depends on vdd.
     - own row zt_low_ss_high_supply (ac bench at ss_cold with vdd at 1.98 V)
   * - R12
     - A supply that arrives before iref and vcmref leaves every current source off, and the loads can pull
       the collectors towards vdd while the emitters sit near 0 V, so VCE approaches 1.98 V.
     - serious
     - Each collector has a weak pull-down that needs no bias current, and a clamp to its base (R15).
     - startup bench, channels whose references arrive after the supply ramp (vce_max)
   * - R13
     - Phase margin and bandwidth depend on the second stage's wiring, but only the input stage was to be
       drawn, so rows 1 to 5 could close before the second stage is ever extracted.
     - serious
     - The drawn op-amp core is plevo_input_stage together with plevo_second_stage, and rows 1 to 5 count as
       met only with both extracted.
     - signoff/plevo_core.toml (DRC, LVS and both core rows on the extracted cells), and every row of the
       channel's configuration runs on the extracted core
   * - R14
     - The settling and start-up errors had only an upper limit and no stated sign, so an undershoot, or a
       channel resting with its outputs low, passed.
     - serious
     - All four errors are magnitudes, taken as the worst over the channels run. Each final value comes from
       a separate channel held settled in the same range, and the run fails when that channel's
       transimpedance is off by more than 3.5 dB.
     - toggle and startup benches, pytest tests of plevo_meas.settle
   * - R15
     - Start-up at ff_hot with iref and vcmref ramping in slowly after the supply. While vcmref is low the
       common-mode loop pulls the outputs and bases down, the tail falls to 0 V and the collectors rest one
       second-stage source-gate voltage below vdd, so VCE passed 1.5 V. The committed bench ramped the
       references in 10 us and hid it.
     - serious
     - A PMOS clamp from each collector to vss, gated by its own base, with its n-well on its own collector.
       It conducts once the collector rises a threshold above the base.
     - startup bench (vce_startup): references early, late, in either order, ramped over 1 us and 1 ms,
       and vcmref stalled at 0.5 V
   * - R16
     - Every leaf schematic was a grid of unconnected devices with a label on each pin and no wire.
     - serious
     - Each leaf is redrawn by hand as a circuit diagram, signal left to right, with wires between pins and
       the reason for each size beside its device. The netlists hold the same devices and connections.
     - netlists compared before and after the redraw; LVS of the drawn cells
   * - R17
     - The phase margin was read at the first unity crossing only, and no gain margin was printed, so a
       resonance above the crossover passed.
     - minor
     - Every crossing is found, more than one fails, and the loop bench prints the gain margin of each
       loop.
     - pytest: a loop with a resonance that crosses unity three times, a three-pole loop's gain margin
   * - R18
     - The start-up measurement's worst-of picks were tested with all-zero errors, so a figure taken from
       one channel, VCE taken from the last channel, late channels judged early, and a tone judged against
       the other range's nominal all passed.
     - minor
     - The tests use unequal non-zero values in both orders, and run the tone and loop entry points. The
       tone now fails on an inverted output.
     - pytest: test_settle, test_tone and test_loop
   * - R19
     - Documents gave figures from block runs that no committed bench makes, and claims that no run
       printed. The offset was quoted by its upper edge only. The README lacked PDK_ROOT, the install step,
       the port table and where results are written, and the Makefile hid xschem's log on failure.
     - minor
     - Figures from uncommitted runs are dropped or replaced by figures that a committed bench prints, each
       naming its run. The offset is quoted by both edges. The README and Makefile are completed.
     - the README's results table, read against the sign-off run that it names
   * - R20
     - The offset stretch row held only mean plus 3 sigma, so a negative offset of any size passed.
     - minor
     - The row holds both edges (min -10, max 10 mV).
     - offset bench, 30 samples at tt (offset_3sigma)
   * - R21
     - At rest on slow silicon each npn is in soft saturation (VBC about +0.33 V at ss_cold), because the
       PMOS second stage holds the collectors one source-gate voltage below a 1.62 V supply.
     - minor
     - Tolerated by the SiGe npn, and the noise and THD rows hold there. The clamp of R15 is off at rest
       and does not change it.
     - headroom bench (vbc_rest, for information) at ss_cold
   * - R22
     - The class-A output stage clips the low range at about 1.8 times its full-scale current.
     - minor
     - No change. The datasheet gives each range's clipping current from a bench.
     - clip bench (clip_high_ua, clip_low_ua, for information at every corner), design notes, and the datasheet's full-scale and clipping table
   * - R23
     - The cmc net is sensitive to wiring, and it runs between the CMFB and the input stage, outside the
       drawn core.
     - minor
     - The CMFB keeps a wire-load estimate on cmc until it is drawn. The part of cmc inside the drawn input
       stage is extracted.
     - loop bench (pm_cm_high, pm_cm_low) on the extracted core
   * - R24
     - Beyond clipping the output reversed during every overload pulse, in both ranges at every corner,
       and the input pair's emitter-base junction was reverse-biased by up to 3.16 V (clip bench).
     - serious
     - One npn13G2 unit each way between the inputs clamps them. The high range keeps its sign. The low
       range still falls towards zero beyond about twice full scale, which stays listed in
       signoff/pending.
     - clip bench (own rows overload_sign_high, overload_veb_high, overload_veb_low)
   * - R25
     - The I/Q pair at ss_cold and ss_hot in the high range. One channel's phase at 1 MHz spread by 0.267
       and 0.292 degrees over 30 samples, so I less Q would reach 1.13 to 1.24 degrees at 3 sigma against
       1 degree. The gain-bandwidth follows the tail current, whose random mismatch to its 20/1 master was
       about 2.9%. The low range's transimpedance spread by 0.021 dB through the 9.6 um Rlo.
     - serious
     - The tail and the bias master have four times their gate area at the same W/L (80/2 and 40/2, both in
       20 um fingers). The CMFB tail, the sinks and the bleeds are widened for the master's longer length,
       and Rlo is drawn 2 um wide and 19.34 um long. The spread fell to 0.126 and 0.144 degrees and 0.013
       dB (record of attempts).
     - stretch rows phase_high_sigma, phase_low_sigma and zt_low_sigma (ac deck, 30 samples at ss_cold and
       ss_hot), and the pair's own rows iq_gain_high, iq_gain_low, iq_phase_high and iq_phase_low (iq deck,
       30 samples at tt, ss_cold and ss_hot)
   * - R26
     - Power-down with en low at ff_hot. With every current source off the weak pull-downs hold the
       collectors near 0.95 V, so the output PMOS drives each output to vdd through Rf into the source.
       Pulling the collectors up instead turns on the collector clamps.
     - serious
     - A PMOS switch (200u/0.45u) in series with each output PMOS's source opens with en low, so the
       outputs are not driven, the collectors stay low and the clamps stay off. The outputs rest at the
       inputs' potential through Rf (design notes, Power-down).
     - powerdown bench (pd_idd, pd_input_current, pd_vcmref_current), wake bench (wake_settle_high,
       wake_settle_low, wake_settle_toggled, wake_vce), iq_wake bench (iq_wake_settle_i, iq_wake_settle_q),
       every corner
   * - R27
     - The macro has neither the leaves nor the break point that the loop deck needs, so its four
       phase-margin rows could never be judged.
     - serious
     - A command bench (plevo_meas.loop_macro) flattens the netlist under test, moves the second stage's
       output terminals onto new nodes, found by model and terminals, and inserts the same double-injection
       probes. It runs in the channel's configuration too, beside the loop deck.
     - plevo_macro rows macro_pm_dm_high, macro_pm_dm_low, macro_pm_cm_high, macro_pm_cm_low; the
       loop_macro bench against the loop bench in the channel's run; pytest test_loop_macro
   * - R28
     - The headroom deck read the saturation voltages of devices inside plevo_bias and plevo_cmfb by name,
       which fails once those cells are drawn and voids the run.
     - serious
     - Replicas of the bias master, the CMFB error device and the CMFB tail are placed in the deck and held
       at their originals' terminal voltages by sensing sources. On the layout of commit a577040 both decks
       gave the same figures at every corner (tail_margin 235.6 mV at ss_cold).
     - tail_saturation and core_tail_saturation, with every leaf drawn
   * - R29
     - Both planted circuit faults patched the feedback schematic only, so once the feedback cell is drawn
       the benches would simulate the unchanged layout.
     - serious
     - Each slip is planted in the schematic and the layout script together and rebuilt with both.
     - the faults check of the channel's run, with plevo_feedback drawn
   * - R30
     - CI time with the start-up bench in three configurations.
     - minor
     - The start-up bench runs in the channel's configuration only.
     - the wall time that .ci/run prints
   * - R31
     - The switch PMOS's n-well adds about 30 to 40 fF to each input, which neither the PDK's model nor
       Magic's extraction holds.
     - minor
     - An unsimulated estimate of about 0.4 degrees of low-range phase margin, far inside the margin.
     - none; the estimate stands here
   * - R32
     - A drawn-pair row on I less Q gain at 100 kHz can't fail, because capacitance-only extraction moves it
       by under 0.001 dB for 100 fF of input asymmetry.
     - minor
     - The drawn pair is judged on I less Q phase at 1 MHz.
     - iq_phase_drawn in the pair's configuration, plevo_iq
   * - R33
     - Supply rejection at ff_hot. A 100 mV step on vdd moved the high range's differential output by 0.83
       mV, against 0.01 to 0.06 mV at the other corners, because the collector clamps conduct below
       threshold at rest there and lower the op-amp's DC gain from 164,587 to 7,427.
     - minor
     - The clamps are re-sized with the output stage (R36) and pass at most 2.4 nA at rest at ff_hot.
     - psrr bench (psrr_high, psrr_low) and headroom bench (clamp_rest), every corner
   * - R34
     - The drawn pair's phase row sees only wiring that differs between the two channels. The Q channel is
       the I macro mirrored, so every parasitic capacitance of one has its twin in the other, and the
       extracted pair reads I less Q of order 1e-6 degrees. Process gradients across the pair's 473 um
       height are not simulated.
     - minor
     - None needed for the pair as drawn. The row stays, because it fails on any later edit that routes
       one channel differently from the other.
     - iq_phase_drawn in plevo_iq
   * - R35
     - Low range, DC input from 80 to 640 uA, every corner. Beyond the linear range the falling output must
       sink the current p that the rising one sources, and the rest flows through the input clamp, so vod =
       2 Rf_lo p - V_clamp. A sink that follows a share of the opposite source holds p near 120 uA, and vod
       at 640 uA comes to -0.14 to -0.35 V, the wrong sign.
     - serious
     - Each output's sink follows the range: 60 uA a side on nb in both ranges, and 260 uA more a side in the
       low range, switched in by a range buffer in the second stage.
     - clip bench (overload_hold_high, overload_hold_low, overload_vce_high, overload_vce_low), every corner
   * - R36
     - Collector clamp at rest at ff_hot, and in the worst start-up. At a lower output-device current the
       collectors rest higher and the 80u/0.5u clamp passes 346 nA against a 1.03 uA bleed, while a clamp
       long enough to pass under 10 nA with its n-well on its collector lets the collector reach 1.50 to
       1.57 V in a start-up.
     - serious
     - The clamp's n-well moves to vdd. The plan's 160u/0.5u still passed 11 to 17 nA at ff_hot with the new
       stage, so the clamp is 160u/1u (attempts, Collector clamp at rest).
     - headroom bench (clamp_rest) and psrr bench, every corner; startup bench (vce_startup)
   * - R37
     - A hold limit of 0.4 V equals the nominal full-scale output, while the rppd corner gives 0.355 to 0.364
       V at full scale at ff_cold and ff_hot, so the row would fail at its first point whatever the stage does.
     - serious
     - The limit is relative: the least output over the sweep is at least 0.9 times the output at full scale
       at the same corner and range.
     - clip bench (overload_hold_high, overload_hold_low)
   * - R38
     - Power-down at ff_hot and ff_cold. Weak pull-downs with their gates on vdd stay on, each collector sits
       near 0.47 V, and the base-collector junction passes 103 to 209 nA into each input. A row read at the
       vcmref pin sees only a gate and can't fail.
     - serious
     - The pull-downs' gates are on the buffered en (en_buf from plevo_bias), and the inputs' current is read
       at the bench's vcmref source as well as at each input pin, with limits of 20 nA. The planted fault
       pulldown_gate_on_vdd puts one gate back on vdd.
     - powerdown bench (pd_input_current, pd_vcmref_current), every corner; fault pulldown_gate_on_vdd
   * - R39
     - Supply current at tt. A replica's drain and a mirror's diode sit at other voltages than the devices
       they copy, so a stage sized from ratios drew 241 to 265 uA against 250.
     - minor
     - Every current of the budget is centred from runs of the PDK's models. The sinks are 180u and 720u at
       1 um, and the channel draws 0.166 mA in the high range at tt (sign-off run on commit b425e97).
     - supply bench (idd_quiescent_tt, idd_quiescent, idd_low_range)
   * - R40
     - Power-down with the iref pin shunted to vss. The reference upstream keeps delivering its current into
       vss, which a chip pays from its supply while a bench with an ideal reference can't see it.
     - minor
     - A transmission gate in series with the iref pin opens in power-down and an NMOS holds nb at vss, so
       the reference's current stops. The power-down bench feeds iref from a PMOS current source on vdd,
       whose current counts in pd_idd.
     - powerdown bench (pd_idd), every corner
