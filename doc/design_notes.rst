Design failures and fixes
=========================

Each failure below was met while the channel was built. Each note gives what failed, the cause and the
fix, with the run that showed it.

Range switch resistance rose with the supply
--------------------------------------------

The low-range switch was first drawn as an sg13_hv PMOS in an n-well at vdd. Its gate drive is fixed at
1.1 V by the virtual ground, while its body bias grows from 0.52 V to 0.88 V as vdd goes from 1.62 V to
1.98 V, so the body effect raised its resistance most on slow silicon at high supply and -20 C, a condition
that no corner of the table runs.

Each switch PMOS now sits in its own n-well tied to its virtual ground (inn or inp), so it has no body bias
and its resistance no longer depends on vdd. The own row zt_low_ss_high_supply holds the low range at ss,
-20 C and 1.98 V (ac bench with vdd at 1.98 V). Its figure is in the README's results table.

Note that the tie has its own hazard. When an output rises more than about 0.65 V above its input, the off
switch's drain-to-well junction conducts into the virtual ground. That can happen only at start-up or in
overload, and the startup bench runs through it.

Collectors rise while vcmref is low
-----------------------------------

While vcmref is low, ramping or stalled, the common-mode loop pulls the outputs down towards it and the
bases follow through Rf. The npn pair turns off, the tail falls to 0 V, and the loop raises the collectors
until the second-stage PMOS carries the sink current, one source-gate voltage below vdd. On the first-cut
circuit VCE reached 1.535 V at ff_hot when iref and vcmref ramped in over 1 ms after the supply (startup
bench, record of attempts). A weak pull-down on each collector (0.3/100 NMOS with its gate on vdd) only
holds the collectors low before any bias arrives, and an earlier bench that ramped the references in over
10 us had hidden the hazard.

Each collector now has a clamp, an sg13_hv PMOS (80/0.5) from the collector to vss with its gate on its
own base and its n-well on its own collector. It conducts once the collector rises a threshold above the
base, so VCE stays under the clamp's threshold plus VBE for any order and rate of vdd, iref and vcmref.
At rest the collector sits well under a threshold above its base (the headroom bench prints the
base-collector voltage as vbc_rest), so the clamp stays off there. The clamp was first 20/0.5. With iref
present and vcmref still at 0 V, the broken loop drives the outputs apart, and as vcmref arrived the
collector rose to 1.406 V at ss_cold, where the PMOS threshold is highest (sign-off run on the circuit of
commit 8dbd45e). At 80/0.5 the clamp needs less gate overdrive for the same current, so the collector
stops lower. The record of attempts gives the figures. The startup bench's largest VCE over every case is
in the README's results table. With the range-following output stage the clamp became 160u/1u with its
n-well on vdd (The output stage follows the range, below).

Note that a clamp whose drain returns to the tail node instead of vss was tried first. With vcmref stalled
part-way, its current lifted the tail above the bases and the channel came to rest with its outputs far
apart, so the clamp returns to vss.

Offset was set by the npn units
-------------------------------

With four npn units a side the untrimmed output offset was -13.3 to +12.7 mV at 3 sigma, against the 10 mV
stretch figure. The PDK draws each npn13G2 instance's area with a 10% sigma whatever its size, so only the
unit count lowers the VBE mismatch. Eight units a side meet the stretch figure (record of attempts).

The model's operating point failed
----------------------------------

The first build of the Verilog-A model gave NaN at every node of the operating point. Its drive limit was
the supply voltage, and ngspice starts from all nodes at 0 V, so the first iteration divided by zero. The
range switch was also written as a logistic with exp, whose derivative is inf over inf far from the
threshold. The drive no longer depends on a node voltage, and the switch is a logistic written with tanh,
whose derivative stays finite.

The model could not follow a 20 kHz tone
----------------------------------------

The next build limited the drive of the first pole to 4 V. A pole at 85 Hz must be driven about 235 times
harder than its output at 20 kHz, so a full-scale tone saturated the drive, the model slewed at about
2 mV/us, and its inputs left the virtual ground by 0.17 V. The small-signal comparison did not see it. The
drive is now the input pair's tanh, a0 times vid_linear times tanh(vid / vid_linear), with vid_linear at
52 mV (two thermal voltages). Its slew rate, 2 pi times the gain-bandwidth product times vid_linear, is
then about 4.6 V/us at tt, close to the circuit's tail current over Cc (20 uA over 4 pF). In the thd
record the model's output now follows the tone at its full amplitude up to clipping.

The op-amp's second pole could not be fitted at unity gain
----------------------------------------------------------

The model bench first took the second pole from the phase at the unity-gain frequency of the unloaded
op-amp core. At tt that phase is -86.5 degrees at 14.2 MHz, less lag than the first pole alone gives,
because the left-half-plane zero of Rz and Cc leads the phase up to about 100 MHz. The fit now takes the
second pole where the phase beyond the first pole falls through -45 degrees, which lies between 300 and
400 MHz. The load pole is made in the model by rout and the loads, as in the circuit.

The model's 1/f noise fell short at 1 Hz
----------------------------------------

With a 1/f slope of exactly 1, the model's input-referred noise was 18.4 pA/rtHz at 1 Hz in the high range
at tt against 23.4 pA/rtHz on the transistors, 21 % low, while it agreed within 5 % at 1 kHz. The
transistors' voltage noise falls a little faster than 1/f. The fit now also finds the slope (1/f^1.12 in
power at tt), and the model agrees within 2 % from 1 Hz to 1 MHz (noise record).

