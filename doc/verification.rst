Verification
============

Every bench is a plain ngspice deck in benches/ that instantiates the channel through a shared fixture
(the mixer's source impedance to vcmref, 2 pF on each output, and the range and enable pins driven
through 1 kOhm with 1 ns edges), or a command in plevo_meas/ that writes and runs its own decks. Measurements that a
``.meas`` can't make are Python in plevo_meas/, with pytest tests in tests/.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Bench
     - Analysis
     - Figures
   * - noise
     - ``.noise`` at 1 kHz, high range, source resistance noiseless
     - in_1k, and rppd_thermal_ratio, which shows that the PDK's rppd makes thermal noise
   * - ac
     - ``.ac`` in both ranges
     - zt_high_err, zt_low_err, bw_high, bw_low, phase_high and phase_low (the transimpedance phase at
       1 MHz), and the Monte Carlo flag pass
   * - loop
     - ``.ac`` with Middlebrook double injection at both outputs of the second stage, whose leaves the deck
       instantiates one by one
     - pm_dm_high, pm_dm_low, pm_cm_high, pm_cm_low, and each loop's unity-gain frequency and gain margin
   * - loop_macro
     - a command (plevo_meas.loop_macro) that flattens the netlist under test, moves the second stage's
       output terminals (output PMOS drains, sink drains and the output plates of Cc, found by model and
       terminals) onto new nodes and runs the loop deck's probes on it
     - the same figures as the loop bench. It is the macro's loop bench, and runs beside the loop deck in
       the channel's configuration.
   * - toggle
     - ``.tran`` with a 4 uA input, up at 10 us and down at 20 us
     - err_up, err_down, vce_max
   * - startup
     - ``.tran`` of ten channels from a 10 us supply ramp: references early, late, iref first, vcmref
       first, ramped over 1 us or 1 ms, vcmref stalled at 0.5 V, and references valid at the ramp's end
       with en raised 5 us later. Every other channel has en high from the start.
     - vod_err, vocm_err, vce_max
   * - headroom
     - short ``.tran`` with the bases at 1.1 V, in the high range and then in the low range
     - tail_margin (high range), and clamp_rest, the larger resting drain current in nA of two replicas of
       the collector clamps (160u/1u, n-well on vdd) in either range. For information it prints the worse
       side's VBC at rest (vbc_rest in the high range, vbc_rest_low in the low range)
       and the CMFB stack's margins. The saturation voltages and the clamp currents come from replicas in
       the deck, held at their originals' terminal voltages.
   * - supply
     - short ``.tran`` with a 4 uA input in each range
     - idd (high range) and idd_low
   * - psrr
     - ``.ac`` with 1 V on vdd and a 4 uA input, in each range
     - psrr_high and psrr_low, the differential output per volt of vdd at 10 Hz in dB
   * - func
     - ``.tran`` with a 20 kHz tone in both ranges
     - gain_high_err, gain_low_err, thd_high
   * - mc
     - the ac deck, 30 mismatch samples at ss_cold and ss_hot
     - pass, and each channel's spread of phase_high, phase_low and zt_low_err
   * - offset
     - short ``.tran`` with zero input, 30 mismatch samples at tt
     - vos
   * - clip
     - ``.dc`` sweep of the input current, a 5 us ``.tran`` overload pulse, and a 30 us pulse from half
       full scale to 8 times full scale with 1 ns edges, in each range
     - clip_high_ua, clip_low_ua and the other clipping figures for the datasheet, and for the own overload
       rows vod_pulse_high, veb_max_high and veb_max_low, hold_high and hold_low (the least output from
       full scale to 8 times full scale over the output at full scale, from the sweep), recover_high_us and
       recover_low_us (from the end of the 30 us pulse until the output stays within 4 mV, 1 % of full scale,
       of its final value), and vce_over_high and vce_over_low (through the sweep and both pulses)
   * - model
     - a command (plevo_meas.model): the op-amp core open loop and the feedback network of each range, then
       the model and the transistor channel at 100 kHz
     - the fitted parameters, and zt_high_delta and zt_low_delta, the model less the transistors in dB
   * - model_wake
     - a command (plevo_meas.model wake): the same fit of the blocks, then one channel of each range waking
       from power-down with a 4 uA input, en rising at 2 us, first on transistors and then on the model
     - idd_off (the transistors' supply current asleep), tau_wake (the model's time constant, searched
       until its mean time to 1 % over both ranges is within 1 ns of the transistors'), and
       wake_t1_delta_high and wake_t1_delta_low, the model less the transistors in us. Each time to 1 % is
       judged against the channel's own output 10 us after en rises.
   * - iq
     - ``.ac`` of the I/Q pair in both ranges, both channels driven in phase
     - gain_high, gain_low (I less Q transimpedance at 100 kHz in dB), phase_high, phase_low (I less Q
       phase at 1 MHz in degrees), and phase_worst, the larger phase difference of the two ranges with
       its sign
   * - iq_nominal
     - the iq deck with no mismatch, one run a corner
     - phase_worst, for the own row iq_phase_nominal, which reads zero but for a wiring slip in the pair's
       top cell
   * - iq_toggle
     - ``.tran`` of the pair with a 4 uA input into each channel, both toggled by the one rsel pin, up at
       10 us and down at 20 us
     - err_up_i, err_down_i, err_up_q, err_down_q, and vce_max over every npn of both channels
   * - iq_isolation
     - ``.tran`` of the pair in the high range, with a pulse from 4 uA to 96 uA (12 times full scale) into
       I from 5 to 10 us while Q carries 4 uA
     - q_disturbance, the largest change of Q's output from its value at 5 us, in percent of that value,
       and for information vcmref_step (mV) and vce_max
   * - powerdown
     - 5 us ``.tran`` with en low from the start and no signal, iref fed from a PMOS current source on vdd.
       Every current source is off, so the operating point is the settled state.
     - pd_idd (uA, the source's current included), pd_input_current (nA, the larger current into inp or
       inn, read by a zero-volt source in each input), pd_vcmref_current (nA, from the bench's vcmref
       source), and vce_max
   * - wake
     - ``.tran`` of three channels with en low until 2 us, then raised through 1 kOhm with a 1 ns edge, 4 uA
       input, iref from PMOS current sources: one in each range, and one woken in the low range whose rsel
       rises 1 us after en. Two channels held on give the final values.
     - err_high, err_low, err_toggled (20 us after en rises), t_settle_high, t_settle_low,
       t_settle_toggled (from en rising until the output stays within 1 % of its final value, in us), and
       vce_max over the three waking channels, asleep and waking
   * - iq_wake
     - ``.tran`` of two pairs, one in each range, woken by their shared en pin as in the wake bench
     - err_i and err_q (each channel's larger error of the two ranges 20 us after en rises), the errors and
       times of each channel and range, and vce_max over every npn of both pairs

The pair's benches use their own fixture, which feeds vcmref to both channels through 1 kOhm, the output
resistance of a reference buffer, so that an overload of one channel reaches the other through the shared
reference as it would on a chip. The source resistors of both channels return to that shared node.

The settling and start-up errors are magnitudes. Each final value comes from a separate channel in the
same deck that is held settled in the same range, and the measurement fails when that channel's
transimpedance is off by more than 3.5 dB. A start-up channel is judged 20 us after its references are
valid (after en rises, for the channel raised late), and VCE is watched over every channel, the stalled
one included.

A bench that holds en low feeds iref from a PMOS current source on vdd (benches/fixture.inc), because the
iref pin opens in power-down and an ideal current source can't feed an open pin. The source's gate comes
from a master with a supply of its own, so that the bench's vdd carries only the source's own current. The
wake-up decks give every node 1 TOhm to ground, so that a sleeping channel has a DC operating point (design
notes, A sleeping channel's operating point). The power-down bench has no such shunt.

Configurations
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Configuration
     - Benches
   * - plevo
     - every bench above, on the five leaves extracted
   * - plevo_core
     - headroom, loop, ac and supply, one locked row on each drawn leaf
   * - plevo_macro
     - noise, ac, toggle, supply and loop_macro (as its loop bench), on the macro extracted flat
   * - plevo_iq
     - iq, on the pair extracted flat, for the own row iq_phase_drawn at every corner

The start-up bench runs in the channel's configuration only, because it takes 5 to 7 minutes a corner.
``make signoff`` runs the four configurations as parallel jobs, each into build/signoff/NAME.log, and prints
each log whole when its run ends.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, rebuilds, and
runs against the check that must catch it. Each patch begins by saying that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Fault
     - Configuration
     - Caught by
   * - feedback_switch_gate.patch: side 1's range switch gated from the wrong buffer node, in the
       schematic and the layout script alike
     - plevo
     - zt_high on the ac bench
   * - feedback_switch_width.patch: side 2's range-switch PMOS entered as 8u instead of 80u, in the
       schematic and the layout script alike
     - plevo
     - model_low on the model bench, because the model takes its feedback network from side 1. The patched
       layout also breaks DRC (rule M2.b at the 1 um fingers), which this configuration does not run.
   * - second_stage_open_via.patch: the via up to each Miller capacitor's top plate left out
     - plevo_core
     - LVS of plevo_second_stage
   * - macro_feedback_crossed.patch: the feedback cell's two output connections swapped in the macro's
       wiring, so outp reaches inp through Rf and Cf
     - plevo_macro
     - LVS of plevo
   * - second_stage_sink_gate.patch: the low-range sinks' gates on nb instead of nlo, in the schematic and
       the layout script alike, so they are on in both ranges
     - plevo
     - idd_quiescent on the supply bench
   * - iq_inputs_crossed.patch: the Q channel's inp and inn exchanged in the pair's top cell
     - plevo
     - iq_phase_nominal on the iq_nominal bench, where I less Q reads about 180 degrees. The fault was aimed
       at iq_phase_high until power-down was added, whose 90 mismatch samples then took 13 minutes of the
       channel's fault check (design notes, CI time with power-down).
   * - iq_vcmref_open.patch: the via from the vcmref route down to the Q channel's stub left out
     - plevo_iq
     - LVS of plevo_iq
   * - pulldown_gate_on_vdd.patch: MW2's gate left on vdd instead of the buffered en, in the schematic and
       the layout script alike, so that pull-down stays on in power-down
     - plevo
     - pd_input_current on the powerdown bench

Crossed corners
---------------

``make crossed`` runs the short benches of every block once, outside CI, at six crossings beyond the locked
corners: slow silicon at -20 C and 1.98 V, fast silicon at 85 C and 1.62 V, and the resistors and
capacitors at the corner opposite to the transistors, cold and hot. The crossings are in
benches/crossed_corners.toml. Three configurations for ``signoff sim`` add them to the channel's
(crossed.toml: the leaves' short benches on the extracted leaves), the macro's (crossed_macro.toml: its
noise, ac, loop, toggle and supply benches on the macro extracted whole) and the pair's (crossed_iq.toml:
its iq bench on the pair extracted whole). The record is doc/records/crossed.txt. The design notes
(Crossed corners) say what failed there and how it was mended.

Repository
----------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Path
     - Contents
   * - xschem/
     - The five leaf cells as xschem schematics, and plevo.sym and plevo_iq.sym, the channel's and the
       pair's symbols. ``make netlist`` writes the subcircuits and the two macros' schematics into
       build/netlist.
   * - spice/
     - The channel's top cell plevo.spice, which instantiates the leaves and nothing else, and the pair's
       top cell plevo_iq.spice, which instantiates two channels.
   * - layout/
     - One Magic script for each leaf, one for the channel's macro and one for the pair's, a GDS post-step that adds the resistor layers
       that Magic leaves out, and the picture renderer. ``make layout`` builds the GDS and the two macros' LEFs,
       ``make pictures`` the PNGs in doc/.
   * - benches/
     - One ngspice deck for each bench, with the channel's and the pair's fixtures, and the crossed corners
       with their three configurations for ``make crossed``.
   * - model/plevo.va
     - The Verilog-A model of the channel. ``make model`` compiles it with OpenVAF into build/model.
   * - plevo_meas/
     - Measurements that a ``.meas`` can't make (loop gain, the flat loop break, settling, start-up, tone,
       clipping), the model bench, the long records and the crossed-corner record.
   * - tests/
     - pytest tests of plevo_meas, the datasheet generator and the symbol. Test inputs written by the
       project are in tests/cases, planted faults in tests/faults.
   * - signoff/
     - The four sign-off configurations, the locked limits and the pending list.
   * - doc/
     - The datasheet with its generator and plots, this page, the design review, the design notes, the
       record of attempts, the layout pictures, and the long records in doc/records.
