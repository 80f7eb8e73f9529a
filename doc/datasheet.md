# Plevo datasheet

Plevo is the baseband receive channel of a wearable vital-sign radar on IHP SG13G2. It is a fully
differential transimpedance amplifier that turns the current output of a Gilbert-cell mixer into a
differential voltage for your ADC. The rsel pin selects a transimpedance of 50 kOhm (high range) or
5 kOhm (low range), measured as the differential output over a current driven into one input and out of
the other. The op-amp has an npn13G2 input pair for its low 1/f noise at breathing and heartbeat
frequencies, eight units a side in a common-centroid array, followed by a CMOS second stage. Common-mode
feedback holds the outputs at the voltage on vcmref. Every MOS device is sg13_hv, so the channel runs from
a 1.62 to 1.98 V supply.

```
            +----------------- plevo_feedback -----------------+
            |  Rf 25k || Cf ; Rlo + switch per side ; rsel buf  |
            +---+---------------------------------------+------+
                |                                       |
 inp/inn ---> plevo_input_stage ---c1/c2---> plevo_second_stage ---> outp/outn
              npn pair, degenerated          PMOS common source,     |
              PMOS loads, tail, bleeds,      range sinks, Rz + Cc    |
              collector clamps                                       |
                 ^ cmc                          ^ nb                 |
                 +------------- plevo_cmfb <-----+-------------------+
                                sense R || C, error amp vs vcmref
              plevo_bias: iref -> nb (tail, sinks, CMFB tail)
```

Each side's feedback network is an rppd resistor of 25 kOhm with a cap_cmim capacitor across it, from
the output to the opposite input. In the low range a second rppd branch with an sg13_hv switch is placed
in parallel, which brings each side to 2.5 kOhm. Plevo has no clocked or synthesised logic. The range pin
drives two transistor-level inverters inside plevo_feedback, which make the switches' gate drives, and two
more inside plevo_second_stage, which switch the low range's added output sinks.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | virtual ground at about 1.1 V | Mixer current inputs. Current into inp and out of inn gives a positive outp minus outn. |
| outp, outn | output | common mode at vcmref, 0.8 Vpp differential at full scale | Differential output to the ADC |
| rsel | input | CMOS, vss or vdd | High selects the high range (50 kOhm), low selects the low range (5 kOhm). |
| iref | input | current | Bias reference, 10 uA flowing into the pin |
| vcmref | input | 1.1 V | Output common-mode reference. It draws no DC current. |
| vdd | supply | 1.62 to 1.98 V | Supply |
| vss | supply | 0 V | Ground |

## Operating conditions

Every figure in this datasheet is simulated under the conditions below, with a purely differential input
current. The mixer's common-mode current must be removed before the inputs. A common-mode input current
flows through the feedback resistors and moves both virtual grounds away from vcmref, and no figure here
covers it.

| Condition | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -20 to 85 C |
| iref | 10 uA into the pin |
| vcmref | 1.1 V |
| Mixer source impedance, each input to vcmref | 20 kOhm in parallel with 1 pF |
| Load, each output to vss | 2 pF |
| Range pin drive | through 1 kOhm, with 1 ns edges |

The tables below hold at five corners: tt, and slow and fast silicon, each cold and hot, at the lowest and
highest supply. The short benches of every block also ran at six crossed corners:

- slow silicon cold at 1.98 V;
- fast silicon hot at 1.62 V;
- the resistors and capacitors at the corner opposite to the transistors, cold and hot.

Every row was met there, with the least phase margin 70.0 deg and the least high-range bandwidth 2.76 MHz.
The crossed-corner record in doc/records gives every figure and names the run that made it.

## Start-up

You can apply iref and vcmref before or after the supply, together or in either order, and ramp each of
them in over any time from 1 us to 1 ms. The channel settles within 20 us after both references are valid
(iref at 10 uA and vcmref at 1.1 V). While vcmref is missing or stalled part-way, the outputs are not
defined, but every npn keeps its collector-emitter voltage under 1.5 V, so no sequence stresses the input
pair. The startup testbench ramps vdd from 0 V over 10 us and runs these sequences with a 4 uA DC input:

| Sequence | iref | vcmref | Range |
|---|---|---|---|
| early_high, early_low | present before the supply | present before the supply | high, low |
| late_high, late_low | steps in from 20 to 21 us | steps in from 20 to 21 us | high, low |
| iref_first | steps in from 20 to 21 us | steps in from 40 to 41 us | high |
| vcmref_first | steps in from 40 to 41 us | steps in from 20 to 21 us | high |
| slow_high, slow_low | ramps in from 20 us to 1.02 ms | ramps in from 20 us to 1.02 ms | high, low |
| stalled | steps in from 20 to 21 us | rises to 0.5 V from 20 to 21 us and stays there | high |

The output error and common-mode error 20 us after valid references, and the largest collector-emitter
voltage over every sequence, are rows startup_vod, startup_vocm and vce_startup of the electrical
characteristics.

