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
| en | input | CMOS, vss or vdd | High turns the channel on, low powers it down (Power-down). |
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
| Range and enable pin drive | through 1 kOhm, with 1 ns edges |

The tables below hold at five corners: tt, and slow and fast silicon, each cold and hot, at the lowest and
highest supply. The short benches of every block also ran at six crossed corners:

- slow silicon cold at 1.98 V;
- fast silicon hot at 1.62 V;
- the resistors and capacitors at the corner opposite to the transistors, cold and hot.

Every row was met there, with the least phase margin 70.0 deg and the least high-range bandwidth 2.76 MHz.
The crossed-corner record in doc/records gives every figure and names the run that made it. That record
was made on the channel before power-down was added, and the power-down and wake-up testbenches have not
run at the crossed corners.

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
of the I/Q pair, whose names begin with iq_, are given in the I/Q pair section, the overload rows, whose
names begin with overload_, in the Overload section, and the power-down and wake-up rows, the pair's and the
model's included, in the Power-down section.

<!-- BEGIN generated: run -->

The tables and plots of this datasheet come from the sign-off runs of the configurations plevo (written on 2026-12-21, verdict SIGNOFF PASS), plevo_core (written on 2026-12-21, verdict SIGNOFF PASS), plevo_macro (written on 2026-12-21, verdict SIGNOFF PASS) and plevo_iq (written on 2026-12-21, verdict SIGNOFF PASS), on commit fc7f345.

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
| noise_1k | Input-referred current noise | high range, 1 kHz, noiseless source resistance | 0.6971 | 0.8308 | 1.014 | pA/rtHz | at most 2 | extracted leaves | met |
| zt_high | Transimpedance error against 50 kOhm | high range, 100 kHz | -0.9637 | -0.00428 | 0.9034 | dB | -1.5 to 1.5 | extracted leaves | met |
| zt_low | Transimpedance error against 5 kOhm | low range, 100 kHz | -1.027 | 0.01004 | 0.9684 | dB | -1.5 to 1.5 | extracted leaves | met |
| zt_low_ss_high_supply | Transimpedance error against 5 kOhm | low range, 100 kHz, ss_cold at vdd 1.98 V | 0.8336 | - | 0.8336 | dB | -1.5 to 1.5 | extracted leaves | met |
| bw_high | -3 dB bandwidth | high range | 2.994 | 4.008 | 5.406 | MHz | at least 2 | extracted leaves | met |
| bw_low | -3 dB bandwidth | low range | 10.45 | 13.91 | 18.67 | MHz | at least 2 | extracted leaves | met |
| pm_dm_high | Differential loop phase margin | high range | 75.23 | 79.93 | 83.95 | deg | at least 55 | extracted leaves | met |
| pm_dm_low | Differential loop phase margin | low range | 77.41 | 79.52 | 81.74 | deg | at least 55 | extracted leaves | met |
| pm_cm_high | Common-mode loop phase margin | high range | 73.09 | 74.99 | 77.66 | deg | at least 55 | extracted leaves | met |
| pm_cm_low | Common-mode loop phase margin | low range | 76.37 | 77.43 | 79.34 | deg | at least 55 | extracted leaves | met |
| settle_up | Settling error 5 us after a range change | low to high, 4 uA DC input | 4.39e-9 | 7.68e-8 | 1.10e-7 | % | at most 1 | extracted leaves | met |
| settle_down | Settling error 5 us after a range change | high to low, 4 uA DC input | 2.85e-9 | 4.39e-8 | 6.01e-7 | % | at most 1 | extracted leaves | met |
| mc_yield | Samples meeting the transimpedance and bandwidth rows | mismatch, 30 samples at ss_cold and ss_hot | 30 | - | 30 | of 30 | at least 29 | extracted leaves | met |
| idd | Supply current | high range, 4 uA DC input, tt only | 0.166 | 0.166 | 0.166 | mA | at most 1.2 | extracted leaves | met |
| idd_quiescent_tt | Supply current | high range, 4 uA DC input, tt only | 0.166 | 0.166 | 0.166 | mA | at most 0.25 | extracted leaves | met |
| idd_quiescent | Supply current | high range, 4 uA DC input, every corner at vdd 1.8 V | 0.1617 | 0.166 | 0.1719 | mA | at most 0.35 | extracted leaves | met |
| idd_low_range | Supply current | low range, 4 uA DC input, tt only | 0.6655 | 0.6655 | 0.6655 | mA | at most 0.8 | extracted leaves | met |
| psrr_high | Differential output per volt of vdd | high range, 10 Hz, 4 uA DC input | -115.9 | -115.3 | -76.51 | dB | at most -60 | extracted leaves | met |
| psrr_low | Differential output per volt of vdd | low range, 10 Hz, 4 uA DC input | -98.14 | -90.75 | -65.74 | dB | at most -60 | extracted leaves | met |
| vce_startup | Largest npn collector-emitter voltage | every start-up sequence | 0.9443 | 1.222 | 1.391 | V | at most 1.5 | extracted leaves | met |
| vce_toggle | Largest npn collector-emitter voltage | both range changes, 4 uA DC input | 0.5126 | 0.77 | 1.034 | V | at most 1.5 | extracted leaves | met |
| tail_saturation | Input-pair tail margin to saturation | bases at 1.1 V | 230.8 | 288.5 | 360.5 | mV | at least 0 | extracted leaves | met |
| clamp_rest | Collector clamp current at rest | either range, the larger of the two clamps | 1.02e-6 | 6.19e-5 | 2.172 | nA | at most 10 | extracted leaves | met |
| startup_vod | Output error 20 us after valid references | 4 uA DC input | 1.25e-6 | 1.25e-6 | 1.55e-5 | % | at most 1 | extracted leaves | met |
| startup_vocm | Output common-mode error against vcmref | 20 us after valid references | 0.6889 | 0.6889 | 4.942 | mV | at most 25 | extracted leaves | met |
| function_high_tt | Gain error of a 20 kHz tone | high range, 0.8 Vpp output, tt only | -0.002097 | -0.002097 | -0.002097 | dB | -0.5 to 0.5 | extracted leaves | met |
| function_low_tt | Gain error of a 20 kHz tone | low range, 0.8 Vpp output, tt only | 0.01013 | 0.01013 | 0.01013 | dB | -0.5 to 0.5 | extracted leaves | met |
| function_high | Gain error of a 20 kHz tone | high range, 0.8 Vpp output | -0.9626 | -0.002097 | 0.9076 | dB | -1.5 to 1.5 | extracted leaves | met |
| function_low | Gain error of a 20 kHz tone | low range, 0.8 Vpp output | -1.027 | 0.01013 | 0.9687 | dB | -1.5 to 1.5 | extracted leaves | met |
| model_high | Model less transistors, transimpedance | high range, 100 kHz | 1.00e-4 | 1.73e-4 | 6.75e-4 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| model_low | Model less transistors, transimpedance | low range, 100 kHz | -0.004581 | -9.88e-5 | 0.006616 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| model_high_ss_high_supply | Model less transistors, transimpedance | high range, 100 kHz, ss_cold at vdd 1.98 V | 7.21e-5 | - | 7.21e-5 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| model_low_ss_high_supply | Model less transistors, transimpedance | low range, 100 kHz, ss_cold at vdd 1.98 V | -0.001225 | - | -0.001225 | dB | -0.3 to 0.3 | model less extracted leaves | met |
| offset_3sigma | Untrimmed differential output offset | high range, zero input, 30 samples at tt, mean and 3 sigma | -7.247 | - | 7.949 | mV | -10 to 10 | extracted leaves | met (stretch) |
| thd_high | Total harmonic distortion | high range, 0.8 Vpp output, 20 kHz | -122.2 | -116.9 | -106.2 | dB | at most -50 | extracted leaves | met (stretch) |
| phase_high_sigma | Spread of the transimpedance phase at 1 MHz | high range, one channel, mismatch, 30 samples at ss_cold and ss_hot | 0.1127 | - | 0.1301 | deg | at most 0.236 | extracted leaves | met (stretch) |
| phase_low_sigma | Spread of the transimpedance phase at 1 MHz | low range, one channel, mismatch, 30 samples at ss_cold and ss_hot | 0.06343 | - | 0.07488 | deg | at most 0.236 | extracted leaves | met (stretch) |
| zt_low_sigma | Spread of the transimpedance at 100 kHz | low range, one channel, mismatch, 30 samples at ss_cold and ss_hot | 0.01158 | - | 0.01189 | dB | at most 0.0236 | extracted leaves | met (stretch) |
| flat_pm_dm_high | Differential loop phase margin, loop broken in the flat netlist | high range | 75.41 | 80.11 | 84.12 | deg | at least 55 | extracted leaves | met |
| flat_pm_dm_low | Differential loop phase margin, loop broken in the flat netlist | low range | 77.62 | 79.73 | 81.96 | deg | at least 55 | extracted leaves | met |
| flat_pm_cm_high | Common-mode loop phase margin, loop broken in the flat netlist | high range | 73.4 | 75.29 | 77.95 | deg | at least 55 | extracted leaves | met |
| flat_pm_cm_low | Common-mode loop phase margin, loop broken in the flat netlist | low range | 77.69 | 78.81 | 81.35 | deg | at least 55 | extracted leaves | met |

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
| high | 50 kOhm | 0.8 Vpp | 8 | 31.18 | 20.5 at ss_hot | 2.56 |
| low | 5 kOhm | 0.8 Vpp | 80 | 287.9 | 179.9 at ss_hot | 2.25 |

