# Plevo

Plevo is the baseband receive channel of a wearable vital-sign radar on IHP SG13G2. It is a fully
differential transimpedance amplifier that turns the current output of a Gilbert-cell mixer into a
differential voltage for the ADC. The rsel pin selects 50 kOhm (high range) or 5 kOhm (low range). The
op-amp has an npn13G2 input pair for its low 1/f noise, eight units a side in a common-centroid array,
followed by sg13_hv CMOS. Every MOS device is sg13_hv because the supply runs from 1.62 to 1.98 V.

```
            +----------------- plevo_feedback -----------------+
            |  Rf 25k || Cf ; Rlo + switch per side ; rsel buf  |
            +---+---------------------------------------+------+
                |                                       |
 inp/inn ---> plevo_input_stage ---c1/c2---> plevo_second_stage ---> outp/outn
              npn pair, degenerated          PMOS common source,     |
              PMOS loads, tail, bleeds,      NMOS sinks, Rz + Cc     |
              collector clamps                                       |
                 ^ cmc                          ^ nb                 |
                 +------------- plevo_cmfb <-----+-------------------+
                                sense R || C, error amp vs vcmref
              plevo_bias: iref -> nb (tail, sinks, CMFB tail)
```

The op-amp core (plevo_input_stage and plevo_second_stage) is drawn in Magic, and every figure of the
channel is simulated with both cells extracted. The bias, CMFB and feedback cells stay schematic, with
estimated wire loads. Plevo has no clocked or synthesised logic. The range pin drives two transistor-level
inverters inside plevo_feedback.

## Ports

| Port | Direction | Level and function |
|---|---|---|
| inp, inn | input | Mixer current inputs, virtual grounds at about 1.1 V. Current into inp and out of inn gives a positive outp minus outn. |
| outp, outn | output | Differential output to the ADC, common mode at vcmref, for 2 pF on each |
| rsel | input | CMOS level. High selects the high range (50 kOhm), low selects the low range (5 kOhm). |
| iref | input | Bias reference current, 10 uA flowing into the pin |
| vcmref | input | Output common-mode reference, 1.1 V. It draws no DC current. |
| vdd, vss | supply | 1.62 to 1.98 V, and ground |

The startup bench runs iref and vcmref arriving before or after the supply, together or in either order,
ramped over 1 us or over 1 ms, and a vcmref that stalls at 0.5 V. In every case each npn keeps its
collector-emitter voltage under 1.5 V, and the channel settles within 20 us of the references becoming
valid.

## Results

The table comes from one `signoff run signoff/plevo_core.toml` and one `signoff run signoff/plevo.toml`
on commit 90b3f3c, on 2026-12-20, run by `make signoff`. The later commits change only documents and the
records in doc/records. The channel's run ends in SIGNOFF PASS. Every figure of the channel is from
ngspice with the op-amp core (plevo_input_stage and plevo_second_stage) extracted from its layout and the
bias, CMFB and feedback cells as schematic transistors. For rows 1 to 6 of the specification the
schematic figure stands beside it, from `signoff sim signoff/plevo.toml noise ac loop toggle mc
--schematic` on the same commit. Each figure is the worst over the corners that the row runs. The corners
are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -20 C and 85 C), and ff_cold and ff_hot (ff, 1.98
V, -20 C and 85 C). signoff labels each row "met on the schematic" even where the core was extracted,
because the other three cells are not drawn. The datasheet gives the least, typical and greatest figure
of every row from the same run.