## Range selection

Drive rsel to vdd for the high range and to vss for the low range. You can change the range at any time,
also while an input current flows. The switches' gate charge lands on both virtual grounds alike, so it
is common mode. Each change also switches the low range's added output sinks in or out, which is a
common-mode step too. The differential output settles to its new value as rows settle_up and settle_down
give, and the npn collector-emitter voltage through both changes is row vce_toggle.

## Supply current and supply rejection

The supply current depends on the range. In the low range the range buffer adds a sink of 260 uA under
each output, and the output devices carry that current from vdd, so you must size the supply for the low
range (row idd_low_range). Rows idd_quiescent_tt and idd_quiescent give the high range's current at 1.8 V,
at tt and at every process and temperature corner, and row idd gives the same current at tt against the
channel's overall limit. Each supply row is averaged over a settled part of a short transient with a 4 uA
DC input.

Rows psrr_high and psrr_low give the differential output per volt on vdd at 10 Hz, from a small-signal
analysis about the operating point with a 4 uA DC input. The collector clamps of the input stage must
stay off at rest, because a clamp that conducts lowers the op-amp's gain and lets the supply through to
the output. Row clamp_rest gives the larger resting current of the two clamps.

## Electrical characteristics

Every figure of the channel is simulated in ngspice with the five leaves extracted from their layouts.
Typ is the value at tt. Min and max are the least and greatest values over the corners that the row runs,
and for a mismatch row they are the edges of its samples' statistic. A dash in the Typ column marks a row
with no single value at tt. The limit is the specification's. Rows 1 to 5 of the specification, the
toggle's VCE and the supply current are also simulated on the macro extracted flat (Drawn macro). The rows
of the I/Q pair, whose names begin with iq_, are given in the I/Q pair section, and the overload rows, whose
names begin with overload_, in the Overload section.

<!-- BEGIN generated: run -->

The tables and plots of this datasheet come from the sign-off runs of the configurations plevo (written on 2026-12-20, verdict SIGNOFF PASS), plevo_core (written on 2026-12-20, verdict SIGNOFF PASS), plevo_macro (written on 2026-12-20, verdict SIGNOFF PASS) and plevo_iq (written on 2026-12-20, verdict SIGNOFF PASS), on commit 1ddffa6.

| Corner | Process | vdd | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | wcs |
| ss_hot | ss | 1.62 V | 85 C | wcs |
| ff_cold | ff | 1.98 V | -20 C | bcs |
| ff_hot | ff | 1.98 V | 85 C | bcs |

<!-- END generated: run -->

<!-- BEGIN generated: electrical -->

