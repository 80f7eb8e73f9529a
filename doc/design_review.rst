Design review of the plan
=========================

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand.
They worked concrete cases by hand from the PDK's model parameters and simulated nothing. Findings R1 to
R10 come from the first reading and R11 to R14 from a second one. The table gives each failing case, its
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
     - The loads take their noise figure from rppd source degeneration instead of gate area, and the cmc
       pole is kept at least four times above the common-mode crossover at ff_cold.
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
     - Every npn13G2 is instanced with selft = 0. Its self-heating is about 0.03 K and moves no figure.
     - startup bench at ss_cold and ff_cold
   * - R4
     - At a 1.1 V common mode the switch's NMOS half never conducts, so the switch is the PMOS alone, and its
       capacitance on each virtual ground was in no budget.
     - minor
     - The PMOS alone is sized for about 250 Ohm at tt and Rlo is set from it. The NMOS half stays small.
       The switch capacitance (0.15 to 0.22 pF) is part of every loop and bandwidth run.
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
     - model bench (not built yet, listed in signoff/pending)
   * - R11
     - With its n-well at vdd, the switch PMOS has its largest body bias at 1.98 V, so its resistance peaks
       on slow silicon at high supply and -20 C, a condition that no corner of the table runs. The plan's
       budget had it peaking at low supply.
     - serious
     - Each switch PMOS sits in its own n-well tied to its virtual ground, so it has no body bias. Its
       resistance spans about 190 to 305 Ohm and no longer depends on vdd.
     - own row zt_low_ss_high_supply (ac bench at ss_cold with vdd at 1.98 V)
   * - R12
     - A supply that arrives before iref and vcmref leaves every current source off, and the loads can pull
       the collectors towards vdd while the emitters sit near 0 V, so VCE approaches 1.98 V.
     - serious
     - Each collector has a weak pull-down that needs no bias current.
     - startup bench, channels whose references arrive 20 us after the supply ramp (vce_max)
   * - R13
     - Phase margin and bandwidth depend on the second stage's wiring, but only the input stage was to be
       drawn, so rows 1 to 5 could close before the second stage is ever extracted.
     - serious
     - The drawn op-amp core is plevo_input_stage together with plevo_second_stage, and rows 1 to 5 count as
       met only with both extracted.
     - not built yet, listed in signoff/pending
   * - R14
     - The settling and start-up errors had only an upper limit and no stated sign, so an undershoot, or a
       channel resting with its outputs low, passed.
     - serious
     - All four errors are magnitudes, taken as the worst over the channels run. Each final value comes from
       a separate channel held settled in the same range, and the run fails when that channel's
       transimpedance is off by more than 3.5 dB.
     - toggle and startup benches, pytest tests of plevo_meas.settle