The clipping currents are the figures clip_high_ua and clip_low_ua of the clip bench at tt, ss_cold, ss_hot, ff_cold, ff_hot and ss_cold_vdd_1.98.

| Row | Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| overload_hold_high | Least output over the output at full scale | high range, 8 to 64 uA DC input | 1 | 1 | 1 | V/V | at least 0.9 | extracted leaves | met |
| overload_hold_low | Least output over the output at full scale | low range, 80 to 640 uA DC input | 1 | 1 | 1 | V/V | at least 0.9 | extracted leaves | met |
| overload_recover_high | Recovery to within 4 mV of the final output | high range, after the 30 us pulse from 4 to 64 uA | 0.5482 | 0.5623 | 0.6417 | us | at most 2 | extracted leaves | met |
| overload_recover_low | Recovery to within 4 mV of the final output | low range, after the 30 us pulse from 40 to 640 uA | 0.1959 | 0.2906 | 0.3805 | us | at most 2 | extracted leaves | met |
| overload_sign_high | Differential output in overload | high range, end of the 5 us pulse to 96 uA | 1.406 | 1.509 | 1.509 | V | at least 0.4 | extracted leaves | met |
| overload_vce_high | Largest npn collector-emitter voltage | high range, DC sweep and both pulses | 0.7968 | 1.179 | 1.407 | V | at most 1.5 | extracted leaves | met |
| overload_vce_low | Largest npn collector-emitter voltage | low range, DC sweep and both pulses | 1.099 | 1.292 | 1.393 | V | at most 1.5 | extracted leaves | met |
| overload_vce_high_ss_high_supply | Largest npn collector-emitter voltage | high range, DC sweep and both pulses, ss_cold at vdd 1.98 V | 1.474 | - | 1.474 | V | at most 1.5 | extracted leaves | met |
| overload_vce_low_ss_high_supply | Largest npn collector-emitter voltage | low range, DC sweep and both pulses, ss_cold at vdd 1.98 V | 1.449 | - | 1.449 | V | at most 1.5 | extracted leaves | met |
| overload_veb_high | Largest reverse emitter-base voltage of the input pair | high range, DC sweep and 5 us pulse | 0.06692 | 0.08214 | 0.09968 | V | at most 0.5 | extracted leaves | met |
| overload_veb_low | Largest reverse emitter-base voltage of the input pair | low range, DC sweep and 5 us pulse | 0.06784 | 0.1328 | 0.1763 | V | at most 0.5 | extracted leaves | met |