Clipping and overload
---------------------

This section describes the channel before the input clamp of the next section, and its figures are from
that circuit (commit e07d524). The clamp leaves the clipping currents unchanged.

The output stage is class A, with an NMOS sink of about 150 uA under each output. In the low range the
falling output must sink the whole input current, which reaches it through its feedback resistor. Once
that side's PMOS is off only the sink is left, so the low range clips near the sink's current, about
twice its full-scale current. The high range needs little output current and clips where its rising
output reaches the supply, so its clipping current follows vdd. The plan expected the low range to clip
near 1.8 times full scale (Plevo architecture, Modes and sequences).

Full scale is a differential output of 0.4 V (0.8 Vpp), which is 8 uA in the high range and 80 uA in the
low range. The clipping current is the input current at which the differential output, taken from its
value at zero input, falls 1 dB below the small-signal transimpedance times the current. The small-signal
transimpedance is the slope of the same sweep up to half full scale.

The clip bench sweeps the differential DC input current from zero to 120 uA in the high range and to
640 uA in the low range, in the bench fixture with the op-amp core extracted. Every figure below is from
``signoff sim signoff/plevo.toml clip --corner CORNER`` on commit e07d524. One corner takes 20 to 35 s.

.. list-table:: Clipping current and output at twice that current
   :header-rows: 1

   * - Corner
     - High range (clip_high_ua)
     - Times full scale (clip_high_fs)
     - Low range (clip_low_ua)
     - Times full scale (clip_low_fs)
     - vod_twice_high
     - vod_twice_low
   * - tt
     - 30.91 uA
     - 3.86
     - 160.3 uA
     - 2.00
     - 1.618 V
     - -1.862 V
   * - ss_cold
     - 20.84 uA
     - 2.61
     - 156.3 uA
     - 1.95
     - 1.334 V
     - -1.679 V
   * - ss_hot
     - 20.08 uA
     - 2.51
     - 155.8 uA
     - 1.95
     - 1.213 V
     - -1.687 V
   * - ff_cold
     - 43.65 uA
     - 5.46
     - 160.7 uA
     - 2.01
     - 1.941 V
     - -2.036 V
   * - ff_hot
     - 35.98 uA
     - 4.50
     - 160.3 uA
     - 2.00
     - 1.810 V
     - -2.045 V

Beyond clipping the output is not monotonic in the input current, in either range at any corner
(monotonic_high and monotonic_low are 0). In the high range the output peaks and then sags. In the low
range it turns over just past clipping and then reverses, so at twice the clipping current it has the
wrong sign. The fixture's ideal current source then drives one input above vdd and the other below vss.
The npn on the high input saturates and its collector rises with its base, which turns off the
second-stage PMOS on that side. The sweep files hold both inputs and both collectors.

The overload pulse steps the input from half full scale to 12 times full scale in the high range (96 uA)
and to 6 times full scale in the low range (480 uA) for 5 us, with 10 ns edges. The recovery time runs
from the end of the falling edge until the output stays within 1% of its final value. The high range's
clipping current follows vdd, so its pulse is 2.2 to 4.8 times the clipping current over the corners.

.. list-table:: Overload pulse, high range then low range
   :header-rows: 1

   * - Corner
     - Pulse over clipping current (overdrive_high, overdrive_low)
     - Output at the end of the pulse (vod_pulse_high, vod_pulse_low)
     - Recovery (recovery_high_us, recovery_low_us)
   * - tt
     - 3.11, 2.99
     - -1.797 V, -1.886 V
     - 0.77 us, 0.80 us
   * - ss_cold
     - 4.61, 3.07
     - -1.616 V, -1.705 V
     - 0.81 us, 0.95 us
   * - ss_hot
     - 4.78, 3.08
     - -1.615 V, -1.709 V
     - 0.78 us, 1.07 us
   * - ff_cold
     - 2.20, 2.99
     - -1.965 V, -2.062 V
     - 0.67 us, 0.94 us
   * - ff_hot
     - 2.67, 2.99
     - -1.963 V, -2.068 V
     - 0.82 us, 2.26 us

During every pulse the output sits reversed, in both ranges at every corner. In the high range this
happens at a current that the DC sweep passes without reversing, because the step carries the loop past
the fold and the reversed state is stable at that current too. The channel leaves it once the pulse ends.

The largest npn collector-emitter voltage over the sweeps and pulses is 1.303 V (vce_max_low at ff_cold),
under the specification's 1.5 V. The reversed state does stress the other npn's emitter-base junction,
though. Its emitter follows the high input while its base follows the low one, so the largest
emitter-base reverse voltage is 3.16 V (veb_max_low at ff_hot, at the end of the low-range sweep) and
2.0 V in the high range (veb_max_high at ss_cold). The PDK models the npn13G2 with VBIC, which has no
emitter-base breakdown, so the run can't show what this reverse bias does to the device.

The bench sweeps positive inputs only. On commit 49547f6 it swept both polarities and printed the same
clipping current for each at every corner, because the drawn core is mirror-symmetric and the run has no
mismatch.

Each analysis of the bench starts from a reset circuit. Seeded with the solution of the analysis before
it, the low-range sweep started in a false state at ss_hot on commit 5244a68, with the output of the wrong
sign at 5 uA, and the post script's check of the small-signal transimpedance stopped the run.

The bench writes its sweeps and pulses into its run folder for plotting. Each file starts with its scale.

