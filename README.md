# Plevo

Plevo is the baseband receive channel of a wearable vital-sign radar on IHP SG13G2. It is a fully
differential transimpedance amplifier that turns the current output of a Gilbert-cell mixer into a
differential voltage for the ADC. The rsel pin selects 50 kOhm (high range) or 5 kOhm (low range). The
op-amp has an npn13G2 input pair for its low 1/f noise, eight units a side in a common-centroid array,
followed by sg13_hv CMOS. Every MOS device is sg13_hv because the supply runs from 1.62 to 1.98 V. Plevo
comes as one channel, plevo, and as a matched pair of channels for the mixer's I and Q outputs, plevo_iq,
which is described after the channel.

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
              plevo_bias: iref -> nb (tail, sinks, CMFB tail); en buffer -> pd, en_buf
```

Every leaf is drawn in Magic, and the channel is one macro, plevo, that a chip places as a single block
from its GDS and LEF. Every figure of the channel is simulated on the five leaves extracted from their
layouts, and rows 1 to 5 of the specification are also simulated on the macro extracted flat, so that the
top-level wiring counts. Plevo has no clocked or synthesised logic. The range pin drives two
transistor-level inverters inside plevo_feedback, for the feedback switches, and two inside
plevo_second_stage, which switch a 260 uA sink under each output in the low range.

Each output has a 60 uA sink in both ranges and the added sink in the low range, so the falling output can
sink the current that the rising one sources into its feedback resistor. Both ranges therefore keep their
sign and at least 0.9 of their full-scale output up to eight times full scale, and the channel draws about
0.17 mA in the high range and 0.69 mA in the low range at 1.8 V. To place the channel in an xschem schematic, use the
symbol xschem/plevo.sym, whose pins follow the subcircuit in spice/plevo.spice.

The en pin powers the channel down between measurements. With en low the iref pin opens, so the reference
upstream stops too, every current source and both output devices are switched off, and the outputs rest
at the inputs' potential through the feedback resistors. The channel then draws nA from vdd, and each
input and vcmref pass under 20 nA. When en rises the channel settles as from a valid start-up, within a
microsecond in either range, and rsel may change from 1 us after en rises (datasheet, Power-down).

## Ports

| Port | Direction | Level and function |
|---|---|---|
| inp, inn | input | Mixer current inputs, virtual grounds at about 1.1 V. Current into inp and out of inn gives a positive outp minus outn. |
| outp, outn | output | Differential output to the ADC, common mode at vcmref, for 2 pF on each |
| rsel | input | CMOS level. High selects the high range (50 kOhm), low selects the low range (5 kOhm). |
| en | input | CMOS level. High powers the channel up, low powers it down. It must be driven, never left open. |
| iref | input | Bias reference current, 10 uA flowing into the pin. The pin opens while en is low. |
| vcmref | input | Output common-mode reference, 1.1 V. It draws no DC current. |
| vdd, vss | supply | 1.62 to 1.98 V, and ground |

The startup bench runs iref and vcmref arriving before or after the supply, together or in either order,
ramped over 1 us or over 1 ms, a vcmref that stalls at 0.5 V, and en raised 5 us after the references
are valid. In every case each npn keeps its collector-emitter voltage under 1.5 V, and the channel settles
within 20 us of the references becoming valid (of en rising, in the last case).

## The I/Q pair

The radar's mixer is a quadrature pair, so Plevo is also delivered as two matched channels, I and Q, in one
macro, plevo_iq. Its top cell, spice/plevo_iq.spice, holds two plevo instances and no device of its own.
The two channels share rsel, en, vcmref, vdd and vss, so they change range and power down on the same
edge, and each has its own iref, inputs and outputs. The Q channel is the I channel's macro mirrored about the centre line, and
the two share the vdd ring along that line, so every wire of one channel has its twin in the other. rsel,
en and vcmref reach both channels by mirror-image routes of the same length. To place the pair in an xschem
schematic, use the symbol xschem/plevo_iq.sym.

```
                 +--------------------------------------------+
 iref_q  ------> |        Q channel (plevo, mirrored)         |
 inp_q   ------> |                                            | ---> outn_q
 inn_q   ------> |                                            | ---> outp_q
 vss, en ------- |- - - - - - - - shared vdd ring - - - - - - | <--- rsel, vcmref
 inn_i   ------> |                                            | ---> outp_i
 inp_i   ------> |                                            | ---> outn_i
 vdd     ------- |                                            |
 iref_i  ------> |             I channel (plevo)              |
                 +--------------------------------------------+