| Row | Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| noise_1k | Input-referred current noise | high range, 1 kHz, noiseless source resistance | 0.697 | 0.8307 | 1.021 | pA/rtHz | at most 2 | extracted leaves | met |
| zt_high | Transimpedance error against 50 kOhm | high range, 100 kHz | -0.964 | -0.00469 | 0.9027 | dB | -1.5 to 1.5 | extracted leaves | met |
| zt_low | Transimpedance error against 5 kOhm | low range, 100 kHz | -1.027 | 0.0098 | 0.9683 | dB | -1.5 to 1.5 | extracted leaves | met |
| zt_low_ss_high_supply | Transimpedance error against 5 kOhm | low range, 100 kHz, ss_cold at vdd 1.98 V | 0.8334 | - | 0.8334 | dB | -1.5 to 1.5 | extracted leaves | met |
| bw_high | -3 dB bandwidth | high range | 2.738 | 3.655 | 4.902 | MHz | at least 2 | extracted leaves | met |
| bw_low | -3 dB bandwidth | low range | 12.33 | 16.46 | 22.15 | MHz | at least 2 | extracted leaves | met |
| pm_dm_high | Differential loop phase margin | high range | 85.32 | 90.03 | 94.37 | deg | at least 55 | extracted leaves | met |
| pm_dm_low | Differential loop phase margin | low range | 71.54 | 74.32 | 77.21 | deg | at least 55 | extracted leaves | met |
| pm_cm_high | Common-mode loop phase margin | high range | 76.24 | 77.88 | 80.14 | deg | at least 55 | extracted leaves | met |
| pm_cm_low | Common-mode loop phase margin | low range | 76.58 | 78.3 | 80.6 | deg | at least 55 | extracted leaves | met |
| settle_up | Settling error 5 us after a range change | low to high, 4 uA DC input | 1.34e-8 | 1.34e-8 | 2.23e-7 | % | at most 1 | extracted leaves | met |
| settle_down | Settling error 5 us after a range change | high to low, 4 uA DC input | 4.41e-8 | 4.41e-8 | 6.87e-7 | % | at most 1 | extracted leaves | met |
| mc_yield | Samples meeting the transimpedance and bandwidth rows | mismatch, 30 samples at ss_cold and ss_hot | 30 | - | 30 | of 30 | at least 29 | extracted leaves | met |
| idd | Supply current | 4 uA DC input, tt only | 0.3553 | 0.3553 | 0.3553 | mA | at most 1.2 | extracted leaves | met |
| vce_startup | Largest npn collector-emitter voltage | every start-up sequence | 0.9689 | 1.13 | 1.375 | V | at most 1.5 | extracted leaves | met |
| vce_toggle | Largest npn collector-emitter voltage | both range changes, 4 uA DC input | 0.4048 | 0.6692 | 0.9395 | V | at most 1.5 | extracted leaves | met |
| tail_saturation | Input-pair tail margin to saturation | bases at 1.1 V | 230.7 | 288.4 | 361 | mV | at least 0 | extracted leaves | met |
| startup_vod | Output error 20 us after valid references | 4 uA DC input | 2.23e-7 | 6.86e-7 | 6.86e-7 | % | at most 1 | extracted leaves | met |
| startup_vocm | Output common-mode error against vcmref | 20 us after valid references | 0.6425 | 0.6425 | 4.91 | mV | at most 25 | extracted leaves | met |
| function_high_tt | Gain error of a 20 kHz tone | high range, 0.8 Vpp output, tt only | -0.001993 | -0.001993 | -0.001993 | dB | -0.5 to 0.5 | extracted leaves | met |
| function_low_tt | Gain error of a 20 kHz tone | low range, 0.8 Vpp output, tt only | 0.009793 | 0.009793 | 0.009793 | dB | -0.5 to 0.5 | extracted leaves | met |
| function_high | Gain error of a 20 kHz tone | high range, 0.8 Vpp output | -0.9625 | -0.001993 | 0.9077 | dB | -1.5 to 1.5 | extracted leaves | met |
| function_low | Gain error of a 20 kHz tone | low range, 0.8 Vpp output | -1.027 | 0.009793 | 0.9684 | dB | -1.5 to 1.5 | extracted leaves | met |
| model_high | Model less transistors, transimpedance | high range, 100 kHz | 7.15e-5 | 1.21e-4 | 0.003823 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| model_low | Model less transistors, transimpedance | low range, 100 kHz | -0.004574 | -1.01e-4 | 0.02134 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| model_high_ss_high_supply | Model less transistors, transimpedance | high range, 100 kHz, ss_cold at vdd 1.98 V | 1.41e-4 | - | 1.41e-4 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| model_low_ss_high_supply | Model less transistors, transimpedance | low range, 100 kHz, ss_cold at vdd 1.98 V | -0.001225 | - | -0.001225 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| overload_sign_high | Differential output in overload | high range, end of a 96 uA input pulse | 1.436 | 1.702 | 1.941 | V | at least 0.4 | extracted leaves | met |
| overload_veb_high | Largest reverse emitter-base voltage of the input pair | high range, overload sweep and pulse | 0.03824 | 0.08177 | 0.1018 | V | at most 0.5 | extracted leaves | met |
| overload_veb_low | Largest reverse emitter-base voltage of the input pair | low range, overload sweep and pulse | 0.03561 | 0.1345 | 0.1808 | V | at most 0.5 | extracted leaves | met |
| offset_3sigma | Untrimmed differential output offset | high range, zero input, 30 samples at tt, mean and 3 sigma | -8.809 | - | 9.857 | mV | -10 to 10 | extracted leaves | met (stretch) |
| thd_high | Total harmonic distortion | high range, 0.8 Vpp output, 20 kHz | -128.7 | -119.4 | -100.7 | dB | at most -50 | extracted leaves | met (stretch) |
| phase_high_sigma | Spread of the transimpedance phase at 1 MHz | high range, one channel, mismatch, 30 samples at ss_cold and ss_hot | 0.1047 | - | 0.1189 | deg | at most 0.236 | extracted leaves | met (stretch) |
| phase_low_sigma | Spread of the transimpedance phase at 1 MHz | low range, one channel, mismatch, 30 samples at ss_cold and ss_hot | 0.06568 | - | 0.08008 | deg | at most 0.236 | extracted leaves | met (stretch) |
| zt_low_sigma | Spread of the transimpedance at 100 kHz | low range, one channel, mismatch, 30 samples at ss_cold and ss_hot | 0.01187 | - | 0.01289 | dB | at most 0.0236 | extracted leaves | met (stretch) |
| flat_pm_dm_high | Differential loop phase margin, loop broken in the flat netlist | high range | 85.5 | 90.2 | 94.53 | deg | at least 55 | extracted leaves | met |
| flat_pm_dm_low | Differential loop phase margin, loop broken in the flat netlist | low range | 71.69 | 74.47 | 77.37 | deg | at least 55 | extracted leaves | met |
| flat_pm_cm_high | Common-mode loop phase margin, loop broken in the flat netlist | high range | 76.9 | 78.49 | 80.7 | deg | at least 55 | extracted leaves | met |
| flat_pm_cm_low | Common-mode loop phase margin, loop broken in the flat netlist | low range | 77.23 | 78.89 | 81.14 | deg | at least 55 | extracted leaves | met |