.. list-table:: Files of the clip bench
   :header-rows: 1

   * - File
     - Columns
   * - clip_high.txt, clip_low.txt
     - input current, v(outp,outn), v(c1), v(c2), v(tail), v(inp), v(inn)
   * - clip_recovery_high.txt, clip_recovery_low.txt
     - time, input current, v(outp,outn), v(c1), v(c2), v(tail), v(inp), v(inn)
   * - clip_overload_high.txt, clip_overload_low.txt
     - time, input current, v(outp,outn), v(c1), v(c2), v(tail), for the 30 us pulse to eight times full
       scale

The output reversed beyond clipping
-----------------------------------

Without a clamp, an input current beyond clipping drove the high input towards 3 V and the low one below
vss, as described above. The npn on the high input saturated, its collector followed its base up and
turned that side's second-stage PMOS off, so the output reversed. It did so during every overload pulse,
in both ranges at every corner, and the input pair's emitter-base junction was reverse-biased by up to
3.16 V. A SiGe emitter-base junction breaks down at a low reverse voltage, and the kit's model has no
such breakdown, so the run could not show the harm.

Two npn13G2 units, one each way between inp and inn, now clamp the inputs (QC1 and QC2 in plevo_feedback).
They are off at the virtual ground, so they add no noise (noise_1k is 1.029 pA/rtHz at ff_hot with and
without them). In overload they hold the bases within a VBE of each other, the high base stays under
1.75 V, and the npn on it no longer lifts its collector. The figures below are from the sign-off run on
commit 6f4e0d2.

.. list-table:: Overload with the input clamp
   :header-rows: 1

   * - Corner
     - vod_pulse_high
     - vod_twice_low
     - vod_pulse_low
     - veb_max_high, veb_max_low
   * - tt
     - 1.697 V
     - 0.066 V
     - 0.039 V
     - 0.082 V, 0.135 V
   * - ss_cold
     - 1.393 V
     - 0.127 V
     - 0.110 V
     - 0.039 V, 0.032 V
   * - ss_hot
     - 1.471 V
     - 0.188 V
     - 0.160 V
     - 0.072 V, 0.056 V
   * - ff_cold
     - 1.938 V
     - -0.048 V
     - -0.069 V
     - 0.067 V, 0.124 V
   * - ff_hot
     - 1.911 V
     - -0.066 V
     - -0.111 V
     - 0.102 V, 0.180 V

The high range now keeps its sign at the end of a 96 uA pulse at every corner, and the own rows
overload_sign_high, overload_veb_high and overload_veb_low hold it. The low range does not recover its
level. Beyond about twice its full-scale current the sink under the falling output is spent, the excess
input current lifts the high input, and that output follows it up through its feedback resistor. The
output then falls towards zero, and at ff_cold and ff_hot it ends slightly reversed (down to -0.111 V).
A larger sink or a class-AB output stage would remove this. The range-following sink removed it (The
output stage follows the range, below).

The clamp costs start-up margin. In the start-up case where iref arrives 20 us before vcmref, the outputs
are driven apart, the clamp pulls the higher base down, and the tail falls with it. The largest VCE of
that case at ss_cold is 1.371 V (startup bench, same run) against 1.5 V, where every case stayed under
0.96 V on slow silicon before the clamp (sign-off run on commit ab6c7ed). The bench limits ngspice's time
step to 1 us. The same deck at ss_cold with the step limited to 100 ns, run in ngspice outside the bench from the
sign-off run of commit d00c748, gives 1.371 V for that case too (1.3708 V at 25.5 us against 1.3714 V
at 25.4 us), and no case moves by more than 1 mV, so the bench's step hides no higher peak. Two units in
series each way kept it at 0.913 V but let the high range reverse again (vod_pulse_high -1.12 V at tt),
so the single unit stays. With the clamp, the ac bench's operating point at ss_cold and 1.98 V first
converged only through ngspice's transient fallback. Its figure, 0.830 dB for zt_low_ss_high_supply,
agreed with the run without the clamp (0.832 dB) within 0.003 dB. The bench now starts its channel at the
reference and converges without the fallback (Crossed corners, below).


The collector clamps lower the op-amp's gain at ff_hot
------------------------------------------------------

The model bench fits the op-amp core's open-loop gain at each corner. At ff_hot it is 7427, against
164587 at tt, with its first pole at 1.78 kHz instead of 85 Hz (sign-off run on commit 0b01a93, model
bench). With the collector clamps MC1 and MC2 taken out of the schematic netlist, the same bench gives
109640 at ff_hot (`signoff sim signoff/plevo.toml model --corner ff_hot --schematic`, same commit), so
the clamps' subthreshold current, which rises on fast silicon when hot, loads the collectors. The
gain-bandwidth product is unchanged, and a DC loop gain of a few thousand leaves the transimpedance error
at a few hundredths of a percent, so no row moves. The clamps' gates also add about 0.1 pF to each input
(cin in the same runs). The clamps were later re-sized to stay off at rest (The output stage follows the
range, below).


The output stage follows the range
----------------------------------

The class-A stage of the sections above spent 300 of the channel's 355 uA and folded back in the low
range. Beyond the linear range the common-mode loop still holds outp + outn at twice vcmref, and with
equal source resistances the falling output must sink exactly the current p that the rising output
sources into its Rf. The rest of the input current flows through the input clamp, so

    vod = 2 Rf_lo p - V_clamp,  with p no larger than the falling output's sink.