| Beyond clipping, at tt (least to greatest over the corners) | High range | Low range |
|---|---|---|
| Output at twice the clipping current, DC (V) | 1.624 (1.224 to 1.886) | 0.7409 (0.5862 to 0.967) |
| Output at the end of the 5 us pulse (V) | 1.509 (1.406 to 1.668) | 0.7537 (0.6014 to 0.9349) |
| 5 us pulse over the clipping current | 3.079 (2.182 to 4.683) | 1.667 (1.559 to 2.668) |
| Recovery after the 5 us pulse (us) | 0.5737 (0.4842 to 0.7211) | 0.301 (0.2034 to 0.3915) |

The figures beyond clipping are vod_twice_high, vod_pulse_high, overdrive_high and recovery_high_us of the clip bench, and the same figures of the low range, at the same corners.

<!-- END generated: clipping -->

## Power-down

Drive en to vdd to turn the channel on and to vss to power it down. Two inverters in the bias cell buffer
the pin. With en low, a transmission gate in series with the iref pin opens and an NMOS holds the bias
line at vss, so every mirrored current stops. A PMOS switch in series with the source of each output
device opens, and the input stage's weak pull-downs turn off. The outputs are then no longer driven, and
each rests at its input's potential through the feedback network, which is about vcmref with no input
current.

Because the iref pin opens, en low draws no current from the reference, and the reference upstream stops.
It must be a current source whose compliance ends below vdd, such as the PMOS current source on vdd that
feeds iref in the testbenches. That source's current is counted in the supply current asleep (row
pd_idd). Rows pd_input_current and pd_vcmref_current give the larger current into either input pin and the
current into vcmref while the channel is asleep.

