Attempts at missed limits
=========================

Each design attempt at a missed figure is recorded here with what was changed and the figure before and
after, so that the attempts at a row can be counted.

Untrimmed output offset (stretch)
---------------------------------

The stretch row holds the mean and 3 sigma of the high-range output offset within 10 mV either way, over 30
fixed-seed samples at tt (offset bench).

Attempt 1: eight npn units a side
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Before, with four units a side, the offset was -13.34 to +12.71 mV at 3 sigma, sigma 4.34 mV (`signoff sim
signoff/plevo.toml offset --corner tt` on the first-cut circuit of commit 7d8dc02).

The same run with the npn mismatch switched off (mm_ok=0 on the eight npn13G2 instances, all other devices
still drawn at random) gave a sigma of 0.31 mV. The npn units therefore carry more than 99% of the offset
variance. The PDK draws each npn13G2 instance's area with a 10% sigma that does not depend on the unit's
size, so only the number of units a side lowers it. Four units a side give about 1.8 mV of VBE mismatch,
and the noise gain of 2.25 takes that to about 4.1 mV at the output.

The change doubles the units to eight a side, each at 1.25 uA, in a 4 by 4 common-centroid array. The
same bench gave -8.74 to +8.99 mV at 3 sigma on commit 70d1886, so the stretch row is met. The cost was
measured on that commit at the worst corner of each row on schematic transistors (`signoff sim`, one bench
at one corner): noise_1k 1.024 pA/rtHz at ff_hot (1.028 before),
bw_high 2.70 MHz at ss_hot (2.68), pm_dm_low 73.2 deg at ff_cold (74.3) and tail_margin 236 mV at
ss_cold (220). The lower VBE adds the tail margin. The sign-off figure is in the README's results table.

Collector-emitter voltage through start-up
------------------------------------------

The startup bench now runs references that arrive early, late, in either order, ramped over 1 us and over
1 ms, and a vcmref that stalls at 0.5 V. On the first-cut circuit the largest VCE was 1.535 V at ff_hot, in
the channel whose references ramp in over 1 ms (the startup bench of commit 70d1886 run at ff_hot on the first-cut
circuit of commit 7d8dc02), against 1.5 V.

Attempt 1: collector clamps
^^^^^^^^^^^^^^^^^^^^^^^^^^^

A PMOS clamp from each collector to vss, with its gate on its own base and its n-well on its own
collector, was added (design notes, "Collectors rise while vcmref is low"). The same bench gave 1.186 V at
ff_hot (`signoff sim signoff/plevo.toml startup --corner ff_hot` on commit e8e325e), in the channel whose
iref arrives 20 us before vcmref. The row is met.

The whole sign-off run then showed 1.406 V at ss_cold, in the same channel, as vcmref arrived after 20 us
at 0 V (`signoff run signoff/plevo.toml` with the second stage drawn and the input stage still schematic, on
the circuit of commit 8dbd45e),
which leaves less than the 100 mV of margin kept for extraction.

Attempt 2: wider clamps
^^^^^^^^^^^^^^^^^^^^^^^

The clamps grew from 20/0.5 to 80/0.5, which lowers their source-gate voltage at the same current. On the
schematic the cost is noise_1k 1.029 pA/rtHz at ff_hot (1.024 before), pm_dm_low 71.5 deg at ff_cold
(73.2) and bw_high 2.73 MHz at ss_hot (2.70), each from `signoff sim signoff/plevo.toml BENCH --corner
CORNER --schematic` on commit d05156e. The startup bench's figures with the wider clamps, at every
corner, are in the README's results table.

One channel's spread, which sets the I/Q match
----------------------------------------------

The matched Q channel needs each channel's transimpedance phase at 1 MHz and its low-range transimpedance at
100 kHz to spread little over mismatch. Three stretch rows print one channel's sigma over 30 fixed-seed
samples at ss_cold and ss_hot (the ac deck, bench mc). Their bound is the pair's limit over 3 sqrt(2):
0.236 degrees for the phase and 0.0236 dB for the gain, because the two channels' errors are independent.

