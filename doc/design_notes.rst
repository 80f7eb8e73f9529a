Design failures and fixes
=========================

Each failure below was met while the first cut was built. Each note gives what failed, the cause and the
fix, with the run that showed it. Block runs were made on one cell with the other blocks stood in by kit
devices, and sign-off figures come from `signoff run signoff/plevo.toml` on commit be90c3b.

Range switch resistance rose with the supply
--------------------------------------------

The low-range switch was first drawn as an sg13_hv PMOS in an n-well at vdd. A block run of one 20/0.45
(ng = 4) PMOS with 10 mV across it, MOS corner only, gave 2.4 kOhm at tt and 7.7 kOhm at ss, -20 C and
1.98 V. The cause is the body effect. The gate drive is fixed at 1.1 V by the virtual ground, while the
body bias grows from 0.52 V to 0.88 V as vdd goes from 1.62 V to 1.98 V. A switch sized for 250 Ohm at tt
would have reached about 750 Ohm there and put the low range near +2 dB.

Each switch PMOS now sits in its own n-well tied to its virtual ground (inn or inp), so it has no body bias.
With 80/0.45 (ng = 8) it spans 191 Ohm (ff_cold) to 305 Ohm (ss_hot) in the block run, and it no longer
depends on vdd. The own row zt_low_ss_high_supply holds the low range at ss, -20 C and 1.98 V, where the
sign-off run gives +0.83 dB.

Note that the tie has its own hazard. When an output rises more than about 0.65 V above its input, the off
switch's drain-to-well junction conducts into the virtual ground. That can happen only at start-up or in
overload, and the startup bench runs through it. The well-to-substrate capacitance (about 30 fF) is in the
wire-load estimate on each input.

Collector pull-downs can't hold the collectors before the references
-------------------------------------------------------------------

When vdd arrives before iref and vcmref, every mirror is off, and the collectors settle about 0.65 V below
vdd through the npn and second-stage path. The weak pull-downs (0.3/100 NMOS with the gate on vdd, 0.12 to
0.26 uA) lower that by about 0.13 V in a block run at ff_cold, but they don't clamp it. While the references ramp in, the common-mode loop
pulls the outputs down towards a reference that is still low. The bases follow, the tail falls to 0 V, and
the collectors rise until the second-stage PMOS is off, about 0.5 V below vdd. In the sign-off run
the largest VCE is 1.447 V at ff_hot and 1.343 V at ff_cold (startup bench, channels whose references ramp
in from 30 to 40 us). This is under the 1.5 V limit with 53 mV to spare at ff_hot. The first cut leaves it
there, because a stronger pull-down would cost noise and supply current, and a second-stage PMOS with a
higher threshold would take VCE from the slow corners, where it dips to 0.34 V at ss_hot during the range
toggles (toggle bench, sign-off run).