<!-- END generated: electrical -->

## Overload

Full scale is 0.8 Vpp at the differential output, which is 8 uA peak at the input in the high range and
80 uA peak in the low range. Each output of the second stage is a PMOS common-source device over NMOS
sinks. A base sink of 60 uA under each output serves both ranges, and in the low range the range buffer
switches in a second sink of 260 uA under each output. Both sinks are mirrored from the bias master and
hold their current over corners.

A larger input clips the output. The clipping current is the input current at which the differential
output, taken from its value at zero input, falls 1 dB short of the small-signal transimpedance times the
current. The small-signal transimpedance is the slope of the same DC sweep up to half full scale.

Beyond clipping, the input clamp (one npn unit each way between inp and inn) carries the excess input
current and holds the inputs within a VBE of each other. The common-mode loop still holds the outputs
about vcmref, so the falling output sinks exactly the current that the rising output sources into its
feedback resistor. The differential output then settles near twice the feedback resistance times the
sink current, less the clamp's VBE, or at the output swing where that is lower. In the high range the
base sink alone reaches the output swing, and in the low range the added sink keeps the output above
its full-scale value. Both ranges therefore keep the sign of the input, and hold their output near or
above its full-scale value, for any DC input up to eight times full scale (64 uA in the high range and
640 uA in the low range). Rows overload_hold_high and overload_hold_low give the least output over that
span as a share of the output at full scale. No row covers a larger input. The plot of the DC sweeps in
the Plots section shows each range at every corner.

The channel recovers once the input returns inside full scale. The clip testbench drives two overload
pulses in each range, each rising from half full scale and falling back to it:

| Pulse | High range | Low range | Length | Edges | Recovery ends when the output stays within |
|---|---|---|---|---|---|
| 5 us pulse | 4 to 96 uA (12 times full scale) | 40 to 480 uA (6 times full scale) | 5 us | 10 ns | 1 % of its final value |
| 30 us pulse | 4 to 64 uA (8 times full scale) | 40 to 640 uA (8 times full scale) | 30 us | 1 ns | 4 mV (1 % of the full-scale output) of its final value |

Each recovery time runs from the end of the pulse's falling edge. Rows overload_recover_high and
overload_recover_low give the recovery from the 30 us pulse, and row overload_sign_high gives the high
range's output at the end of the 5 us pulse. The largest collector-emitter voltage and reverse
emitter-base voltage of the input pair through the sweeps and pulses are rows overload_vce_high,
overload_vce_low, overload_veb_high and overload_veb_low. The tables below come from the clip testbench
of the channel's sign-off run. The last of them gives the figures of the DC sweep and the 5 us pulse
that no row judges.

<!-- BEGIN generated: clipping -->

| Range | Transimpedance | Full-scale output | Full-scale input (uA peak) | Clipping input at tt (uA) | Least clipping input (uA) | Least clipping over full scale |
|---|---|---|---|---|---|---|
| high | 50 kOhm | 0.8 Vpp | 8 | 30.93 | 19.99 at ss_hot | 2.50 |
| low | 5 kOhm | 0.8 Vpp | 80 | 158.7 | 150.6 at ss_hot | 1.88 |

The clipping currents are the figures clip_high_ua and clip_low_ua of the clip bench at tt, ss_cold, ss_hot, ff_cold, ff_hot.

| Beyond clipping, at tt (least to greatest over the corners) | High range | Low range |
|---|---|---|
| Output at twice the clipping current (V) | 1.615 (1.203 to 1.944) | 0.05642 (-0.2199 to 0.1575) |
| Output at the end of the overload pulse (V) | 1.702 (1.436 to 1.941) | 0.03175 (-0.2834 to 0.1287) |
| Pulse over clipping current | 3.104 (2.192 to 4.803) | 3.024 (2.915 to 3.186) |
| Recovery after the pulse (us) | 0.563 (0.5301 to 0.5972) | 0.1227 (0.04622 to 0.1896) |

The overload pulse is 96 uA in the high range and 480 uA in the low range, for 5 us with 10 ns edges, and the recovery runs from the end of its falling edge until the output stays within 1 % of its final value.

<!-- END generated: clipping -->

## Drawn leaves

Every leaf is drawn in Magic. plevo_input_stage places the 16 npn13G2 units in a 4 by 4 common-centroid
array, with the loads and their degeneration resistors interdigitated. plevo_second_stage is
mirror-symmetric about its centre line, with each Miller capacitor beside its own side. plevo_feedback
interleaves the segments of Rf1 and Rf2, and those of Rlo1 and Rlo2, between dummy strips, with each Cf
beside its own Rf and each range switch in its own n-well by its input. plevo_cmfb interleaves its sense
and load resistors between dummies and draws its error pair as a common centroid. plevo_bias draws the
master in the tail's 20 um fingers between dummies. The areas below are the bounding boxes of the cells,
from the sign-off run of the drawn leaves, which also requires zero DRC errors and an LVS match on each
cell.