| Row | Limit | Extracted core | Schematic | Where | Status |
|---|---|---|---|---|---|
| noise_1k, input-referred noise at 1 kHz, high range | at most 2 pA/rtHz | 1.029 pA/rtHz | 1.029 pA/rtHz | ff_hot | met |
| zt_high, transimpedance at 100 kHz against 50 kOhm | within 1.5 dB | -0.978 dB | -0.978 dB | ff_cold | met |
| zt_low, transimpedance at 100 kHz against 5 kOhm | within 1.5 dB | -1.030 dB | -1.030 dB | ff_cold | met |
| zt_low_ss_high_supply (own row), low range at ss, -20 C, 1.98 V | within 1.5 dB | +0.832 dB | +0.829 dB | ss_cold at 1.98 V | met |
| bw_high, -3 dB bandwidth, high range | at least 2 MHz | 2.73 MHz | 2.73 MHz | ss_hot | met |
| bw_low, -3 dB bandwidth, low range | at least 2 MHz | 11.97 MHz | 11.98 MHz | ss_hot | met |
| pm_dm_high, differential loop phase margin | at least 55 deg | 85.1 deg | 85.3 deg | ff_hot | met |
| pm_dm_low | at least 55 deg | 71.3 deg | 71.4 deg | ff_cold | met |
| pm_cm_high, common-mode loop phase margin | at least 55 deg | 76.4 deg | 75.8 deg | ff_cold | met |
| pm_cm_low | at least 55 deg | 76.7 deg | 76.2 deg | ff_cold | met |
| settle_up, error 5 us after the low-to-high toggle | at most 1 % | 1.7e-7 % | 5.0e-9 % | ff_hot (schematic tt) | met |
| settle_down, error 5 us after the high-to-low toggle | at most 1 % | 8.1e-7 % | 5.0e-8 % | ss_hot (schematic ff_hot) | met |
| mc_yield, share of 30 samples meeting rows 2 and 3 | at least 29 of 30 | 30 of 30 | 30 of 30 | ss_cold, ss_hot | met |
| idd, supply current | at most 1.2 mA | 0.356 mA | | tt | met |
| vce_startup, largest npn VCE through every start-up case | at most 1.5 V | 1.371 V | | ss_cold | met |
| vce_toggle, largest npn VCE through both toggles | at most 1.5 V | 0.952 V | 0.953 V | ff_cold | met |
| tail_saturation, tail VDS less its saturation voltage | at least 0 mV | 236 mV | | ss_cold | met |
| startup_vod, output error 20 us after valid references | at most 1 % | 1.1e-6 % | | ff_hot | met |
| startup_vocm, common mode against 1.1 V | at most 25 mV | 2.5 mV | | ff_hot | met |
| function_high_tt, 20 kHz tone gain, high range | within 0.5 dB | -0.004 dB | | tt | met |
| function_low_tt, 20 kHz tone gain, low range | within 0.5 dB | +0.011 dB | | tt | met |
| function_high | within 1.5 dB | -0.976 dB | | ff_cold | met |
| function_low | within 1.5 dB | -1.030 dB | | ff_cold | met |
| model_high, model less transistors at 100 kHz, high range | within 0.3 dB | +0.0035 dB | | ff_hot | met |
| model_low, model less transistors at 100 kHz, low range | within 0.3 dB | +0.020 dB | | ff_hot | met |
| model_high_ss_high_supply (own row), the same at ss, -20 C, 1.98 V | within 0.3 dB | +0.0001 dB | | ss_cold at 1.98 V | met |
| model_low_ss_high_supply (own row), the same in the low range | within 0.3 dB | +0.0025 dB | | ss_cold at 1.98 V | met |
| overload_sign_high (own row), output at the end of a 96 uA pulse, high range | at least 0.4 V | 1.393 V | | ss_cold | met |
| overload_veb_high (own row), input pair's reverse VEB in overload, high range | at most 0.5 V | 0.102 V | | ff_hot | met |
| overload_veb_low (own row), the same in the low range | at most 0.5 V | 0.180 V | | ff_hot | met |
| offset_3sigma (stretch), untrimmed output offset, mean and 3 sigma | within 10 mV either way | -8.38 to +8.56 mV | | tt, 30 samples | met |
| thd_high (stretch), THD at 0.8 Vpp, 20 kHz | at most -50 dB | -100.6 dB | | ss_hot | met |
| core_tail_saturation (drawn core), extracted input stage | at least 0 mV | 236 mV | | ss_cold | met, pending as below |
| core_pm_dm_low (drawn core), extracted second stage | at least 55 deg | 71.3 deg | | ff_cold | met, pending as below |

The model rows compare the Verilog-A model, fitted at each corner from block simulations of the op-amp
core and the feedback network, with the transistor channel. The own overload rows guard the input clamp
(design notes, The output reversed beyond clipping).

The drawn core's run passes DRC, LVS, extraction and its planted fault, and ends in SIGNOFF OPEN because
signoff judges a row of kind analog only when every cell of its bench is drawn, while the headroom and
loop benches must hold the bias, CMFB and feedback cells, which stay schematic. Its two rows are met on
the extracted cells at every corner, and the channel's rows tail_saturation and pm_dm_low hold the same
figures. Both are listed in signoff/pending, which CI prints, with the other open items: the low range's
output beyond about twice full scale, and findings in files that the project can't change.

Note that signoff's extraction drops the instance parameter selft=0 from the npn13G2 units, so every run
on the extracted core simulates the PDK's self-heating network (selft=1). Every bench completed at every
locked corner with it, and the extracted figures above include it. At crossed corners four extracted runs
found no operating point until every run got a relative pivot threshold of 1e-2 and the channel decks of
the ac, clip and model benches were started at the reference (design notes, Crossed corners).

## Crossed corners

`make crossed` runs the short benches of every block once, outside CI, at six crossings beyond the locked
corners: slow silicon at -20 C and 1.98 V, fast silicon at 85 C and 1.62 V, and the resistors and
capacitors at the corner opposite to the transistors, cold and hot. The crossings are in benches/crossed.toml,
a configuration for `signoff sim` that adds them to the channel's, and the record is doc/records/crossed.txt
(about 10 minutes). There every run completes and every row is met.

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
core and of the channel):

    make test

`bash .ci/run` installs what the build uses, runs `make test`, and prints signoff/pending and its wall
time.

The datasheet, doc/datasheet.md, is the user guide for integrating Plevo. After a sign-off run,
`make datasheet` regenerates its tables and plots from that run. `make model` compiles the Verilog-A
model, and `make records` writes the long records of the model into doc/records/ (about 3 minutes).
`make crossed` writes the record of the crossed corners there too.

## Where results are written