Before, on the sizes of commit a577040 with the op-amp core extracted (`signoff sim signoff/plevo.toml mc`,
with the rows added): phase_high_sigma 0.266 degrees at ss_cold and 0.292 at ss_hot, which misses the
bound, phase_low_sigma 0.170 and 0.196, and zt_low_sigma 0.0211 and 0.0208 dB.

Attempt 1: larger tail and master, wider Rlo
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The high range's gain-bandwidth follows the tail current, so its phase at 1 MHz follows the random
mismatch between the tail (40/1) and its master in plevo_bias (20/1). Both now have four times their gate
area at the same W/L, the tail 80/2 and the master 40/2, both in 20 um fingers, which halves that
mismatch. The other nb mirrors keep their 1 um length and are widened to keep their currents with the
longer master: the CMFB tail from 40 to 58 um, each sink from 300 to 435 um, each bleed from 6 to 8 um
(mirror currents from a DC run at 27 C on the PDK's typical models). Rlo is drawn 2 um wide and 19.34 um
long, the same resistance at tt, to halve its random error.

After, with the same command on commit ea6d639 (the leaves other than the core still schematic):
phase_high_sigma 0.126 degrees at ss_cold and 0.144 at ss_hot, phase_low_sigma 0.080 and 0.098, and
zt_low_sigma 0.0133 and 0.0124 dB. All three rows are met. On the same commit the rows that the change
could move held at every corner: tail_saturation 233.0 mV at ss_cold (235.6 before), bw_high 2.75 MHz
at ss_hot, pm_dm_low 71.6 degrees and pm_cm_low 77.6 degrees at ff_cold, and idd 0.355 mA at tt
(`signoff sim signoff/plevo.toml BENCH` for headroom, ac, loop and supply). The sign-off figures on every
drawn leaf are in the README's results table.

Low range in overload
---------------------

The own row overload_hold_low holds the least differential output over a DC sweep from full scale to eight
times full scale (80 to 640 uA) at 0.9 times the output at full scale, at every corner. Before, with the
class-A stage of 150 uA sinks, it was 0.0324 at tt, 0.261 at ss_cold and -0.943 at ff_hot (`signoff sim
signoff/plevo.toml clip --schematic` on commit 3b6a1ab, whose circuit is that of commit 14b982d).

Attempt 1: a sink that follows the range
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each output has a base sink of 60 uA and a low-range sink of 260 uA that the range buffer switches in
(design notes, The output stage follows the range). The same bench gave hold_low 1 at every corner on
commit 4527c82, because the output never falls below its value at full scale before the sweep's end. The
row is met, and overload_hold_high stays at 1.

Collector clamp at rest
-----------------------

The own row clamp_rest holds each collector clamp's current at rest under 10 nA, 1% of its bleed, at every
corner. The worst corner is ff_hot, where the collectors rest highest above the bases.

Attempt 1: the n-well on vdd, 160u/0.5u
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The plan's first try moved each clamp's n-well from its collector to vdd and widened it from 80u/0.5u to
160u/0.5u. With the new output stage the clamps passed 11.2 nA and 16.7 nA at ff_hot with a 4 uA input
(the clamps' drain currents read by name in a DC-settled transient of the schematic, run by hand on the
circuit of commit 7b13379 with the clamps at 0.5 um), against 10 nA. The supply rejection of the high
range was -61.1 dB there, against -60 dB.

Attempt 2: 1 um long
^^^^^^^^^^^^^^^^^^^^

The clamps are now 160u/1u. The same run gave 1.9 nA and 2.8 nA, and the headroom bench's replicas read
2.35 nA at ff_hot on commit 4527c82, so the row is met. The supply rejection of the high range at ff_hot
rose to -76.4 dB. The longer clamp holds the collector less firmly in a start-up, and the largest VCE of
the start-up cases rose from 1.383 V to 1.392 V at ff_cold (startup bench, same runs), against 1.5 V.