At eight times full scale (640 uA) the clamp drops 0.79 to 0.90 V, so each output must sink about 300 uA
for the low range to keep its sign and its full-scale output. A class-AB stage whose sink follows a fixed
share of the opposite output's source holds p at I_fixed (1 + a) / (1 - a) and can't reach that inside
the current budget (Plevo design review of the plan, R35).

Each output now has a base sink MN1 (MN2) of 60 uA on nb in both ranges and a low-range sink ML1 (ML2) of
260 uA, four times MN1 at the same finger, whose gate nlo is switched between nb (MS) and vss (MG) by a
two-inverter rsel buffer of the second stage's own. Only the rsel net crosses the macro to reach it. The
high range, whose full scale is 8 uA, keeps its sign with the base sink alone, because 2 Rf times 60 uA
exceeds the swing. The output PMOS carries 60 or 320 uA and is 320u/0.5u, so that the collectors at rest
in the low range at ss_cold sit within 0.4 V below the bases (vbc_rest_low 356 mV, headroom bench). Rz (1
kOhm, about 1/gm2 at 60 uA) and Cc (4 pF) are unchanged, because the unity-gain frequency is gm1/Cc in
both loops and the phase margin stays above 73 degrees at every corner in both ranges.

On the schematic of commit 4527c82 (`signoff sim signoff/plevo.toml BENCH --corner CORNER --schematic`,
one bench at a time), the channel draws 0.171 mA in the high range and 0.691 mA in the low range at tt
(supply bench). The low range clips at 2.45 to 4.0 times full scale, against 1.9 to 2.0 before. Its
output peaks near 1.3 V at about 290 uA, where the input clamp takes over, and then settles at 0.65 to
1.0 V up to 800 uA, so it never falls below its value at full scale (hold_low 1 at every corner, clip
bench). The high range's figures are unchanged. Recovery after the 30 us pulse to eight times full scale takes 0.20 to 0.61 us. The largest npn
VCE through the sweeps and pulses is 1.403 V (high range at ff_cold, sweep to 120 uA). The sign-off
run on commit b425e97, with every leaf extracted and the stage drawn in its wider fingers, gives 0.166 mA and 0.666 mA
and the other figures in the README's results.

The collector clamps were re-sized with the stage (R33, R36). At 60 uA the output PMOS's source-gate
voltage falls, so at ff_hot the collectors rest at 1.465 V, 0.36 V above the bases. A clamp of the plan's
160u/0.5u with its n-well on vdd passed 11.2 and 16.7 nA there (4 uA input), more than 1% of the 1 uA
bleed, so the clamp is now 160u/1u (attempts, Collector clamp at rest). The n-well on vdd gives the
clamp body bias while the collector rests well below vdd, and none once the collector nears vdd in a
start-up. The headroom bench reads the clamp through a replica at the collector's and base's voltages,
because a device inside a drawn cell can't be read by name. The clamps now pass 2.3 nA at ff_hot and no
more than 0.03 nA elsewhere, the op-amp's DC gain at ff_hot is back to a supply rejection of -76.4 dB
(high range) and -67.9 dB (low range) at 10 Hz, against -51.1 and -57.6 dB before, and the largest VCE of
the start-up cases is 1.392 V at ff_cold.


Power-down
----------

A wearable radar sleeps between measurements, so the channel powers down when en is low. The en pin is
buffered by two minimum-size inverters in plevo_bias. The first gives pd, high in power-down, and the
second gives en_buf. With en low:

- a transmission gate in series with the iref pin opens (MSN 4u/0.45u on en_buf, MSP 8u/0.45u on pd), so
  the reference upstream stops instead of pouring its 10 uA into vss, and MD holds nb at vss, so that the
  tail, the CMFB tail, the bleeds and the sinks are off;
- a PMOS switch (MSW1, MSW2, 200u/0.45u) in series with each output PMOS's source opens, so the outputs are
  not driven and rest at the inputs' potential through Rf;
- the weak pull-downs MW1 and MW2 of the input stage, whose gates were on vdd, are off, because their gates
  are on en_buf.

Turning the current sources off alone would not do. The pull-downs would hold the collectors low, and the
output PMOS would drive each output to vdd through Rf into the source; pulling the collectors up instead
would turn on the collector clamps (design review, R26). With the pull-downs left on, each base-collector
junction would pass the pull-down's current from the source network into the inputs (R38). A transmission
gate is used at the iref pin because the pin sits near 0.9 V, where neither polarity alone has much gate
drive at ss_cold. The source switches are as wide as they are so that they drop 18 mV at 320 uA at ss_cold.
The low range's VBC at rest at ss_cold is 378 mV with them, against 352 mV before, and stays under 0.4 V
(headroom bench, sign-off runs on commits fc7f345 and b425e97). Each is drawn in the outer top corner of the
second stage, on its own output device's side, and joined to that device's sources by a Metal4 strap,
because the cell had no room beside the output devices without growing into the macro's routes.

On the schematics of commit ff9db48 (`signoff sim signoff/plevo.toml BENCH --corner CORNER --schematic`),
the channel draws 0.07 pA (ss_cold) to 4.1 nA (ff_hot) from vdd in power-down, the bench's iref source
included, each input passes 0.005 to 0.58 nA, and the vcmref source 0.01 to 1.2 nA. The outputs rest at
1.1 V, the iref pin at vdd and VCE at or under 0.44 V. On waking the iref current charges nb and the mirror
gates, about 3.5 pF, in about 0.3 us, and each range settles within 1 % in 0.23 to 0.32 us (high) and 0.31
to 0.50 us (low). A channel woken in the low range with rsel raised 1 us after en settles in the high range
1.12 to 1.23 us after en rises. The largest VCE while waking is 0.98 V (ff_cold).