| Path | Contents |
|---|---|
| build/netlist/ | The leaf subcircuits written by xschem, with xschem's log |
| build/layout/ | The drawn cells' GDS, with Magic's log |
| build/signoff/plevo/, build/signoff/plevo_core/ | One sign-off run each: report.json with the verdict and every figure, spec/table.md and spec/values.csv, and each bench's deck, log and post-script output by corner |
| build/signoff/plevo.sim.BENCH/ | A single bench run by `signoff sim`, and the model runs of the long records |
| build/signoff/plevo.crossed/ | The runs of `make crossed` at the crossed corners |
| build/model/ | The compiled model, plevo.osdi |
| doc/records/ | The long records and the crossed-corner record, each with its command, date and commit |

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | The five leaf cells as xschem schematics. `make netlist` writes their subcircuits into build/netlist. |
| spice/plevo.spice | The top cell, which instantiates the leaves and nothing else. |
| layout/ | One Magic script for each drawn cell, a GDS post-step that adds the resistor layers that Magic leaves out, and the picture renderer. `make layout` builds the GDS, `make pictures` the PNGs in doc/. |
| benches/ | One ngspice deck for each bench, with a shared fixture (source impedance, load, range pin), and crossed.toml, the crossed corners for `make crossed`. |
| model/plevo.va | The Verilog-A model of the channel. `make model` compiles it with OpenVAF into build/model. |
| plevo_meas/ | Measurements that a `.meas` can't make (loop gain, settling, start-up, tone, clipping), the model bench that fits and compares the model, the long records and the crossed-corner record. |
| tests/ | pytest tests of plevo_meas. Test inputs written by the project are in tests/cases, planted faults in tests/faults. |
| signoff/ | The two sign-off configurations, the locked limits and the pending list. |
| doc/ | The datasheet with its generator (datasheet.py) and plots, the design review, design notes, the record of attempts, the layout pictures, and the long records in doc/records. |

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| noise | `.noise` at 1 kHz, high range, source resistance noiseless | in_1k, and rppd_thermal_ratio, which shows that the PDK's rppd makes thermal noise |
| ac | `.ac` in both ranges | zt_high_err, zt_low_err, bw_high, bw_low, and the Monte Carlo flag pass |
| loop | `.ac` with Middlebrook double injection at both outputs | pm_dm_high, pm_dm_low, pm_cm_high, pm_cm_low, and each loop's unity-gain frequency and gain margin |
| toggle | `.tran` with a 4 uA input, up at 10 us and down at 20 us | err_up, err_down, vce_max |
| startup | `.tran` of nine channels from a 10 us supply ramp: references early, late, iref first, vcmref first, ramped over 1 us or 1 ms, and vcmref stalled at 0.5 V | vod_err, vocm_err, vce_max |
| headroom | short `.tran` with the bases at 1.1 V | tail_margin, and for information each npn's VBC at rest and the CMFB stack's margins |
| supply | `.tran` at tt | idd |
| func | `.tran` with a 20 kHz tone in both ranges | gain_high_err, gain_low_err, thd_high |
| mc | the ac deck, 30 mismatch samples at ss_cold and ss_hot | pass |
| offset | short `.tran` with zero input, 30 mismatch samples at tt | vos |
| clip | `.dc` sweep of the input current and a `.tran` overload pulse, in each range | clip_high_ua, clip_low_ua and the other clipping figures for the datasheet, and vod_pulse_high, veb_max_high and veb_max_low, which the own overload rows judge |
| model | a command (plevo_meas.model): the op-amp core open loop and the feedback network of each range, then the model and the transistor channel at 100 kHz | the fitted parameters, and zt_high_delta and zt_low_delta, the model less the transistors in dB |

The settling and start-up errors are magnitudes. Each final value comes from a separate channel in the same
deck that is held settled in the same range, and the measurement fails when that channel's transimpedance
is off by more than 3.5 dB. A start-up channel is judged 20 us after its references are valid, and VCE is
watched over every channel, the stalled one included.

## Drawn core

| Cell | Area | Layout |
|---|---|---|
| plevo_input_stage | 7944 um2 | 16 npn13G2 units in a 4 by 4 common-centroid array, interdigitated loads and degeneration resistors |
| plevo_second_stage | 9605 um2 | Mirror-symmetric about its centre line, each Miller capacitor beside its own side |

The areas are from the sign-off run of the drawn core (signoff/plevo_core.toml), which requires zero DRC
errors and an LVS match on each cell and holds core_tail_saturation and core_pm_dm_low on the extracted
cells at every corner. Pictures of both cells are in doc/.

## Planted faults

| Fault | Configuration | Caught by |
|---|---|---|
| tests/faults/feedback_switch_gate.patch, side 1's range switch gated from the wrong buffer node | plevo | zt_high on the ac bench |
| tests/faults/second_stage_open_via.patch, the via up to each Miller capacitor's top plate left out | plevo_core | LVS of plevo_second_stage |
| tests/faults/feedback_switch_width.patch, side 2's range-switch PMOS entered as 8u instead of 80u | plevo | model_low on the model bench, because the model takes its feedback network from side 1 |