<!-- BEGIN generated: core -->

| Cell | Area (um2) | DRC | LVS |
|---|---|---|---|
| plevo_bias | 522 | no violation | 2 devices and 4 ports match |
| plevo_input_stage | 8988 | no violation | 27 devices and 9 ports match |
| plevo_second_stage | 9605 | no violation | 8 devices and 7 ports match |
| plevo_cmfb | 2657 | no violation | 11 devices and 7 ports match |
| plevo_feedback | 21000 | no violation | 24 devices and 7 ports match |

The drawn leaves take 42772 um2 in all.

<!-- END generated: core -->

![Layout of plevo_input_stage](layout_plevo_input_stage.png)

*Layout of plevo_input_stage*

![Layout of plevo_second_stage](layout_plevo_second_stage.png)

*Layout of plevo_second_stage*

![Layout of plevo_feedback](layout_plevo_feedback.png)

*Layout of plevo_feedback*

![Layout of plevo_cmfb](layout_plevo_cmfb.png)

*Layout of plevo_cmfb*

![Layout of plevo_bias](layout_plevo_bias.png)

*Layout of plevo_bias*

## Drawn macro

The channel is one macro, plevo, which places the five leaves with the nets between them in its top cell.
The inputs enter on the left edge and the outputs leave on the right edge, and vdd and vss run in rings
around the cell. You place it as one block, from its GDS and its LEF, and connect every pin in the table
below. Each pin is labelled on metal in the top cell.

<!-- BEGIN generated: macro -->

The macro plevo is 272 um wide and 213.5 um high (58072 um2). DRC: no violation. LVS: 72 devices and 9 ports match. LEF: 0 pieces of metal under no PIN or OBS, 9 pins, 272 by 213.5 um.

| Pin | Direction | Layer | x (um) | y (um) | Edge |
|---|---|---|---|---|---|
| inp | input | Metal3 | 0.50 | 144.50 | left |
| inn | input | Metal3 | 0.50 | 182.50 | left |
| outp | output | Metal3 | 271.50 | 171.50 | right |
| outn | output | Metal3 | 271.50 | 155.50 | right |
| rsel | input | Metal2 | 180.00 | 213.00 | top |
| iref | input | Metal3 | 0.50 | 12.61 | left |
| vcmref | input | Metal3 | 126.69 | 0.50 | bottom |
| vdd | inout | Metal4 | 1.50 | 104.00 | left |
| vss | inout | Metal5 | 0.50 | 84.00 | left |

The pin positions are the centres of the pins' shapes in the macro's LEF, measured from the macro's lower left corner. The rows below are simulated on the macro extracted flat, so the top-level wiring counts.

| Row | Min | Typ | Max | Unit | Limit | Status |
|---|---|---|---|---|---|---|
| macro_noise_1k | 0.697 | 0.8307 | 1.021 | pA/rtHz | at most 2 | met |
| macro_zt_high | -0.9639 | -0.00467 | 0.9027 | dB | -1.5 to 1.5 | met |
| macro_zt_low | -1.027 | 0.00981 | 0.9683 | dB | -1.5 to 1.5 | met |
| macro_bw_high | 2.744 | 3.663 | 4.915 | MHz | at least 2 | met |
| macro_bw_low | 12.39 | 16.55 | 22.26 | MHz | at least 2 | met |
| macro_pm_dm_high | 85.18 | 89.89 | 94.24 | deg | at least 55 | met |
| macro_pm_dm_low | 71.32 | 74.13 | 77.02 | deg | at least 55 | met |
| macro_pm_cm_high | 76.49 | 78.11 | 80.36 | deg | at least 55 | met |
| macro_pm_cm_low | 76.81 | 78.52 | 80.81 | deg | at least 55 | met |
| macro_settle_up | 2.00e-8 | 2.00e-8 | 8.79e-8 | % | at most 1 | met |
| macro_settle_down | 3.72e-8 | 3.72e-8 | 7.99e-7 | % | at most 1 | met |
| macro_idd | 0.3553 | 0.3553 | 0.3553 | mA | at most 1.2 | met |
| macro_vce_toggle | 0.4048 | 0.6692 | 0.9394 | V | at most 1.5 | met |

<!-- END generated: macro -->

![Layout of the macro plevo](layout_plevo.png)

*Layout of the macro plevo*

## I/Q pair

The radar's mixer has quadrature outputs, so Plevo is also supplied as a matched pair of channels, I and
Q, in one macro, plevo_iq. The pair contains two plevo channels and no device of its own. Both channels
share rsel, vcmref, vdd and vss, so they change range on the same rsel edge, and each has its own iref,
inputs and outputs. Each channel works as described above for plevo. The pair adds the match of I and Q
over mismatch, the range change of both channels from one pin, and the isolation of one channel from an
overload of the other.