The sign-off run of commit fc7f345, on the five leaves extracted, gives 0.1 pA (ss_cold) to 4.1 nA
(ff_hot) from vdd asleep, at most 0.58 nA into an input and 1.16 nA from the vcmref source. Each range
settles within 1 % in 0.13 to 0.35 us (high) and 0.29 to 0.44 us (low) after the sleeping state that the
wake decks start from (A sleeping channel's operating point, below), and the toggled channel in 1.12 to
1.24 us. The largest VCE asleep or waking is 0.983 V (ff_cold), and 0.984 V in the pair.

The open-loop core's operating point failed once iref had its switch
----------------------------------------------------------------------

With the iref switch in plevo_bias, the model bench's open-loop core fell back to a transient operating
point at tt on the schematics (model bench on commit ff9db48), where before it had done so only at ss,
-20 C and 1.98 V. The switch adds a node between the pin and nb whose voltage the solver's first guess left
far from the diode's. The core deck now starts iref at the bias cell's own operating point as well as nb,
and c1 and c2 about one PMOS gate-source voltage (0.65 V) below vdd, and it no longer falls back.

A sleeping channel's operating point
------------------------------------

Asleep, the collectors, the tail, the common-mode control and the output devices' sources have no DC path
but leakage. The wake bench's DC operating point with en low was found at ff_hot by gmin stepping and not
at ss_cold on the schematics, where ngspice fell back to its transient operating point, a 10 us
pseudo-transient from zero (commit 84f1029). The state it left was not a settled one: at ss_cold the tail
sat at 0.68 V after it and at 0.86 V after 1 ms, and the times to 1 % after en rises moved by up to
0.09 us with the state.

A first fix started the wake decks from a 1 ms transient operating point (ngspice's optran) at every
corner. It held on the schematics, but on the extracted leaves that pseudo-transient itself stopped with
"timestep too small" at tt and ff_hot (wake bench), at tt, ss_hot and ff_hot (iq_wake bench) and at ff_hot
(model bench), in the sign-off run on commit b5ccce1. The wake, pair wake and model wake-up decks now give
every node 1 TOhm to ground (ngspice's rshunt), which gives each floating node a DC path and passes at most
2 pA a node. The DC operating point then converges on the extracted leaves at those corners (`signoff sim
signoff/plevo.toml BENCH --corner CORNER` on commit 10475b2: wake at tt and ff_hot, iq_wake at ss_hot,
model_wake at ff_hot). At the cold corners the shunts, not the devices' leakage, set where the floating
nodes sleep, which stands for a long sleep. The power-down bench keeps no shunt, because its figures are
the settled leakage currents, and its DC operating point converged at every corner.

CI time with power-down
-----------------------

With power-down built, the channel's sign-off run on commit 10475b2 took 2255 s, against a CI budget of 30
minutes for every configuration and the tests: 1262 s of benches and 782 s of faults. The longest single
run was the start-up bench at ff_cold, 1104 s, which the case with en raised late lengthens by about a
fifth (582 s against 472 s at tt without it, run by hand on the extracted leaves, two runs at once). The
fault that crosses Q's inputs was aimed at iq_phase_high, whose 90 mismatch samples ran for about 13
minutes while the other four faults took under 2.

A fault's runs go one after another. Aimed next at iq_settle_up_q on the iq_toggle bench, the crossed-input
fault still took 7.3 minutes for its five runs (sign-off run on commit 6269aae). It is now aimed at an own
row, iq_phase_nominal: I less Q phase at 1 MHz on the iq deck with no mismatch, one run of about 7 s a
corner. With no mismatch and identical channels the row reads zero but for a wiring slip in the pair's
top cell, and the crossed inputs give about 180 degrees.

Steps of at most 5 us instead of 1 us in the start-up transient were tried too. At ff_cold, run by hand two
at a time, that run took 793 s against 928 s, with the same VCE of every case to 0.1 mV. In the sign-off
run on commit 6269aae, though, the start-up bench at ss_cold stopped with "timestep too small" at 67.6 us
in the slowly ramped high-range channel, where the 1 us steps had completed, so the steps stay at 1 us.

Mismatch samples found no operating point
-----------------------------------------

With the range-following output stage drawn in its wider fingers, the channel's sign-off run found no
operating point for three mismatch samples on the extracted leaves: sample 13 of the mc bench at ss_hot
and samples 30 (tt) and 8 (ss_hot) of the iq bench (sign-off run on commit 904fec3). The high range
converged, and the low range's operating point failed in plain Newton, in gmin and source stepping, and
then in the transient fallback ("timestep too small"). The failure moved the fault check too, because
iq_phase_high then failed without its fault. The same runs, repeated by hand from their run folders,
converged with ngspice's option noopiter, which skips the plain Newton iteration and starts with gmin
stepping, and it does not change the equations. A nodeset on nb also mended sample 13 at some values and
not at others (0.65, 0.7, 0.75 and 0.9 V converged, 0.6, 0.8 and 1.0 V did not), so it was not used. The
ac and iq decks now set noopiter.

The model bench's open-loop core failed the same way at ss, -20 C and 1.98 V, where noopiter did not help
but a nodeset of nb did. The bench now simulates the bias cell alone first and starts the core with nb at
that cell's own operating point, 0.569 V (ff_hot) to 0.748 V (ss_cold).


Crossed corners
---------------

The short benches of every block ran once, outside CI, at six crossings that the specification's ranges
allow beyond the five locked corners (`make crossed`, which writes doc/records/crossed.txt):

- slow silicon at -20 C and 1.98 V (x_ss_cold_hv);
- fast silicon at 85 C and 1.62 V (x_ff_hot_lv);
- slow transistors with fast resistors and capacitors, at -20 C and 85 C (x_ss_cold_fp, x_ss_hot_fp);
- fast transistors with slow resistors and capacitors, at -20 C and 85 C (x_ff_cold_sp, x_ff_hot_sp).

On the circuit of commit dba8239 every figure that came met its row, but four runs gave none, all on the
extracted op-amp core:

- toggle at x_ff_hot_sp: the operating point failed through gmin stepping, source stepping and the
  transient fallback;
- model at x_ff_cold_sp: the core's second noise analysis found no operating point;
- model at x_ss_cold_hv and x_ss_hot_fp: an operating point came only through the transient fallback,
  which the model bench refuses.

The ac, loop and clip benches at x_ss_cold_hv gave figures, but through the transient fallback.

The cause is numerical, and the circuit is not at fault. The same four runs on the schematic netlists
completed (`signoff sim` with `--schematic`, same commit). Signoff's extraction drops selft=0, so the
extracted npn units carry the kit's self-heating network (pending list), and its temperature node went
to NaN during gmin stepping. The sparse solver then found no pivot ("Pivot for step ... not found"), with
three extracted channels in one matrix. Each of the toggle bench's three channels alone converged at once.

Two fixes, and neither changes the circuit:

- **Pivot threshold.** Every run of both configurations uses a relative pivot threshold of 1e-2 in place
  of ngspice's 1e-3. That choice only changes which pivots the solver takes, not the solution. The toggle
  and model runs then converged. In the sign-off run on commit db68068 every figure at the locked corners
  agrees with the run on commit 0b01a93 to the README's rounding, except two kinds. The settling and
  start-up errors, of order 1e-7 % against 1 %, moved within that order (startup_vod went from 5.5e-7 % to
  1.1e-6 %), and the nodeset below moved zt_low_ss_high_supply.
- **Nodeset.** The channel decks of the ac, clip and model benches start the inputs and outputs at the
  reference with a nodeset. This removed the transient fallback at x_ss_cold_hv. It reaches the same
  point: zt_low_err at ss_cold and 1.98 V is 0.832 dB, against 0.830 dB through the fallback and 0.832 dB
  before the input clamp.
  The nodeset is not in the shared fixture. With it there, the startup bench at x_ss_cold_hv stopped at
  20 us with "timestep too small" at an npn, because its ramp starts from a channel without power. Without
  it, that run completes.

After both fixes, the crossed record has every run complete with no transient fallback, and every row
met. Its least margins are close to the locked corners' ones:

- pm_dm_low: 70.0 deg at x_ss_cold_fp;
- bw_high: 2.76 MHz at x_ff_hot_sp;
- noise_1k: 1.09 pA/rtHz at x_ss_hot_fp;
- vce_startup: 1.270 V at x_ff_cold_sp.

The two own rows model_high_ss_high_supply and model_low_ss_high_supply now hold the model at ss,
-20 C and 1.98 V. The crossings of resistors and capacitors against transistors need a corner that the
locked table does not have, so they stay in the crossed record.

The record on commit ca81bc5, after the start-up deck's charge tolerance was set (Start-up stalled with
every leaf extracted), also runs the drawn macro's five benches on the macro extracted whole and the drawn
pair's iq bench on the pair extracted whole. Every run at every crossing completed, with no transient
operating point, and every row was met:

- the channel's start-up at x_ss_cold_hv, which had stopped before: vce_max 1.2366 V, common-mode error
  0.99 mV; the largest vce_startup is 1.2736 V at x_ff_cold_sp;
- the macro's least margins: macro_pm_dm_low 69.7 degrees at x_ss_cold_fp and macro_bw_high 2.75 MHz at
  x_ff_hot_sp, within 0.3 degrees and 0.01 MHz of the channel on the extracted leaves;
- the drawn pair: iq_phase_drawn at most 1.2e-6 degrees, numerical noise, as at the locked corners.

The record was made again with the range-following output stage, on the circuit and benches of commit
b425e97 (the record names commit 1083fb0, at which it was written; the commits between them change
documents, the Makefile and two rows that the record did not yet hold). It adds the supply-rejection
bench, and the clip, headroom and supply benches now print the output stage's rows. Every run at every
crossing completed, with no transient operating point, and every row was met. The least margins:

- overload_vce_high: 1.475 V at x_ss_cold_hv, against 1.407 V at the locked corners (ff_cold), and
  overload_vce_low 1.431 V there. The clamps' threshold is highest on slow silicon in the cold, and at
  1.98 V the collector of the side that is off in overload rises furthest. Both are kept as own rows at
  ss, -20 C and 1.98 V (overload_vce_high_ss_high_supply, overload_vce_low_ss_high_supply).
- psrr_low: -65.7 dB at x_ff_cold_sp, as at ff_cold; clamp_rest 2.44 nA at x_ff_hot_sp.
- pm_dm_high: 75.5 degrees at x_ss_hot_fp; macro_pm_dm_high 75.2 degrees there.
- vce_startup: 1.389 V at x_ff_cold_sp.
- iq_phase_drawn: at most 1.4e-7 degrees.

The crossed record predates power-down. It was not run again on the channel with the en pin, and its
configurations do not hold the power-down and wake-up benches.


The bias master's drain missed its diode connection
---------------------------------------------------

When the bias master was redrawn in 20 um fingers to match the tail, LVS of plevo_bias found its drain
unconnected and both dummy gates floating. The diode connection and the dummy ties started at the finger's
edge, 9.4 um from the centre, while the generator stops each source and drain stripe at 90 % of the finger
width (8.98 um), where its vias end. The straps now start at 8.9 um, inside the stripes, and LVS matches.

The CMFB pair's dummies stayed in LVS
-------------------------------------

The error pair is one diffusion of six fingers, D MN2 MN1 MN1 MN2 D. With the dummy gates on vss, LVS kept
the two dummies as extra devices, because their source side is es and not vss, so they are not shorted.
Each dummy now has its gate, source and drain on dref, so LVS drops it. That adds a little gate capacitance
to dref and none to cmc.

The macro's loop bench reads 0.65 degrees more common-mode margin
-----------------------------------------------------------------

Run in the channel's configuration with every leaf extracted, the loop_macro command gave phase margins
within 0.2 degrees of the loop deck in the differential loops and up to 0.65 degrees more in the
common-mode loops, at tt and ff_cold. The cause is where each bench breaks the loop. The loop deck
instantiates the extracted second stage and breaks the loop outside it, so the cell's own coupling
capacitances from each output to c1, nb and z stay on the driver side. The command moves only the
terminals of the output PMOS, the sinks and Cc, so those capacitances stay on outp and outn. With them
moved to the driver side in a copy of the ff_cold deck, the command gave the loop deck's margins to every
printed digit. Both breaks are legitimate, and the difference is inside the 1 degree that the two must
agree to. The channel's sign-off run on commit 9390e11 runs both at every corner (loop deck first, then
the command, in degrees):

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_dm_high
     - pm_dm_low
     - pm_cm_high
     - pm_cm_low
   * - tt
     - 90.03, 90.20
     - 74.32, 74.47
     - 77.88, 78.49
     - 78.30, 78.89
   * - ss_cold
     - 94.37, 94.53
     - 77.21, 77.37
     - 80.14, 80.70
     - 80.60, 81.14
   * - ss_hot
     - 93.33, 93.49
     - 76.35, 76.49
     - 79.76, 80.30
     - 80.26, 80.79
   * - ff_cold
     - 86.38, 86.57
     - 71.54, 71.69
     - 76.24, 76.90
     - 76.58, 77.23
   * - ff_hot
     - 85.32, 85.50
     - 71.87, 72.01
     - 76.60, 77.25
     - 76.95, 77.59

The largest difference is 0.66 degrees (pm_cm_high at ff_cold).

Start-up stalled with every leaf extracted
------------------------------------------

The first sign-off run with all five leaves extracted stopped the startup bench at tt with "timestep too
small" at 20.2 us, in the channel whose iref and vcmref arrive 20 us after the supply, as its iref ramped
up from zero. The failing node moved between runs (an input-pair npn, then nb of that channel's bias).
With the same deck run by hand and selft=0 restored on every npn13G2 unit, it stopped at the same point,
so the npn's self-heating network is not the cause. A maximum step of 200 ns and a 1e12 Ohm shunt on every
node did not help either. A gmin of 1e-11 S let the run at tt through, but the crossed record then found
the same stall at slow silicon, -20 C and 1.98 V (x_ss_cold_hv, `make crossed` on commit 52c2303). The
likely cause is that nb and iref float on the leakage of the bias master until iref arrives, and the 2 um
master leaks least when cold. No simulator setting tried passed every case, and each that passed one
stalled another, always in a channel whose iref ramps up from zero:

- gmin 1e-11 S: passes the five locked corners (sign-off runs on commits 9390e11 and 98efc92), stalls at
  x_ss_cold_hv;
- gmin 1e-10 S: passes x_ss_cold_hv (vce_max 1.2365 V, against 1.2361 V with 1e-9 S), stalls at tt;
- gmin 1e-11 S with a 1e10 Ohm shunt on every node: passes tt and x_ss_cold_hv, stalls at ss_hot;
- a 1e9 Ohm shunt alone, or 100 Newton iterations a time point (itl4) with or without the gmin: stalls at
  tt or x_ss_cold_hv.

The startup deck kept the gmin of 1e-11 S, and the stall at x_ss_cold_hv stayed in the crossed record
and on the pending list, with a weak pull-down on nb as the planned mend. Three more attempts followed, each
on the decks of that run folder (crossed run on commit 0eff9df, whose circuit is unchanged since), run by
hand with one ngspice thread:

- **A pull-down on nb.** A resistor of 5 MOhm or 20 MOhm from nb to vss in the extracted bias cell, so that
  nb starts at vss. The run still stopped, at 20.38 us and 20.30 us against 20.27 us without it, at the
  same npn unit. A floating nb is therefore not the cause, and the circuit keeps no pull-down.
- **The late channel alone.** A deck with only that channel, its sources and the same options stopped at
  the same point in 3 s rather than 5 minutes, which made a screen possible. Before its iref arrives the
  channel has no bias and no reference: its outputs drift towards vdd, the inputs follow through Rf to
  about 1 V, and the emitter node floats at 0.64 V, above the collector of Q2 (0.59 V). The stop came
  while the tail turned on and pulled the emitters down through that state. In the one-channel deck at
  x_ss_cold_hv, x_ff_cold_sp, tt and ss_cold, with gmin 1e-12 and 1e-11 S, selft=0 restored or not,
  gmin 1e-10 S, a gear order of 2, itl4 of 50, vntol 1e-7 and the trapezoidal method each passed some
  cases and stopped in others. Two settings passed every case: a charge tolerance (chgtol) of 1e-16 C in
  place of 1e-14 C, and a truncation-error factor (trtol) of 1 in place of 7. Both tighten the step
  control; neither loosens a tolerance.
- **Charge tolerance in the whole deck.** The full startup deck with chgtol 1e-16 C, first beside the gmin
  of 1e-11 S and then alone with ngspice's gmin, completed at all eleven corners, the five locked and the
  six crossed. The step control lets each charge err by the relative tolerance times the larger of the
  charge and chgtol, and an npn unit's junctions hold less than 1e-14 C, so the default let their error
  grow large beside them. The run at tt took 209 s against 245 s with the gmin alone.

The startup deck now sets chgtol to 1e-16 C and ngspice's own gmin. At x_ss_cold_hv, ``signoff sim`` of
the crossed configuration on commit 7666aa7 meets the three start-up rows: vce_max 1.2366 V, a differential
error of 4.5e-7 % and a common-mode error of 0.99 mV. At the locked corners the hand runs, read by the
bench's own post-processing, match the sign-off run on commit fbc83df (vce_max 1.1298 V at tt in both,
1.3755 V at ss_cold against 1.376 V). The stall is off the pending list.
The crossed record after the change is described under Crossed corners.

The crossed record on commit 0eff9df, with every leaf drawn and the pair's toggle and isolation benches
added, had every other bench complete and every row met at every crossing. Its least margins are pm_dm_low
69.9 degrees at x_ss_cold_fp, bw_high 2.75 MHz at x_ff_hot_sp and noise_1k 1.08 pA/rtHz at x_ss_hot_fp.
The pair's worst are iq_vce_toggle 0.969 V at x_ff_cold_sp and iq_isolation_low 0.348 % at x_ss_cold_hv.
No run fell back to a transient operating point.
The figures at the locked corners are in the README's results table.

The output common mode moved with the re-centred CMFB tail
----------------------------------------------------------

When the bias master grew to 40/2, the CMFB tail kept its 1 um length and was widened from 40 to 58 um for
the same current at tt in a DC run of the mirrors alone. In the channel the output common mode then sat
2.1 to 9.9 mV above vcmref (ss_hot worst), against -0.5 to +2.5 mV before, and the first sign-off run with
every leaf drawn gave startup_vocm 10.0 mV. The schematic gave the same figures, so the layout was not the
cause. The common-mode loop balances only when the CMFB tail carries twice what the cmc master needs to
feed the input-stage loads, and its mirror ratio to a 2 um master moves with the tail's drain voltage,
process and temperature. A width sweep moved the common mode by about 2.5 mV per um (schematic, cm check
outside the benches). At 60 um the output common mode is -4.9 to +3.9 mV over the five corners (ff_cold
and ss_hot) on the extracted leaves. A tail at the master's 2 um length (80/2) tracks better (-3.7 to -0.1
mV on the schematic) but does not fit the drawn CMFB's tap ring, and both are far inside the 25 mV row.