When en rises the bias returns and the channel settles to its output within a microsecond. The wake
testbench holds the channel asleep with a 4 uA DC input and raises en through 1 kOhm with a 1 ns edge, in
each range. It gives the time until the output stays within 1 % of its final value, and the output error
20 us after en rises, which rows wake_settle_high and wake_settle_low judge. Row wake_vce gives the
largest npn collector-emitter voltage through every wake-up. Both channels of plevo_iq share en, and rows
iq_wake_settle_i and iq_wake_settle_q give each channel's error 20 us after en rises in the worse range,
and iq_wake_vce the largest npn collector-emitter voltage of either channel.

en and rsel are independent pins. You can set rsel before en rises, or change it at any time from 1 us
after en rises. The wake testbench's third channel wakes in the low range and is switched to the high
range 1 us after en rises (row wake_settle_toggled), and its time to 1 % is counted from en rising. No
figure here covers a range change in the first microsecond after en rises. Rows model_wake_high and
model_wake_low compare the Verilog-A model's wake-up with the transistors' (Behavioural model).

The tables below come from the powerdown and wake testbenches of the channel's sign-off run, and the plot of
a wake-up is in the Plots section.

<!-- BEGIN generated: powerdown -->

| Corner | Supply current (nA) | Larger input-pin current (nA) | vcmref current (nA) |
|---|---|---|---|
| tt | 0.01958 | 0.005512 | 0.01102 |
| ss_cold | 9.88e-5 | 0.00769 | 0.01538 |
| ss_hot | 0.5299 | 0.02656 | 0.05306 |
| ff_cold | 1.084 | 0.1532 | 0.3091 |
| ff_hot | 4.128 | 0.5796 | 1.159 |

These are pd_idd, pd_input_current and pd_vcmref_current of the powerdown bench at tt, ss_cold, ss_hot, ff_cold and ff_hot.

| Corner | Time to 1 %, high range (us) | Time to 1 %, low range (us) | Time to 1 %, rsel raised 1 us after en (us) | Error at 20 us, high range (%) | Error at 20 us, low range (%) | Error at 20 us, rsel raised (%) |
|---|---|---|---|---|---|---|
| tt | 0.2534 | 0.3443 | 1.181 | 8.71e-8 | 4.20e-9 | 1.24e-7 |
| ss_cold | 0.3357 | 0.4092 | 1.213 | 8.70e-8 | 2.08e-7 | 1.97e-8 |
| ss_hot | 0.3474 | 0.4381 | 1.237 | 2.60e-8 | 7.46e-8 | 3.50e-8 |
| ff_cold | 0.237 | 0.4399 | 1.124 | 6.42e-8 | 3.27e-7 | 1.27e-7 |
| ff_hot | 0.1282 | 0.2915 | 1.131 | 8.45e-9 | 3.73e-7 | 1.06e-8 |

These are t_settle_high, t_settle_low, t_settle_toggled, err_high, err_low and err_toggled of the wake bench at tt, ss_cold, ss_hot, ff_cold and ff_hot.

| Row | Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| pd_idd | Supply current with en low | settled, the reference's current source included | 9.88e-8 | 1.96e-5 | 0.004128 | uA | at most 1 | extracted leaves | met |
| pd_input_current | Current into either input with en low | settled | 0.005512 | 0.005512 | 0.5796 | nA | at most 20 | extracted leaves | met |
| pd_vcmref_current | Current into vcmref with en low | settled | 0.01102 | 0.01102 | 1.159 | nA | at most 20 | extracted leaves | met |
| wake_settle_high | Settling error 20 us after en rises | high range, 4 uA DC input | 8.45e-9 | 8.71e-8 | 8.71e-8 | % | at most 1 | extracted leaves | met |
| wake_settle_low | Settling error 20 us after en rises | low range, 4 uA DC input | 4.20e-9 | 4.20e-9 | 3.73e-7 | % | at most 1 | extracted leaves | met |
| wake_settle_toggled | Settling error 20 us after en rises | low to high range 1 us after en, 4 uA DC input | 1.06e-8 | 1.24e-7 | 1.27e-7 | % | at most 1 | extracted leaves | met |
| wake_vce | Largest npn collector-emitter voltage | every wake-up, 4 uA DC input | 0.4867 | 0.7299 | 0.983 | V | at most 1.5 | extracted leaves | met |
| iq_wake_settle_i | Settling error of I 20 us after en rises | the worse range, 4 uA DC input | 0.001658 | 0.002052 | 0.01146 | % | at most 1 | extracted leaves | met |
| iq_wake_settle_q | Settling error of Q 20 us after en rises | the worse range, 4 uA DC input | 0.001658 | 0.002052 | 0.01146 | % | at most 1 | extracted leaves | met |
| iq_wake_vce | Largest npn collector-emitter voltage of either channel | asleep and waking, 4 uA DC input | 0.485 | 0.73 | 0.9837 | V | at most 1.5 | extracted leaves | met |
| model_wake_high | Model less transistors, time to 1 % after en rises | high range, 4 uA DC input | 0.005588 | 0.005588 | 0.04794 | us | -2 to 2 | model less extracted leaves | met |
| model_wake_low | Model less transistors, time to 1 % after en rises | low range, 4 uA DC input | -0.05487 | -0.007569 | -0.004412 | us | -2 to 2 | model less extracted leaves | met |