| Pin | Direction | Function |
|---|---|---|
| inp_i, inn_i | input | Mixer current inputs of the I channel, as inp and inn of plevo |
| outp_i, outn_i | output | Differential output of the I channel, as outp and outn of plevo |
| inp_q, inn_q | input | Mixer current inputs of the Q channel |
| outp_q, outn_q | output | Differential output of the Q channel |
| rsel | input | Range of both channels, as rsel of plevo |
| iref_i, iref_q | input | Bias reference of each channel, 10 uA flowing into each pin |
| vcmref | input | Output common-mode reference of both channels. It draws no DC current. |
| vdd | supply | Supply of both channels |
| vss | supply | Ground of both channels |

The match rows give I less Q, the transimpedance at 100 kHz and its phase at 1 MHz, over fixed-seed
mismatch samples of the pair in each range. Row iq_phase_drawn gives the phase difference of the pair
extracted from its layout, where the channels are identical and only the wiring differs. Rows
iq_isolation_high and iq_isolation_low hold the change of the Q output while the I channel is overloaded
to 12 times its full scale, which reaches Q through the shared vcmref.

The Q channel is the I macro mirrored about the pair's centre line, and the two are abutted top to top on
a shared vdd ring. To keep the match that the rows give, place the pair as follows:

- Place the pair as drawn, as one block from its GDS and its LEF. Do not rotate or mirror one channel
  relative to the other, and do not replace the pair with two separately placed plevo macros.
- Bring the mixer's I and Q outputs in on the left edge, with routes of equal length to the two channels'
  inputs. Because Q is mirrored, its inputs and outputs lie in the opposite order to those of I, as the
  pin table below shows. A longer route loads one channel with more capacitance and moves its phase near
  the band edge.
- Feed vcmref from one reference buffer. The testbenches feed it through 1 kOhm, the output resistance of
  such a buffer, and the isolation rows are judged there. A buffer of higher output resistance couples an
  overload of one channel more strongly into the other.
- Drive rsel from one pin. It drives the range buffers of both channels, so its edge is slower than that
  of a single channel, and the pair's toggle rows are judged on that edge.
- rsel (Metal2) and vcmref (Metal5) leave the right edge at the centre line, so both channels see the
  same length to each. Connect them there, each on its own metal.
- Connect vdd and vss where the pair's LEF places their pins. The vdd ring is shared by both channels, and
  the pair has one vdd pin and one vss pin for both.

The size, checks and pins of the pair below come from its own sign-off run, and the rows from the runs
named in each row.

<!-- BEGIN generated: pair -->

The macro plevo_iq is 272 um wide and 424 um high (115328 um2). DRC: no violation. LVS: 144 devices and 14 ports match. LEF: 0 pieces of metal under no PIN or OBS, 14 pins, 272 by 424 um.

| Pin | Direction | Layer | x (um) | y (um) | Edge |
|---|---|---|---|---|---|
| inp_i | input | Metal3 | 0.50 | 144.50 | left |
| inn_i | input | Metal3 | 0.50 | 182.50 | left |
| outp_i | output | Metal3 | 271.50 | 171.50 | right |
| outn_i | output | Metal3 | 271.50 | 155.50 | right |
| inp_q | input | Metal3 | 0.50 | 279.50 | left |
| inn_q | input | Metal3 | 0.50 | 241.50 | left |
| outp_q | output | Metal3 | 271.50 | 252.50 | right |
| outn_q | output | Metal3 | 271.50 | 268.50 | right |
| rsel | input | Metal2 | 271.50 | 212.00 | right |
| iref_i | input | Metal3 | 0.50 | 12.61 | left |
| iref_q | input | Metal3 | 0.50 | 411.39 | left |
| vcmref | input | Metal5 | 271.50 | 212.00 | right |
| vdd | inout | Metal4 | 1.50 | 104.00 | left |
| vss | inout | Metal5 | 0.50 | 212.00 | left |

The pin positions are the centres of the pins' shapes in the macro's LEF, measured from the macro's lower left corner.

