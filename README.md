# Plevo

Plevo is the baseband receive channel of a wearable vital-sign radar on IHP SG13G2. It is a fully
differential transimpedance amplifier that turns the current output of a Gilbert-cell mixer into a
differential voltage for the ADC. The rsel pin selects 50 kOhm (high range) or 5 kOhm (low range). The
op-amp has an npn13G2 input pair for its low 1/f noise, followed by sg13_hv CMOS, and every MOS device is
sg13_hv because the supply runs from 1.62 to 1.98 V.

```
            +----------------- plevo_feedback -----------------+
            |  Rf 25k || Cf ; Rlo + switch per side ; rsel buf  |
            +---+---------------------------------------+------+
                |                                       |
 inp/inn ---> plevo_input_stage ---c1/c2---> plevo_second_stage ---> outp/outn
              npn pair, degenerated          PMOS common source,     |
              PMOS loads, tail, bleeds       NMOS sinks, Rz + Cc     |
                 ^ cmc                          ^ nb                 |
                 +------------- plevo_cmfb <-----+-------------------+
                                sense R || C, error amp vs vcmref
              plevo_bias: iref -> nb (tail, sinks, CMFB tail)
```

## Results

The table comes from one `signoff run signoff/plevo.toml` on commit be90c3b, on 2026-12-19.
Every figure is from ngspice on the schematic transistors (no block is drawn yet), and each is the worst
over the corners that the row runs. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V,
-20 C and 85 C), and ff_cold and ff_hot (ff, 1.98 V, -20 C and 85 C).

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| noise_1k, input-referred noise at 1 kHz, high range | at most 2 pA/rtHz | 1.028 pA/rtHz | ff_hot | schematic | met |
| zt_high, transimpedance at 100 kHz against 50 kOhm | within 1.5 dB | -0.978 dB | ff_cold | schematic | met |
| zt_low, transimpedance at 100 kHz against 5 kOhm | within 1.5 dB | -1.030 dB | ff_cold | schematic | met |
| zt_low_ss_high_supply, low range at ss, -20 C, 1.98 V | within 1.5 dB | +0.833 dB | ss_cold at 1.98 V | schematic | met |
| bw_high, -3 dB bandwidth, high range | at least 2 MHz | 2.68 MHz | ss_hot | schematic | met |
| bw_low, -3 dB bandwidth, low range | at least 2 MHz | 11.3 MHz | ss_hot | schematic | met |
| pm_dm_high, differential loop phase margin | at least 55 deg | 87.6 deg | ff_hot | schematic | met |
| pm_dm_low | at least 55 deg | 74.3 deg | ff_cold | schematic | met |
| pm_cm_high, common-mode loop phase margin | at least 55 deg | 75.1 deg | ff_cold | schematic | met |
| pm_cm_low | at least 55 deg | 75.0 deg | ff_cold | schematic | met |
| settle_up, error 5 us after the low-to-high toggle | at most 1 % | 1.1e-8 % | ff_hot | schematic | met |
| settle_down, error 5 us after the high-to-low toggle | at most 1 % | 3.9e-8 % | ff_cold | schematic | met |
| mc_yield, share of 30 samples meeting rows 2 and 3 | at least 29 of 30 | 30 of 30 | ss_cold, ss_hot | schematic | met |
| idd, supply current | at most 1.2 mA | 0.356 mA | tt | schematic | met |
| vce_startup, largest npn VCE through start-up | at most 1.5 V | 1.447 V | ff_hot | schematic | met |
| vce_toggle, largest npn VCE through both toggles | at most 1.5 V | 0.974 V | ff_cold | schematic | met |
| tail_saturation, tail VDS less its saturation voltage | at least 0 mV | 220 mV | ss_cold | schematic | met |
| startup_vod, output error 20 us after the ramp | at most 1 % | 1.0e-8 % | tt | schematic | met |
| startup_vocm, common mode against 1.1 V | at most 25 mV | 0.96 mV | ss_cold | schematic | met |
| function_high_tt, 20 kHz tone gain, high range | within 0.5 dB | -0.004 dB | tt | schematic | met |
| function_low_tt, 20 kHz tone gain, low range | within 0.5 dB | +0.011 dB | tt | schematic | met |
| function_high | within 1.5 dB | -0.976 dB | ff_cold | schematic | met |
| function_low | within 1.5 dB | -1.030 dB | ff_cold | schematic | met |
| model_high, model_low, model against transistors | within 0.3 dB | not measured | | | pending, no model yet |
| offset_3sigma (stretch), untrimmed output offset | at most 10 mV | 12.7 mV | tt, 30 samples | schematic | missed |
| thd_high (stretch), THD at 0.8 Vpp, 20 kHz | at most -50 dB | -101 dB | ss_hot | schematic | met |

The run ends in SIGNOFF OPEN, because the model rows are still open. What is not built or not met yet is
listed in signoff/pending, which CI prints. Note that VCE through start-up has only 53 mV of margin at
ff_hot, in the channel whose references arrive after the supply (doc/design_notes.rst).

## Quick start

You need ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3 with the
packages in `requirements.txt`, and `signoff`. The `signoff` command is the project's sign-off tool and
is not part of this repository. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

Run the channel's main bench, a 20 kHz tone in both ranges at typical:

    make sim

Run every test, which is what CI does (netlists, pytest, then the whole sign-off):

    make test

`bash .ci/run` installs the Python packages, runs `make test`, and prints signoff/pending and its wall time.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | The five leaf cells as xschem schematics. `make netlist` writes their subcircuits into build/netlist. |
| spice/plevo.spice | The top cell, which instantiates the leaves and nothing else. |
| benches/ | One ngspice deck for each bench, with a shared fixture (source impedance, load, range pin). |
| plevo_meas/ | Measurements that a `.meas` can't make: loop gain, settling, start-up, tone. |
| tests/ | pytest tests of plevo_meas. Test inputs written by the project are in tests/cases. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| doc/ | The design review, design notes and the record of attempts at missed limits. |

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| noise | `.noise` at 1 kHz, high range, source resistance noiseless | in_1k, and rppd_thermal_ratio, which shows that the PDK's rppd makes thermal noise |
| ac | `.ac` in both ranges | zt_high_err, zt_low_err, bw_high, bw_low, and the Monte Carlo flag pass |
| loop | `.ac` with Middlebrook double injection at both outputs | pm_dm_high, pm_dm_low, pm_cm_high, pm_cm_low |
| toggle | `.tran` with a 4 uA input, up at 10 us and down at 20 us | err_up, err_down, vce_max |
| startup | `.tran` from a 10 us supply ramp, references early or 20 us late, in both ranges | vod_err, vocm_err, vce_max |
| headroom | short `.tran` with the bases at 1.1 V | tail_margin, and the CMFB stack's margins |
| supply | `.tran` at tt | idd |
| func | `.tran` with a 20 kHz tone in both ranges | gain_high_err, gain_low_err, thd_high |
| mc | the ac deck, 30 mismatch samples at ss_cold and ss_hot | pass |
| offset | short `.tran` with zero input, 30 mismatch samples at tt | vos |

The settling and start-up errors are magnitudes. Each final value comes from a separate channel in the same
deck that is held settled in the same range, and the measurement fails when that channel's transimpedance
is off by more than 3.5 dB.