<!-- END generated: powerdown -->

## Drawn leaves

Every leaf is drawn in Magic. plevo_input_stage places the 16 npn13G2 units in a 4 by 4 common-centroid
array, with the loads and their degeneration resistors interdigitated. plevo_second_stage is
mirror-symmetric about its centre line, with each Miller capacitor beside its own side and each
power-down switch in the outer top corner of its own output device's side. plevo_feedback
interleaves the segments of Rf1 and Rf2, and those of Rlo1 and Rlo2, between dummy strips, with each Cf
beside its own Rf and each range switch in its own n-well by its input. plevo_cmfb interleaves its sense
and load resistors between dummies and draws its error pair as a common centroid. plevo_bias draws the
master in the tail's 20 um fingers between dummies, with the en buffer, the iref switch and the nb
pull-down in two columns beside it. The areas below are the bounding boxes of the cells,
from the sign-off run of the drawn leaves, which also requires zero DRC errors and an LVS match on each
cell.

<!-- BEGIN generated: core -->

| Cell | Area (um2) | DRC | LVS |
|---|---|---|---|
| plevo_bias | 916 | no violation | 9 devices and 7 ports match |
| plevo_input_stage | 9012 | no violation | 27 devices and 10 ports match |
| plevo_second_stage | 13909 | no violation | 18 devices and 9 ports match |
| plevo_cmfb | 2657 | no violation | 11 devices and 7 ports match |
| plevo_feedback | 21000 | no violation | 24 devices and 7 ports match |

The drawn leaves take 47494 um2 in all.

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

The macro plevo is 293 um wide and 238 um high (69734 um2). DRC: no violation. LVS: 89 devices and 10 ports match. LEF: 0 pieces of metal under no PIN or OBS, 10 pins, 293 by 238 um.

| Pin | Direction | Layer | x (um) | y (um) | Edge |
|---|---|---|---|---|---|
| inp | input | Metal3 | 0.50 | 168.00 | left |
| inn | input | Metal3 | 0.50 | 206.00 | left |
| outp | output | Metal3 | 292.50 | 195.00 | right |
| outn | output | Metal3 | 292.50 | 179.00 | right |
| rsel | input | Metal2 | 180.00 | 237.50 | top |
| en | input | Metal2 | 8.50 | 237.50 | top |
| iref | input | Metal3 | 0.50 | 12.61 | left |
| vcmref | input | Metal3 | 126.69 | 0.50 | bottom |
| vdd | inout | Metal4 | 1.50 | 104.00 | left |
| vss | inout | Metal5 | 0.50 | 84.00 | left |

The pin positions are the centres of the pins' shapes in the macro's LEF, measured from the macro's lower left corner. The rows below are simulated on the macro extracted flat, so the top-level wiring counts.

| Row | Min | Typ | Max | Unit | Limit | Status |
|---|---|---|---|---|---|---|
| macro_noise_1k | 0.6971 | 0.8308 | 1.014 | pA/rtHz | at most 2 | met |
| macro_zt_high | -0.9637 | -0.00425 | 0.9035 | dB | -1.5 to 1.5 | met |
| macro_zt_low | -1.027 | 0.01004 | 0.9685 | dB | -1.5 to 1.5 | met |
| macro_bw_high | 3.005 | 4.025 | 5.431 | MHz | at least 2 | met |
| macro_bw_low | 10.5 | 13.98 | 18.76 | MHz | at least 2 | met |
| macro_pm_dm_high | 75 | 79.72 | 83.76 | deg | at least 55 | met |
| macro_pm_dm_low | 77.28 | 79.39 | 81.61 | deg | at least 55 | met |
| macro_pm_cm_high | 72.97 | 74.89 | 77.59 | deg | at least 55 | met |
| macro_pm_cm_low | 77.27 | 78.42 | 81 | deg | at least 55 | met |
| macro_settle_up | 4.10e-9 | 4.10e-9 | 1.77e-7 | % | at most 1 | met |
| macro_settle_down | 1.33e-7 | 2.13e-7 | 3.19e-7 | % | at most 1 | met |
| macro_idd | 0.166 | 0.166 | 0.166 | mA | at most 1.2 | met |
| macro_vce_toggle | 0.5126 | 0.77 | 1.034 | V | at most 1.5 | met |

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
| en | input | Power-down of both channels, as en of plevo |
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