The macro is twice the planned area
-----------------------------------

The plan budgeted the channel macro at 0.03 mm2 with its rails. The drawn macro is 293 by 238 um
(69,734 um2, sign-off run of plevo_macro), and its leaves alone take 47,076 um2. It was 272 by 213.5 um
before the range-following output stage, which grew the second stage from 9,605 to 13,909 um2. The
feedback cell takes
21,000 um2 (250 by 84 um), because it was drawn to span the op-amp core from the input end to the output
end, and its right quarter holds only the output lines. The input stage grew to 8,988 um2 with the larger
tail. No row of the specification bounds the area. A shorter feedback cell, with the macro's floorplan
drawn around it, is the first step to recover it.

The I/Q pair is two macros abutted on a shared vdd ring, 293 by 473 um (138,589 um2, sign-off run of
plevo_iq), against the plan's 0.06 mm2, for the same reason.

The channel's vss pin sat inside its vdd ring
---------------------------------------------

The macro's vss pin was labelled on the inner vss ring, 4 um inside the outer vdd ring, both on Metal4.
The LEF check passed, but a router on Metal4 could not reach the pin without crossing the vdd ring, and
the pair, whose pins sit on its edges, showed the difference. A Metal5 strap now carries vss over the vdd
ring to the left edge, where the pin is labelled. LVS, DRC and the LEF check of the macro and the pair pass
with it.

One Monte Carlo sample's operating point came through the transient fallback
----------------------------------------------------------------------------

In the channel's sign-off runs on commits 9390e11 and 98efc92 signoff noted that one run of the mc bench
reached its operating point only through ngspice's transient fallback. The run is sample 15 at ss_cold,
whose log shows a singular matrix at node iref before gmin stepping. Its figures lie among its neighbours'
(zt_high_err 0.761 dB, bw_high 3.19 MHz and phase_high -21.90 degrees, against 0.764 and 0.771 dB, 3.18
and 3.17 MHz, and -21.93 and -22.03 degrees for samples 14 and 16), so the fallback reached the channel's
normal operating point. The row mc_yield counts that sample as meeting rows 2 and 3.