```

| Port | Direction | Level and function |
|---|---|---|
| inp_i, inn_i, outp_i, outn_i | input, output | The I channel, as inp, inn, outp and outn of plevo |
| inp_q, inn_q, outp_q, outn_q | input, output | The Q channel, the same |
| rsel | input | Range of both channels, as in plevo |
| en | input | Power-down of both channels, as in plevo |
| iref_i, iref_q | input | Bias reference current of each channel, 10 uA flowing into the pin |
| vcmref | input | Output common-mode reference of both channels, 1.1 V. It draws no DC current. |
| vdd, vss | supply | Shared by both channels |

## Results

The tables come from one `signoff run` of each configuration, signoff/plevo.toml (the channel, with the
five leaves extracted), signoff/plevo_core.toml (one row on each drawn leaf), signoff/plevo_macro.toml (the
macro extracted flat) and signoff/plevo_iq.toml (the pair extracted flat), run by `make signoff` on
2026-12-21 on the circuit, benches and configurations of commit fc7f345. Each run ends in SIGNOFF PASS. The
schematic column is from `signoff sim signoff/plevo.toml noise ac loop toggle mc --schematic` on commit
0aa406f, whose leaf schematics and those benches are the same. Each figure is the worst over the corners
that the row runs. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -20 C and 85 C), and
ff_cold and ff_hot (ff, 1.98 V, -20 C and 85 C). The datasheet, doc/datasheet.md, gives the least, typical
and greatest figure of every row from the same runs.

| Row | Limit | Schematic | Extracted leaves | Extracted macro | Where |
|---|---|---|---|---|---|
| noise_1k, input-referred noise at 1 kHz, high range | at most 2 pA/rtHz | 1.016 pA/rtHz | 1.014 pA/rtHz | 1.014 pA/rtHz | ff_hot |
| zt_high, transimpedance at 100 kHz against 50 kOhm | within 1.5 dB | -0.964 dB | -0.964 dB | -0.964 dB | ff_cold |
| zt_low, transimpedance at 100 kHz against 5 kOhm | within 1.5 dB | -1.027 dB | -1.027 dB | -1.027 dB | ff_cold |
| bw_high, -3 dB bandwidth, high range | at least 2 MHz | 2.99 MHz | 2.99 MHz | 3.01 MHz | ss_hot |
| bw_low, -3 dB bandwidth, low range | at least 2 MHz | 10.39 MHz | 10.45 MHz | 10.50 MHz | ss_hot |
| pm_dm_high, differential loop phase margin | at least 55 deg | 75.6 deg | 75.2 deg | 75.0 deg | ff_hot |
| pm_dm_low | at least 55 deg | 77.3 deg | 77.4 deg | 77.3 deg | (1) |
| pm_cm_high, common-mode loop phase margin | at least 55 deg | 73.4 deg | 73.1 deg | 73.0 deg | ff_hot |
| pm_cm_low | at least 55 deg | 76.4 deg | 76.4 deg | 77.3 deg | ff_cold |
| settle_up, error 5 us after the low-to-high toggle | at most 1 % | 5.6e-9 % | 1.1e-7 % | 1.8e-7 % | (2) |
| settle_down, error 5 us after the high-to-low toggle | at most 1 % | 2.3e-8 % | 6.0e-7 % | 3.2e-7 % | (3) |
| mc_yield, share of 30 samples meeting rows 2 and 3 | at least 29 of 30 | 30 of 30 | 30 of 30 | | ss_cold, ss_hot |
| idd, supply current, high range | at most 1.2 mA | | 0.166 mA | 0.166 mA | tt |
| vce_toggle, largest npn VCE through both toggles | at most 1.5 V | 1.045 V | 1.034 V | 1.034 V | ff_cold |
| vce_startup, largest npn VCE through every start-up case | at most 1.5 V | | 1.391 V | | ff_cold |
| tail_saturation, tail VDS less its saturation voltage | at least 0 mV | | 231 mV | | ss_cold |
| startup_vod, output error 20 us after valid references | at most 1 % | | 1.6e-5 % | | ff_hot |
| startup_vocm, common mode against 1.1 V | at most 25 mV | | 4.9 mV | | ff_cold |
| function_high_tt, 20 kHz tone gain, high range | within 0.5 dB | | -0.002 dB | | tt |
| function_low_tt, 20 kHz tone gain, low range | within 0.5 dB | | +0.010 dB | | tt |
| function_high | within 1.5 dB | | -0.963 dB | | ff_cold |
| function_low | within 1.5 dB | | -1.027 dB | | ff_cold |
| model_high, model less transistors at 100 kHz, high range | within 0.3 dB | | +0.0007 dB | | ff_hot |
| model_low, model less transistors at 100 kHz, low range | within 0.3 dB | | +0.007 dB | | ss_hot |
| zt_low_ss_high_supply (own row), low range at ss, -20 C, 1.98 V | within 1.5 dB | +0.831 dB | +0.834 dB | | ss_cold at 1.98 V |
| model_high_ss_high_supply, model_low_ss_high_supply (own rows) | within 0.3 dB | | +0.0001 dB, -0.001 dB | | ss_cold at 1.98 V |
| overload_sign_high (own row), output at the end of a 96 uA pulse | at least 0.4 V | | 1.406 V | | ff_hot |
| overload_veb_high, overload_veb_low (own rows), reverse VEB of the pair | at most 0.5 V | | 0.100 V, 0.176 V | | ff_hot |
| flat_pm_dm_high, flat_pm_dm_low (own rows), the macro's loop bench on the leaves | at least 55 deg | | 75.4 deg, 77.6 deg | | ff_hot |
| flat_pm_cm_high, flat_pm_cm_low (own rows) | at least 55 deg | | 73.4 deg, 77.7 deg | | ff_hot, ff_cold |
| offset_3sigma (stretch), untrimmed output offset, mean and 3 sigma | within 10 mV either way | | -7.25 to +7.95 mV | | tt, 30 samples |
| thd_high (stretch), THD at 0.8 Vpp, 20 kHz | at most -50 dB | | -106.2 dB | | ss_hot |
| phase_high_sigma, phase_low_sigma (stretch), one channel's phase spread at 1 MHz | at most 0.236 deg | 0.131, 0.077 deg | 0.130, 0.075 deg | | ss_hot, 30 samples |
| zt_low_sigma (stretch), one channel's low-range spread at 100 kHz | at most 0.0236 dB | 0.0125 dB | 0.0119 dB | | ss_cold, 30 samples |
| core rows, one on each drawn leaf (plevo_core) | as the channel's rows | | tail 231 mV, pm_dm_low 77.4 deg, bw_high 2.99 MHz, pm_cm_low 76.4 deg, idd 0.166 mA | | as above |

(1) Schematic ff_cold, extracted leaves ff_hot, macro ff_cold. (2) Schematic ff_cold, extracted leaves and
macro ss_cold. (3) Schematic ss_cold, extracted leaves ss_hot, macro ff_cold. The settling errors
are of order 1e-7 % against a 1 % limit, so which corner is worst carries little meaning.

The output stage's own rows come from the channel's run on the five leaves extracted. The hold is the
least output over a DC sweep from full scale to eight times full scale, as a share of the output at full
scale at the same corner. Recovery follows a 30 us pulse to eight times full scale, back to half full
scale.

| Row | Limit | Figure | Where |
|---|---|---|---|
| overload_hold_high, overload_hold_low | at least 0.9 | 1.00, 1.00 | every corner |
| overload_recover_high, overload_recover_low, time to within 4 mV | at most 2 us | 0.642 us, 0.380 us | ff_cold, ss_cold |
| overload_vce_high, overload_vce_low, largest npn VCE through the sweeps and pulses | at most 1.5 V | 1.407 V, 1.393 V | ff_cold |
| overload_vce_high_ss_high_supply, overload_vce_low_ss_high_supply, the same at ss, -20 C, 1.98 V | at most 1.5 V | 1.474 V, 1.449 V | ss_cold at 1.98 V |
| psrr_high, psrr_low, differential output per volt of vdd at 10 Hz | at most -60 dB | -76.5 dB, -65.7 dB | ff_hot, ff_cold |
| idd_quiescent_tt, supply current, high range | at most 0.25 mA | 0.166 mA | tt |
| idd_quiescent, supply current at 1.8 V, high range | at most 0.35 mA | 0.172 mA | ff_cold |
| idd_low_range, supply current, low range | at most 0.8 mA | 0.666 mA | tt |
| clamp_rest, collector clamp's current at rest | at most 10 nA | 2.17 nA | ff_hot |

Power-down's own rows come from the same run of the channel on the five leaves extracted. The power-down
bench holds en low with no input signal and feeds iref from a PMOS current source on vdd, whose current
counts in pd_idd. The wake-up benches raise en through 1 kOhm with a 1 ns edge and a 4 uA DC input, and
judge the output 20 us later against a channel held on in the same range.

| Row | Limit | Figure | Where |
|---|---|---|---|
| pd_idd, vdd current with en low | at most 1 uA | 4.1 nA (0.02 nA at tt) | ff_hot |
| pd_input_current, larger current into an input pin | at most 20 nA | 0.58 nA | ff_hot |
| pd_vcmref_current, current from the bench's vcmref source | at most 20 nA | 1.16 nA | ff_hot |
| wake_settle_high, wake_settle_low, error 20 us after en rises | at most 1 % | 8.7e-8 %, 3.7e-7 % | tt, ff_hot |
| wake_settle_toggled, woken in the low range, rsel raised 1 us after en | at most 1 % | 1.3e-7 % | ff_cold |
| wake_vce, largest npn VCE asleep and waking | at most 1.5 V | 0.983 V | ff_cold |
| iq_wake_settle_i, iq_wake_settle_q, each channel of the pair, the worse range | at most 1 % | 0.0115 %, 0.0115 % | ss_hot |
| iq_wake_vce, largest npn VCE of either channel of the pair | at most 1.5 V | 0.984 V | ff_cold |
| model_wake_high, model_wake_low, model less transistors, time to 1 % after en rises | within 2 us | +0.048 us, -0.055 us | ff_hot |

Each range settles within 1 % in 0.13 to 0.35 us (high) and 0.29 to 0.44 us (low) after en rises, and
the channel raised to the high range 1 us after en in 1.12 to 1.24 us (datasheet, Power-down).

The pair's own rows come from the same runs: the mismatch, nominal, toggle and isolation rows from the
channel's configuration on the five leaves extracted, and iq_phase_drawn from the pair's configuration on
the pair extracted flat. Each mismatch row gives the outer edges of the interval from the mean less 3 sigma
to the mean plus 3 sigma, over 30 fixed-seed samples at tt, ss_cold and ss_hot.

| Row | Limit | Figure | Where |
|---|---|---|---|
| iq_gain_high, I less Q transimpedance at 100 kHz, high range | within 0.1 dB | -0.056 to +0.060 dB | ss_hot |
| iq_gain_low, I less Q transimpedance at 100 kHz, low range | within 0.1 dB | -0.055 to +0.056 dB | ss_cold |
| iq_phase_high, I less Q phase at 1 MHz, high range | within 1 deg | -0.618 to +0.645 deg | ss_hot |
| iq_phase_low, I less Q phase at 1 MHz, low range | within 1 deg | -0.338 to +0.359 deg | ss_hot |
| iq_phase_nominal (own row), I less Q phase at 1 MHz with no mismatch, larger range | within 1 deg | 4.9e-10 deg | ff_cold |
| iq_phase_drawn, I less Q phase at 1 MHz on the extracted pair, larger range | within 0.2 deg | 4.0e-9 deg | ss_hot |
| iq_settle_up_i, iq_settle_up_q, error 5 us after the low-to-high toggle | at most 1 % | 9.2e-6 %, 9.2e-6 % | ff_hot |
| iq_settle_down_i, iq_settle_down_q, error 5 us after the high-to-low toggle | at most 1 % | 0.0117 %, 0.0117 % | ss_cold |
| iq_vce_toggle, largest npn VCE of either channel through both toggles | at most 1.5 V | 1.071 V | ff_cold |
| iq_isolation_high, change of Q (4 uA) during a 96 uA pulse into I | at most 1 % | 0.135 % | ff_hot |
| iq_isolation_low, change of Q (4 uA) during a 960 uA pulse into I | at most 1 % | 0.353 % | ss_cold |

The Q channel is the I macro mirrored, so the extracted pair's wiring is the same in both channels and
iq_phase_drawn reads only numerical noise. The pair is 293 by 473 um (138,589 um2), and its LEF passes
signoff's checks with every pin on its edges (datasheet, I/Q pair).

Every run passed DRC, LVS and extraction of each drawn cell and caught each planted fault. The macro is
293 by 238 um (69,734 um2), against the plan's estimate of 0.03 mm2, because the drawn leaves alone take
47,494 um2 (the feedback cell 21,000 um2, the second stage 13,909 um2). Its LEF passes signoff's checks,
and its pins are on its edges (datasheet, Drawn macro).

Note that signoff's extraction drops the instance parameter selft=0 from the npn13G2 units, so every run
on extracted cells simulates the PDK's self-heating network. This stays on the pending list, which CI
prints.

## Quick start

You need ngspice 45, OpenVAF, xschem, Magic, KLayout with its Python module, the IHP SG13G2 PDK, GNU make,
Python 3 with the packages in `requirements.txt`, and `signoff`. The `signoff` command is the project's sign-off
tool and is not part of this repository. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

Set up the environment once:

    export PDK_ROOT=/opt/pdk          # the folder that holds ihp-sg13g2
    python3 -m pip install -r requirements.txt

Run the channel's main bench, a 20 kHz tone in both ranges at typical:

    make sim

Run every test, which is what CI does (netlists, layouts, pytest, then the whole sign-off of the drawn
leaves, of the channel's macro, of the pair's macro and of the channel as four parallel jobs, about 25
minutes on 8 cores):

    make test

`bash .ci/run` installs what the build uses, runs `make test`, and prints signoff/pending and its wall
time.

The datasheet, doc/datasheet.md, is the user guide for integrating Plevo. After a sign-off run,
`make datasheet` regenerates its tables and plots from that run. `make model` compiles the Verilog-A
model, and `make records` writes the long records of the model into doc/records/ (about 3 minutes).
`make crossed` writes the record of the crossed corners there too. The record in the repository was made
before power-down was added, and its configurations do not hold the power-down and wake-up benches. The benches, the planted faults, the
crossed corners and the layout of the repository are described in doc/verification.rst.

## Where results are written

| Path | Contents |
|---|---|
| build/netlist/ | The leaf subcircuits written by xschem, with xschem's log, and plevo.spice and plevo_iq.spice, the two macros' schematics |
| build/layout/ | The drawn leaves' and the two macros' GDS, the macros' LEFs, and Magic's logs |
| build/signoff/plevo/, plevo_core/, plevo_macro/, plevo_iq/ | One sign-off run each: report.json with the verdict and every figure, spec/table.md and spec/values.csv, and each bench's deck, log and post-script output by corner |
| build/signoff/plevo.sim.BENCH/ | A single bench run by `signoff sim`, and the model runs of the long records |
| build/signoff/*.crossed/ | The runs of `make crossed` at the crossed corners, one folder a configuration |
| build/model/ | The compiled model, plevo.osdi |
| doc/records/ | The long records and the crossed-corner record, each with its command, date and commit |