The macro plevo_iq is 293 um wide and 473 um high (138589 um2). DRC: no violation. LVS: 178 devices and 15 ports match. LEF: 0 pieces of metal under no PIN or OBS, 15 pins, 293 by 473 um.

| Pin | Direction | Layer | x (um) | y (um) | Edge |
|---|---|---|---|---|---|
| inp_i | input | Metal3 | 0.50 | 168.00 | left |
| inn_i | input | Metal3 | 0.50 | 206.00 | left |
| outp_i | output | Metal3 | 292.50 | 195.00 | right |
| outn_i | output | Metal3 | 292.50 | 179.00 | right |
| inp_q | input | Metal3 | 0.50 | 305.00 | left |
| inn_q | input | Metal3 | 0.50 | 267.00 | left |
| outp_q | output | Metal3 | 292.50 | 278.00 | right |
| outn_q | output | Metal3 | 292.50 | 294.00 | right |
| rsel | input | Metal2 | 292.50 | 236.50 | right |
| en | input | Metal2 | 0.50 | 236.50 | left |
| iref_i | input | Metal3 | 0.50 | 12.61 | left |
| iref_q | input | Metal3 | 0.50 | 460.39 | left |
| vcmref | input | Metal5 | 292.50 | 236.50 | right |
| vdd | inout | Metal4 | 1.50 | 104.00 | left |
| vss | inout | Metal5 | 0.50 | 236.50 | left |

The pin positions are the centres of the pins' shapes in the macro's LEF, measured from the macro's lower left corner.

| Row | Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| iq_gain_high | I less Q transimpedance | high range, 100 kHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.05588 | - | 0.05978 | dB | -0.1 to 0.1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_gain_low | I less Q transimpedance | low range, 100 kHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.05476 | - | 0.05643 | dB | -0.1 to 0.1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_phase_high | I less Q transimpedance phase | high range, 1 MHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.6179 | - | 0.6449 | deg | -1 to 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_phase_low | I less Q transimpedance phase | low range, 1 MHz, mismatch, 30 samples at tt, ss_cold and ss_hot, mean and 3 sigma | -0.3377 | - | 0.3593 | deg | -1 to 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_phase_nominal | I less Q transimpedance phase, no mismatch | 1 MHz, the larger of the two ranges with its sign | -3.55e-10 | -2.72e-10 | 4.94e-10 | deg | -1 to 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_phase_drawn | I less Q transimpedance phase, extracted pair | 1 MHz, the larger of the two ranges with its sign | -4.02e-9 | -1.69e-9 | -5.90e-10 | deg | -0.2 to 0.2 | extracted plevo_iq | plevo_iq on commit fc7f345 | met |
| iq_settle_up_i | Settling error of I 5 us after a range change | low to high, 4 uA DC input | 6.52e-8 | 2.54e-7 | 9.23e-6 | % | at most 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_settle_down_i | Settling error of I 5 us after a range change | high to low, 4 uA DC input | 0.001698 | 0.002088 | 0.01171 | % | at most 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_settle_up_q | Settling error of Q 5 us after a range change | low to high, 4 uA DC input | 6.79e-8 | 3.30e-7 | 9.18e-6 | % | at most 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_settle_down_q | Settling error of Q 5 us after a range change | high to low, 4 uA DC input | 0.001698 | 0.002088 | 0.01171 | % | at most 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_vce_toggle | Largest npn collector-emitter voltage of either channel | both range changes, 4 uA DC input | 0.5319 | 0.7974 | 1.071 | V | at most 1.5 | extracted leaves | plevo on commit fc7f345 | met |
| iq_isolation_high | Change of the Q output while I is overloaded | high range, 4 uA DC into Q, 96 uA pulse into I | 0.02052 | 0.07344 | 0.1351 | % | at most 1 | extracted leaves | plevo on commit fc7f345 | met |
| iq_isolation_low | Change of the Q output while I is overloaded | low range, 4 uA DC into Q, 960 uA pulse into I | 0.1735 | 0.201 | 0.3525 | % | at most 1 | extracted leaves | plevo on commit fc7f345 | met |

The mismatch rows run 30 fixed-seed samples of the pair at each of their corners, and each is judged on the interval from its mean less 3 sigma to its mean plus 3 sigma, which must lie within the limit. Min and max above are the outer edges of those intervals over the corners. The run records only the two edges of each interval, so the mean and 3 sigma below are its centre and half its width.

