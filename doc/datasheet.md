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
              PMOS loads, tail, bleeds,      NMOS sinks, Rz + Cc     |
              collector clamps                                       |
                 ^ cmc                          ^ nb                 |
                 +------------- plevo_cmfb <-----+-------------------+
                                sense R || C, error amp vs vcmref
              plevo_bias: iref -> nb (tail, sinks, CMFB tail)
```

Each side's feedback network is an rppd resistor of 25 kOhm with a cap_cmim capacitor across it, from
the output to the opposite input. In the low range a second rppd branch with an sg13_hv switch is placed
in parallel, which brings each side to 2.5 kOhm. Plevo has no clocked or synthesised logic. The range pin
drives two transistor-level inverters inside plevo_feedback, which make the switches' gate drives.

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
is common mode. The differential output settles to its new value as rows settle_up and settle_down give,
and the npn collector-emitter voltage through both changes is row vce_toggle.

## Electrical characteristics

Every figure of the channel is simulated in ngspice with the op-amp core (plevo_input_stage and
plevo_second_stage) extracted from its layout, and with the bias, CMFB and feedback cells as schematic
transistors with estimated wire loads. Typ is the value at tt. Min and max are the least and greatest
values over the corners that the row runs, and for a mismatch row they are the edges of its samples'
statistic. A dash in the Typ column marks a row with no single value at tt. The limit is the
specification's. Note that the run's values.csv labels every figure "schematic", because signoff calls a
figure extracted only when every cell of its testbench is drawn, as the README's Results section explains.

<!-- BEGIN generated: run -->

This section is written by `make datasheet` from a sign-off run.

<!-- END generated: run -->

<!-- BEGIN generated: electrical -->

This section is written by `make datasheet` from a sign-off run.

<!-- END generated: electrical -->

## Full scale and clipping

Full scale is 0.8 Vpp at the differential output. A larger input clips the class-A output stage. The table
gives each range's full-scale input current, its input current at clipping from the clip testbench, and
the ratio of the two.

<!-- BEGIN generated: clipping -->

This section is written by `make datasheet` from a sign-off run.

<!-- END generated: clipping -->

## Drawn core

The op-amp core is drawn in Magic. plevo_input_stage places the 16 npn13G2 units in a 4 by 4
common-centroid array, with the loads and their degeneration resistors interdigitated. plevo_second_stage
is mirror-symmetric about its centre line, with each Miller capacitor beside its own side. The bias, CMFB
and feedback cells are not drawn yet. The areas below are the bounding boxes of the drawn cells, from the
sign-off run of the drawn core, which also requires zero DRC errors and an LVS match on each cell.

<!-- BEGIN generated: core -->

This section is written by `make datasheet` from a sign-off run.

<!-- END generated: core -->

![Layout of plevo_input_stage](layout_plevo_input_stage.png)

*Layout of plevo_input_stage*

![Layout of plevo_second_stage](layout_plevo_second_stage.png)

*Layout of plevo_second_stage*

## Plots

<!-- BEGIN generated: plots -->

This section is written by `make datasheet` from a sign-off run.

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
class-A stage's limited sink current, and the supply current. Its defaults are the typical fit. The model
testbench fits the parameters from block simulations at each corner (the op-amp core open loop and the
feedback network of each range) and compares the model's transimpedance at 100 kHz with that of the
transistor channel, which rows model_high and model_low hold.

The model has no offset, mismatch, start-up behaviour or charge injection from the range switch. Its
output limits are the clipping testbench's at tt at every corner. Above a few MHz it is approximate: the
long records in doc/records/ compare its noise with the transistors' and give its bandwidth at each
corner, beside the transistor figures of the sign-off run. The parameters of each corner in the sign-off
run are given below.

<!-- BEGIN generated: model -->

This section is written by `make datasheet` from a sign-off run.

<!-- END generated: model -->

## Regenerating the tables and plots

`make datasheet` regenerates every table and plot of this datasheet from the last sign-off run. It runs no
simulation, so you must first run the sign-off of both configurations (`make signoff`). It reads
build/signoff/plevo and build/signoff/plevo_core, rewrites only the generated sections between their
marker comments, and writes the plots into doc/plots. It fails, naming what is missing, when a run, file,
report section or printed figure is absent, and when the runs' inputs differ from the working tree. For a
development draft from older runs, call `python3 doc/datasheet.py --draft`, which marks every table and
plot as a draft.
