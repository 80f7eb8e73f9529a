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

Each collector now has a clamp, an sg13_hv PMOS (80/0.5) from the collector to vss with its gate on its own
base and its n-well on its own collector. It conducts once the collector rises a threshold above the base,
so VCE stays under the clamp's threshold plus VBE for any order and rate of vdd, iref and vcmref. At rest
the collector sits well under a threshold above its base (the headroom bench prints the base-collector
voltage as vbc_rest), so the clamp stays off there. The clamp was first 20/0.5. With iref present and vcmref still at 0 V, the
broken loop drives the outputs apart, and as vcmref arrived the collector rose to 1.406 V at ss_cold,
where the PMOS threshold is highest (sign-off run on the circuit of commit 8dbd45e). At 80/0.5 the clamp's threshold is lower for the same current. The record of attempts gives the
figures. The
startup bench's largest VCE over every case is in the README's results table.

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
threshold. The drive is now limited by a fixed parameter (drive_limit, 4 V), and the switch is a logistic
written with tanh, whose derivative stays finite.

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