| Row | Corner | Mean | 3 sigma | Interval | Unit | Limit |
|---|---|---|---|---|---|---|
| iq_gain_high | tt | 0.001942 | 0.05778 | -0.05584 to 0.05972 | dB | -0.1 to 0.1 |
| iq_gain_high | ss_cold | 0.001944 | 0.05779 | -0.05585 to 0.05973 | dB | -0.1 to 0.1 |
| iq_gain_high | ss_hot | 0.001947 | 0.05783 | -0.05588 to 0.05978 | dB | -0.1 to 0.1 |
| iq_gain_low | tt | 8.10e-4 | 0.05531 | -0.0545 to 0.05612 | dB | -0.1 to 0.1 |
| iq_gain_low | ss_cold | 8.36e-4 | 0.05559 | -0.05476 to 0.05643 | dB | -0.1 to 0.1 |
| iq_gain_low | ss_hot | 7.71e-4 | 0.05546 | -0.05469 to 0.05624 | dB | -0.1 to 0.1 |
| iq_phase_high | tt | 0.01177 | 0.5279 | -0.5162 to 0.5397 | deg | -1 to 1 |
| iq_phase_high | ss_cold | 0.01202 | 0.5476 | -0.5356 to 0.5597 | deg | -1 to 1 |
| iq_phase_high | ss_hot | 0.0135 | 0.6314 | -0.6179 to 0.6449 | deg | -1 to 1 |
| iq_phase_low | tt | 0.009364 | 0.2969 | -0.2876 to 0.3063 | deg | -1 to 1 |
| iq_phase_low | ss_cold | 0.009224 | 0.2948 | -0.2856 to 0.3041 | deg | -1 to 1 |
| iq_phase_low | ss_hot | 0.01082 | 0.3485 | -0.3377 to 0.3593 | deg | -1 to 1 |

<!-- END generated: pair -->

![Layout of the I/Q pair plevo_iq](layout_plevo_iq.png)

*Layout of the I/Q pair plevo_iq*

## Plots

<!-- BEGIN generated: plots -->

![Differential transimpedance of each range at tt, ss_hot, ff_cold (ac bench)](plots/transimpedance.png)

*Differential transimpedance of each range at tt, ss_hot, ff_cold (ac bench), from the plevo run on commit fc7f345.*

![Input-referred current noise of each range at tt, ss_hot, ff_cold, source resistance noiseless (noise bench)](plots/noise.png)

*Input-referred current noise of each range at tt, ss_hot, ff_cold, source resistance noiseless (noise bench), from the plevo run on commit fc7f345.*

![Range change with a 4 uA DC input, low to high at 10 us and back at 20 us, at tt (toggle bench)](plots/toggle.png)

*Range change with a 4 uA DC input, low to high at 10 us and back at 20 us, at tt (toggle bench), from the plevo run on commit fc7f345.*

![Every start-up sequence with a 4 uA DC input at tt, the supply ramped over the first 10 us (startup bench)](plots/startup.png)

*Every start-up sequence with a 4 uA DC input at tt, the supply ramped over the first 10 us (startup bench), from the plevo run on commit fc7f345.*

![Differential output over a DC sweep of the input current in each range at tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_cold_vdd_1.98, the span from full scale to 8 times full scale shaded (clip bench)](plots/overload.png)

*Differential output over a DC sweep of the input current in each range at tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_cold_vdd_1.98, the span from full scale to 8 times full scale shaded (clip bench), from the plevo run on commit fc7f345.*

![Wake-up with a 4 uA DC input at tt, in each range and once with rsel raised 1 us after en rises (wake bench)](plots/wake.png)

*Wake-up with a 4 uA DC input at tt, in each range and once with rsel raised 1 us after en rises (wake bench), from the plevo run on commit fc7f345.*

<!-- END generated: plots -->

## Behavioural model

A Verilog-A model of the channel (model/plevo.va, module plevo_va) can stand in for the transistors in
your system simulations, where a transistor-level run would be too long. Compile it with `make model`,
which runs OpenVAF and writes build/model/plevo.osdi, load that file in ngspice with an `osdi` line in
your .spiceinit, and place it with the same ports as the transistor cell:

    .model plevo_card plevo_va rf=24.99k cf=1.21p rlo=2.78k
    nplevo inp inn outp outn rsel en iref vcmref vdd vss plevo_card

The model contains a two-pole op-amp with input capacitance and output resistance, both feedback networks
with a smooth switch on rsel, the output common mode held at vcmref, input voltage and current noise with
white and 1/f parts, the feedback resistors' thermal noise, output limits short of the rails with the
sink current of each range, the input clamp, the supply current of each range, and power-down. Its
defaults are the typical fit. The model testbench fits the parameters from block simulations at each
corner (the op-amp core open loop and the feedback network of each range) and compares the model's
transimpedance at 100 kHz with that of the transistor channel, which rows model_high and model_low hold.