| Row | Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| iq_gain_high | I less Q transimpedance | high range, 100 kHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.05082 | - | 0.04406 | dB | -0.1 to 0.1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_gain_low | I less Q transimpedance | low range, 100 kHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.06356 | - | 0.05909 | dB | -0.1 to 0.1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_phase_high | I less Q transimpedance phase | high range, 1 MHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.3732 | - | 0.4288 | deg | -1 to 1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_phase_low | I less Q transimpedance phase | low range, 1 MHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.2792 | - | 0.304 | deg | -1 to 1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_phase_drawn | I less Q transimpedance phase, extracted pair | 1 MHz, the larger of the two ranges with its sign | 6.28e-7 | 8.43e-7 | 1.19e-6 | deg | -0.2 to 0.2 | extracted plevo_iq | plevo_iq on commit 1ddffa6 | met |
| iq_settle_up_i | Settling error of I 5 us after a range change | low to high, 4 uA DC input | 1.65e-7 | 1.65e-7 | 3.39e-4 | % | at most 1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_settle_down_i | Settling error of I 5 us after a range change | high to low, 4 uA DC input | 0.001773 | 0.001954 | 0.01151 | % | at most 1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_settle_up_q | Settling error of Q 5 us after a range change | low to high, 4 uA DC input | 8.93e-8 | 2.49e-7 | 3.39e-4 | % | at most 1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_settle_down_q | Settling error of Q 5 us after a range change | high to low, 4 uA DC input | 0.001772 | 0.001954 | 0.01151 | % | at most 1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_vce_toggle | Largest npn collector-emitter voltage of either channel | both range changes, 4 uA DC input | 0.4277 | 0.6989 | 0.9761 | V | at most 1.5 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_isolation_high | Change of the Q output while I is overloaded | high range, 4 uA DC into Q, 96 uA pulse into I | 0.003899 | 0.01174 | 0.02797 | % | at most 1 | extracted leaves | plevo on commit 1ddffa6 | met |
| iq_isolation_low | Change of the Q output while I is overloaded | low range, 4 uA DC into Q, 960 uA pulse into I | 0.09675 | 0.3926 | 0.3926 | % | at most 1 | extracted leaves | plevo on commit 1ddffa6 | met |

The mismatch rows run 30 fixed-seed samples of the pair at each of their corners, and each is judged on the interval from its mean less 3 sigma to its mean plus 3 sigma, which must lie within the limit. Min and max above are the outer edges of those intervals over the corners. The run records only the two edges of each interval, so the mean and 3 sigma below are its centre and half its width.

| Row | Corner | Mean | 3 sigma | Interval | Unit | Limit |
|---|---|---|---|---|---|---|
| iq_gain_high | tt | -0.003382 | 0.04735 | -0.05073 to 0.04396 | dB | -0.1 to 0.1 |
| iq_gain_high | ss_cold | -0.003382 | 0.04737 | -0.05075 to 0.04399 | dB | -0.1 to 0.1 |
| iq_gain_high | ss_hot | -0.003383 | 0.04744 | -0.05082 to 0.04406 | dB | -0.1 to 0.1 |
| iq_gain_low | tt | -0.00239 | 0.05801 | -0.0604 to 0.05562 | dB | -0.1 to 0.1 |
| iq_gain_low | ss_cold | -0.002232 | 0.06133 | -0.06356 to 0.05909 | dB | -0.1 to 0.1 |
| iq_gain_low | ss_hot | -0.002405 | 0.05816 | -0.06057 to 0.05576 | dB | -0.1 to 0.1 |
| iq_phase_high | tt | 0.02379 | 0.3424 | -0.3186 to 0.3662 | deg | -1 to 1 |
| iq_phase_high | ss_cold | 0.02542 | 0.354 | -0.3286 to 0.3795 | deg | -1 to 1 |
| iq_phase_high | ss_hot | 0.02782 | 0.401 | -0.3732 to 0.4288 | deg | -1 to 1 |
| iq_phase_low | tt | 0.01096 | 0.2489 | -0.2379 to 0.2598 | deg | -1 to 1 |
| iq_phase_low | ss_cold | 0.01093 | 0.243 | -0.232 to 0.2539 | deg | -1 to 1 |
| iq_phase_low | ss_hot | 0.01241 | 0.2916 | -0.2792 to 0.304 | deg | -1 to 1 |

<!-- END generated: pair -->

![Layout of the I/Q pair plevo_iq](layout_plevo_iq.png)

*Layout of the I/Q pair plevo_iq*

## Plots

<!-- BEGIN generated: plots -->

![Differential transimpedance of each range at tt, ss_hot, ff_cold (ac bench)](plots/transimpedance.png)

*Differential transimpedance of each range at tt, ss_hot, ff_cold (ac bench), from the plevo run on commit 1ddffa6.*

![Input-referred current noise of each range at tt, ss_hot, ff_cold, source resistance noiseless (noise bench)](plots/noise.png)

*Input-referred current noise of each range at tt, ss_hot, ff_cold, source resistance noiseless (noise bench), from the plevo run on commit 1ddffa6.*

![Range change with a 4 uA DC input, low to high at 10 us and back at 20 us, at tt (toggle bench)](plots/toggle.png)

*Range change with a 4 uA DC input, low to high at 10 us and back at 20 us, at tt (toggle bench), from the plevo run on commit 1ddffa6.*

![Every start-up sequence with a 4 uA DC input at tt, the supply ramped over the first 10 us (startup bench)](plots/startup.png)

*Every start-up sequence with a 4 uA DC input at tt, the supply ramped over the first 10 us (startup bench), from the plevo run on commit 1ddffa6.*

<!-- END generated: plots -->

## Behavioural model