With en low the model's output drive, its iref load and all but its leakage supply current (idd_off) are
off, so each output rests at its input's potential through the feedback network. When en rises, its bias
returns with one time constant (tau_wake). The model testbench takes idd_off from the transistor channel
asleep, and searches tau_wake until the model's time to 1 % after en rises, averaged over both ranges,
meets the transistors'. Rows model_wake_high and model_wake_low give the difference in each range. The
model's output starts to move as soon as en rises, while the transistors' output waits for their bias, so
the model gives the time to 1 % and not the shape of the wake-up.

The model has no offset, mismatch, start-up behaviour or charge injection from the range switch. Its
output limits are set so that its clipping currents at tt match the clipping testbench's, and they are
the same at every corner. Above a few MHz it is approximate. The long records in doc/records/ compare its
noise with the transistors' and give its bandwidth at each corner, while the transistor bandwidths are
rows bw_high and bw_low. The parameters of each corner in the sign-off
run are given below.

<!-- BEGIN generated: model -->

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_vdd_1.98 |
|---|---|---|---|---|---|---|---|
| Op-amp open-loop gain (a0) | V/V | 173553 | 232381 | 121633 | 213444 | 62528 | 264812 |
| Op-amp first pole (fp1) | kHz | 0.08249 | 0.06585 | 0.08952 | 0.08828 | 0.2137 | 0.05786 |
| Op-amp second pole (fp2) | MHz | 71.67 | 120.6 | 48.39 | 99.56 | 48.62 | 131.4 |
| Op-amp input capacitance (cin) | pF | 0.3218 | 0.3309 | 0.3346 | 0.3092 | 0.3098 | 0.3148 |
| Op-amp output resistance (rout) | Ohm | 1144 | 1053 | 1356 | 982.5 | 1277 | 1034 |
| Feedback resistor of each side (rf) | kOhm | 25 | 27.29 | 27.76 | 22.38 | 22.76 | 27.29 |
| Feedback capacitor of each side (cf) | pF | 1.225 | 1.345 | 1.347 | 1.104 | 1.106 | 1.345 |
| Low-range branch with its switch on (rlo) | kOhm | 2.781 | 3.061 | 3.11 | 2.465 | 2.516 | 3.06 |
| Low-range branch capacitance (clo) | fF | -33.8 | -34.75 | -36.01 | -31.93 | -33.34 | -34.8 |
| Input voltage noise, white (en_white) | nV/rtHz | 7.711 | 6.434 | 9.309 | 6.441 | 9.405 | 6.439 |
| Input voltage noise, 1/f corner (en_corner) | Hz | 1673 | 1475 | 1670 | 1680 | 1791 | 1484 |
| Input voltage noise, slope of the 1/f part in power (en_exponent) |  | 1.12 | 1.12 | 1.12 | 1.12 | 1.13 | 1.12 |
| Input current noise, white (in) | pA/rtHz | 0.06519 | 0.0723 | 0.1005 | 0.04484 | 0.06668 | 0.07223 |
| Input current noise, 1/f corner (in_corner) | Hz | 8326 | 9173 | 16961 | 2872 | 4560 | 9170 |
| Input current noise, slope of the 1/f part in power (in_exponent) |  | 1 | 1 | 1 | 1.01 | 1.01 | 1 |
| Supply current, high range (idd) | uA | 166 | 166.9 | 161.4 | 172.4 | 165.8 | 167.2 |
| Supply current, low range (idd_low) | uA | 665.6 | 673 | 644.4 | 694 | 661.1 | 673.4 |
| iref pin resistance at 10 uA (riref) | kOhm | 70.56 | 108.9 | 85.82 | 67.91 | 59.83 | 78.57 |
| Model less transistors, 100 kHz, high range (zt_high_delta) | dB | 1.73e-4 | 1.00e-4 | 3.67e-4 | 1.18e-4 | 6.75e-4 | 7.21e-5 |
| Model less transistors, 100 kHz, low range (zt_low_delta) | dB | -9.88e-5 | -0.004581 | 0.006616 | -0.003517 | 0.001818 | -0.001225 |
| Wake-up time constant (tau_wake) | ns | 186.4 | 289.3 | 208.6 | 321.4 | 91.58 | not run |
| Supply current with en low (idd_off) | nA | 0.01958 | 9.97e-5 | 0.5298 | 0.001456 | 4.128 | not run |
| Model less transistors, time to 1 % after en rises, high range (wake_t1_delta_high) | us | 0.005588 | 0.006593 | 0.0098 | 0.01145 | 0.04794 | not run |
| Model less transistors, time to 1 % after en rises, low range (wake_t1_delta_low) | us | -0.007569 | -0.006012 | -0.004412 | -0.01222 | -0.05487 | not run |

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