A Verilog-A model of the channel (model/plevo.va, module plevo_va) can stand in for the transistors in
your system simulations, where a transistor-level run would be too long. Compile it with `make model`,
which runs OpenVAF and writes build/model/plevo.osdi, load that file in ngspice with an `osdi` line in
your .spiceinit, and place it with the same ports as the transistor cell:

    .model plevo_card plevo_va rf=24.99k cf=1.21p rlo=2.78k
    nplevo inp inn outp outn rsel iref vcmref vdd vss plevo_card

The model contains a two-pole op-amp with input capacitance and output resistance, both feedback networks
with a smooth switch on rsel, the output common mode held at vcmref, input voltage and current noise with
white and 1/f parts, the feedback resistors' thermal noise, output limits short of the rails with the
sink current of each range, the input clamp, and the supply current of each range. Its defaults are the typical fit. The model
testbench fits the parameters from block simulations at each corner (the op-amp core open loop and the
feedback network of each range) and compares the model's transimpedance at 100 kHz with that of the
transistor channel, which rows model_high and model_low hold.

The model has no offset, mismatch, start-up behaviour or charge injection from the range switch. Its
output limits are set so that its clipping currents at tt match the clipping testbench's, and they are
the same at every corner. Above a few MHz it is approximate. The long records in doc/records/ compare its
noise with the transistors' and give its bandwidth at each corner, while the transistor bandwidths are
rows bw_high and bw_low. The parameters of each corner in the sign-off
run are given below.

<!-- BEGIN generated: model -->

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_vdd_1.98 |
|---|---|---|---|---|---|---|---|
| Op-amp open-loop gain (a0) | V/V | 157864 | 182783 | 107296 | 192099 | 6852 | 220561 |
| Op-amp first pole (fp1) | kHz | 0.09069 | 0.08348 | 0.1013 | 0.09801 | 1.94 | 0.06937 |
| Op-amp second pole (fp2) | MHz | 332 | 355.2 | 272.8 | 390.4 | 270.3 | 368.2 |
| Op-amp input capacitance (cin) | pF | 0.1317 | 0.1419 | 0.1378 | 0.1245 | 0.1254 | 0.1328 |
| Op-amp output resistance (rout) | Ohm | 659.2 | 609.3 | 760.1 | 581.4 | 728.4 | 606.1 |
| Feedback resistor of each side (rf) | kOhm | 25 | 27.29 | 27.76 | 22.38 | 22.76 | 27.29 |
| Feedback capacitor of each side (cf) | pF | 1.225 | 1.345 | 1.347 | 1.104 | 1.106 | 1.345 |
| Low-range branch with its switch on (rlo) | kOhm | 2.781 | 3.061 | 3.11 | 2.465 | 2.516 | 3.06 |
| Low-range branch capacitance (clo) | fF | -33.8 | -34.75 | -36.01 | -31.93 | -33.34 | -34.8 |
| Input voltage noise, white (en) | nV/rtHz | 7.71 | 6.433 | 9.308 | 6.441 | 9.499 | 6.438 |
| Input voltage noise, 1/f corner (en_corner) | Hz | 1672 | 1475 | 1669 | 1680 | 1797 | 1484 |
| Input voltage noise, slope of the 1/f part in power (en_exponent) |  | 1.12 | 1.12 | 1.12 | 1.12 | 1.13 | 1.12 |
| Input current noise, white (in) | pA/rtHz | 0.0652 | 0.07232 | 0.1007 | 0.04484 | 0.06661 | 0.07224 |
| Input current noise, 1/f corner (in_corner) | Hz | 8328 | 9174 | 16925 | 2875 | 4582 | 9173 |
| Input current noise, slope of the 1/f part in power (in_exponent) |  | 1 | 1 | 1 | 1.01 | 1.01 | 1 |
| Supply current (idd) | uA | 355.3 | 360.7 | 342.6 | 371.8 | 351.5 | 361.1 |
| iref pin resistance at 10 uA (riref) | kOhm | 68.63 | 76.95 | 68.45 | 67.1 | 58.75 | 76.95 |
| Model less transistors, 100 kHz, high range (zt_high_delta) | dB | 1.21e-4 | 1.62e-4 | 2.71e-4 | 7.15e-5 | 0.003823 | 1.41e-4 |
| Model less transistors, 100 kHz, low range (zt_low_delta) | dB | -1.01e-4 | -0.004574 | 0.006322 | -0.003451 | 0.02134 | -0.001225 |

<!-- END generated: model -->

## Regenerating the tables and plots

`make datasheet` regenerates every table and plot of this datasheet from the last sign-off run. It runs no
simulation, so you must first run the sign-off of all four configurations (`make signoff`). It reads
build/signoff/plevo, build/signoff/plevo_core, build/signoff/plevo_macro and build/signoff/plevo_iq, and
the LEFs of the channel's macro and the pair, rewrites only the generated sections between their
marker comments, and writes the plots into doc/plots. It fails, naming what is missing, when a run, file,
report section or printed figure is absent, and when the runs' inputs differ from the working tree. For a
development draft from older runs, call `python3 doc/datasheet.py --draft`, which marks every table and
plot as a draft.
