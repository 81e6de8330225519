# mudprobe datasheet

mudprobe is one recording channel of a microelectrode-array sensor chip for cell cultures, on SKY130 with 1.8 V devices. It amplifies a capacitive electrode's action potentials by 40 dB from a few hertz to beyond 7.5 kHz, clamps the electrode's DC potential of up to 200 mV to a mid-rail reference, and drives a column ADC's 2 pF sampling capacitor through its 1 kohm switch.

## Where the figures come from

Every figure below names its run and its netlist.

- **Whole run** is `signoff run signoff/mudprobe.toml`, with all four cells extracted from their layouts (capacitance only). signoff names no cell as simulated from its schematic. The curves and the model's parameters come from the model bench of this run, in build/signoff/mudprobe/spec/model/.
- **Cell runs** are `signoff run signoff/opamp.toml`, `clamp.toml`, `bias.toml` and `divider.toml`, each on its extracted cell alone, and **macro run** is `signoff run signoff/channel.toml`, on the channel macro extracted flat.
- **Trim mismatch** and **characterisation** are `make trim-mismatch` and `make characterisation`, recorded in runs/trim_mismatch.md and runs/characterisation.md, with all four cells extracted.
- **Crossings** and **gain mismatch** are `make crossings` and `make gain-mismatch`, recorded in runs/crossings.md and runs/gain_mismatch.md, with all four cells extracted.
- **Tiling** is `make tiling`, recorded in runs/tiling.md, which checks pairs of the built macro with the kit's KLayout deck.
- **Model** figures come from the Verilog-A model, simulated by the model bench in the same fixture as the transistors.

## The channel

```
                     vdd
                      |
          +-----------+------------------------------+
          |  bias: constant-gm, start-up             |
          +---pb-------------------nb----------------+
              |                     |
  electrode   |   +-------------+   |  trim[2:0], settle_n
  Vdc + 1 nF  |   | clamp       |---+----o
  ---||---+---|---| Mp  in--vref|
          |  in   +-------------+                 1 kohm
          |       +---------+                 +---/\/\---+--- ADC
          +-------|+ opamp  |---- out --------+          = 2 pF
              +---|-        |                 |
              |   +---------+                 |
              |   divider: R2 = 99 units      |
              +----/\/\/\/\-------------------+
              |
              +----/\/\---- vref (column, vdd/2)
                   R1 = 1 unit
```

The op-amp is a non-inverting amplifier of gain 1 + R2/R1 = 100, with both divider legs made of one res_high_po unit. The clamp Mp is a subthreshold PMOS pseudo-resistor of about 50 Mohm from `in` to vref, whose gate follows a replica diode fed by nb legs that the trim pins switch. With the electrode's 1 nF it sets the low corner near 3.2 Hz. The divider's lower leg also returns to vref, so the output rests at vref plus 100 times the input offset.

### Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | supply | 0 V | ground |
| in | analog in | vref, plus the electrode's signal | electrode, through its own capacitance |
| vref | analog in | vdd/2 | column reference. It sinks the divider current (out - vref)/R, about 2 nA per 1 mV of output |
| out | analog out | vref plus 100 times the input | to the ADC's 1 kohm sampling switch and 2 pF |
| trim0, trim1, trim2 | digital in | vss or vdd, static | code of the low corner, untrimmed code 4 (100b) |
| settle_n | digital in | vss or vdd | low ties `in` to vref, high to record |

### Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V, one rail |
| Temperature | 0 to 70 C |
| Electrode | 1 nF in series with a DC potential of up to +/- 200 mV |
| Load | 1 kohm and 2 pF to vss |
| Reference | vdd/2 with 53 dB or more of supply rejection at 1 kHz, 10 ohm in the benches |
| Trim and settle pins | static levels driven from outside the IP |
| Power-up | settle_n stays low until vref is within 1 mV of its final value, and for at least 1 ms after that |

The reference reaches the input one to one, so its own supply ripple adds to the channel's. The channel rejects supply ripple by 77.6 dB from vdd and 64.0 dB from vss at worst (whole run), so a reference with 53 dB keeps the sum above the specification's 50 dB. A reference that follows vdd/2 unfiltered leaves only 6.1 dB, the figure vdd_tracking_db that the psrr bench prints with no limit.

settle_n must be held low through power-up. A column reference filtered to reject supply ripple rises with a time constant near 36 ms, and the clamp alone cannot make `in` follow it. Released too early, the output sits at a rail for seconds.

## Results

Whole run, at the three corners of the specification, tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and capacitors) and ff_hot (1.98 V, 70 C, low resistors and capacitors). The benches run at the untrimmed code 4, except the trim and model benches, which use the code that the trim search picks. The last whole run ended in SIGNOFF PASS.

| Figure | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Gain after power-up, 50 uVpp at 1 kHz (tran) | 39.3 to 40.7 | 39.903 | 39.895 | 39.912 | dB |
| Gain at 1 kHz (ac) | 39.3 to 40.7 | 39.907 | 39.894 | 39.913 | dB |
| Low -3 dB corner after trim | 1 to 10 | 3.215 (code 4) | 3.114 (code 5) | 3.333 (code 3) | Hz |
| Low -3 dB corner at code 4, printed | none | 3.215 | 2.748 | 3.785 | Hz |
| High -3 dB corner | 7500 min | 17260 | 13009 | 23091 | Hz |
| Input-referred noise, 300 Hz to 7.5 kHz | 6 max | 3.39 | 3.56 | 3.30 | uVrms |
| Supply rejection from vdd at 1 kHz | 50 min | 78.96 | 77.62 | 79.70 | dB |
| Supply rejection from vss at 1 kHz | 50 min | 66.46 | 64.03 | 68.94 | dB |
| Input offset sigma, 30 mismatch samples | 1.5 max | 0.180 | | | mV |
| Power | 60 max | 37.3 | | | uW |
| Output ripple from a 20 mVpp 1 MHz supply square (stretch) | 4 max | 2.71 | | | mVpp |
| Phase margin of the channel's loop | 60 min | 85.6 | 86.4 | 84.5 | deg |
| Bias start-up to 90% of its current, both starts | 100 max | 18.0 | 24.4 | 14.5 | us |
| Model against transistors, gain at 1 kHz | 0.3 max | 0.0008 | 0.0008 | 0.0002 | dB |
| Tail headroom (project row) | 0.15 min | 0.436 | 0.230 | 0.664 | V |
| Mean of in - vref after release (project row) | 1 max | 0.247 | 0.228 | 0.264 | mV |
| Op-amp open-loop gain at 1 Hz (project row) | 80 min | 83.99 | 83.35 | 84.51 | dB |
| Lowest voltage across the trim legs (project row) | 0.1 min | 0.525 | 0.308 | 0.768 | V |

Beyond the three corners, `make crossings` ran the short benches at 63 corners, every process at 0 C and 70 C on 1.62 V and 1.98 V with the passives typical, low and high, and sf and fs at 1.8 V and 27 C. Every row held at every one of them. The thinnest margins are the tail headroom (0.156 V at sf, 0 C, 1.62 V with the passives low), the open-loop gain (81.3 dB at fs, 70 C, 1.62 V with the passives low), the noise (3.86 uVrms at fs, 70 C, 1.62 V with the passives high) and the supply rejection from vss (63.8 dB at ff, 0 C, 1.62 V with the passives high). Over 300 mismatch samples at tt, `make gain-mismatch` gave a mean gain of 39.904 dB with a sigma of 0.035 dB.

![Gain against frequency](gain_mudprobe.png)

Gain from the electrode to the sampling capacitor at the trimmed code, transistors and model, from the model bench of the whole run.

![Input-referred noise density](noise_mudprobe.png)

Noise density referred to the electrode over the recording band, transistors and model, from the model bench of the whole run.

## Trim procedure

The code sets the nb current of the replica diode, and R_p falls as the code rises. A step moves the low corner by 31% between codes 0 and 1 and by 9.7% between codes 6 and 7, and by 13% to 14% next to the untrimmed code (trim bench of the whole run, tt). The corner's ratio between codes hardly changes with the process corner, so one measurement at the untrimmed code picks the code.

1. Hold settle_n low through power-up as above, set code 4 and release settle_n.
2. Measure the gain at 1 kHz and find the frequency below it at which the gain is 3 dB lower. This is f4.
3. Divide the target 3.2 Hz by f4 and pick the code whose ratio in the table below lies nearest on a log scale, the lower code on a tie.
4. Measure the corner again at that code, if the test time allows.

Low corner at every code and corner, from the trim bench of the whole run (Hz):

| Code | tt | ss_cold | ff_hot | Ratio to code 4 at tt |
|---|---|---|---|---|
| 0 | 1.490 | 1.254 | 1.801 | 0.463 |
| 1 | 1.953 | 1.655 | 2.336 | 0.607 |
| 2 | 2.392 | 2.036 | 2.841 | 0.744 |
| 3 | 2.826 | 2.417 | **3.333** | 0.879 |
| 4 | **3.215** | 2.748 | 3.785 | 1 |
| 5 | 3.625 | **3.114** | 4.245 | 1.127 |
| 6 | 4.019 | 3.462 | 4.685 | 1.250 |
| 7 | 4.410 | 3.814 | 5.118 | 1.372 |

The bold entries are the codes that the trim search picks. The ratios at ss_cold and ff_hot differ from those at tt by 1.6% at most for codes 1 to 7 (ff_hot, code 1) and by 2.7% at code 0. The trim search in the benches does the same by simulation. It runs every code and picks the one nearest 3.2 Hz. At the three corners the trimmed corner lies within 4.2% of 3.2 Hz, and the untrimmed spread is 2.75 to 3.79 Hz.

Mismatch moves the corner further, because R_p follows the replica current of each channel. Over 30 fixed-seed mismatch samples at each extreme corner (trim mismatch), the trimmed corner lies between 3.02 and 3.34 Hz at ss_cold, where the search picks codes 4 to 6, and between 2.97 and 3.45 Hz at ff_hot, where it picks codes 2 and 3. That is 7.9% from 3.2 Hz at worst, well inside the specification's window of 1 to 10 Hz.

The trim acts on the low corner alone. It changes neither gain nor offset.

## Error budget

Each term comes from the parameters that the model bench extracted from the block runs of the whole run (model_parameters.spice at each corner), through the model's equations. The sum of the gain terms agrees with the transistors' ac gain within 0.002 dB.

### Gain at 1 kHz

| Term | Block | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| 1/beta of the divider ratio | divider | 40.000 | 40.000 | 40.000 | dB |
| Loop gain, 1/(1 + 1/(A0 beta)) | op-amp with its load | -0.055 | -0.059 | -0.052 | dB |
| Closed-loop high corner at 1 kHz | op-amp | -0.015 | -0.026 | -0.008 | dB |
| Electrode against C_in, 1 nF/(1 nF + C_in) | op-amp and clamp | -0.005 | -0.005 | -0.006 | dB |
| Reference's 10 ohm in series with R1 | surroundings | -0.018 | -0.016 | -0.020 | dB |
| Sum | | 39.908 | 39.895 | 39.915 | dB |
| Transistors, ac bench | | 39.907 | 39.894 | 39.913 | dB |

Mismatch adds 0.104 dB at 3 sigma (gain mismatch run), so the gain stays within 0.22 dB of 40 dB at every corner and crossing against the specification's 0.7 dB. The reference's source resistance counts in the gain because R1 returns to vref. By the same equation on the whole run's cards, a column reference of 100 ohm would cost 0.17 dB at tt, 0.16 dB at ss_cold and 0.20 dB at ff_hot, with R1 of 4.9, 5.4 and 4.3 kohm.

### Low corner

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code picked | 4 | 5 | 3 |
| R_p at that code, clamp block run | 49.2 Mohm | 50.7 Mohm | 47.5 Mohm |
| C_in of op-amp and clamp, block runs | 0.58 pF | 0.52 pF | 0.66 pF |
| 1/(2 pi R_p (1 nF + C_in)) | 3.23 Hz | 3.14 Hz | 3.35 Hz |
| Transistors, trim bench | 3.215 Hz | 3.114 Hz | 3.333 Hz |

The trim's step leaves at most half a step of error next to 3.2 Hz, about 7%, and C_in moves the corner by under 0.1%. Mismatch between channels moves R_p further. Over 30 fixed-seed samples at each extreme corner the trimmed corner lies between 2.97 and 3.45 Hz, at most 7.9% from 3.2 Hz (trim mismatch), because each channel's replica current sets its own R_p.

### Noise, 300 Hz to 7.5 kHz, referred to the electrode

The noise bench refers each device's noise to the electrode and groups it by cell and, within the op-amp, by device type (whole run). The shares add up to the total as root sum of squares.

| Source | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Op-amp | 3.26 | 3.41 | 3.17 | uVrms |
| of which NMOS mirror, load and driver | 2.70 | 2.89 | 2.55 | uVrms |
| of which their thermal part | 2.30 | 2.47 | 2.18 | uVrms |
| of which their flicker part | 1.40 | 1.50 | 1.32 | uVrms |
| of which lvt input pair | 1.83 | 1.82 | 1.88 | uVrms |
| of which pfet_01v8 tail and second-stage sources | 0.06 | 0.07 | 0.06 | uVrms |
| Divider | 0.76 | 0.77 | 0.76 | uVrms |
| Bias | 0.54 | 0.63 | 0.48 | uVrms |
| Clamp | 0.13 | 0.12 | 0.16 | uVrms |
| Surroundings (sampling switch, reference's 10 ohm, pin resistors, bias monitor) | 0.03 | 0.03 | 0.04 | uVrms |
| Total, in_uvrms | 3.39 | 3.56 | 3.30 | uVrms |

The op-amp's NMOS dominate, mostly by their thermal noise, since each mirror leg is a stack of two L = 20 um units. The model's fit of the amplifier's closed-loop input noise, white plus flicker of slope 0.85 from 1 Hz to 10 kHz, lies within 3.3% of the block run.

### Offset

| Source | Value | Run |
|---|---|---|
| Systematic input offset | 1.0 uV at tt, 3.5 uV at ss_cold, -0.6 uV at ff_hot | closed-loop block run of the whole run |
| Random input offset, sigma | 0.180 mV | offset bench, 30 samples at tt, whole run |
| Output rest, 3 sigma | vref +/- 54 mV | 100 times the input offset |

The trim does not act on offset.

## Area

Every cell is drawn, and the channel macro mudprobe places the four as instances. The areas are the figures area_um2 of the cell runs and the macro run.

| Cell | Area | Size |
|---|---|---|
| mudprobe_opamp | 44285 um2 | 167.6 x 264.2 um |
| mudprobe_clamp | 6654 um2 | 87.9 x 75.7 um |
| mudprobe_bias | 4756 um2 | 67.6 x 70.4 um |
| mudprobe_divider | 7922 um2 | 99.6 x 79.6 um |
| mudprobe, the channel macro | 77733 um2 | 178.5 x 435.4 um |

The four cells add up to 63617 um2. The macro is 22% larger, for its supply straps, the gaps that carry the signal straps and a top row that holds the divider alone. The op-amp and clamp come to 0.0509 mm2 against the project's budget of 0.03 mm2 for the core. The input pair's 16 units of W = 48 um a side and the NMOS array's W = 16 um units take most of it, and doc/failures.rst gives the crossings that set both.

Each n-well of the op-amp and the clamp lies inside a closed p-tap ring on vss, which shields it from substrate current of the neighbouring logic and which tests/test_layout.py checks on the built GDS.

The op-amp sits at the bottom of the macro with its pins on its top edge, the clamp and bias stand above it, and the divider, turned upside down so that its pins face them, is on top. vss runs up the left edge and vdd up the right edge, each on a 2.5 um met4 strap over the whole height. The LEF abstract (build/lef/mudprobe.lef, written by Magic from the GDS) gives both as pins along the straps' full length, with USE GROUND and USE POWER, gives every signal pin its direction, and covers all other metal as obstruction.

| Pin | Layer | Edge | Centre from the bottom | LEF |
|---|---|---|---|---|
| vss | met4 | left, strap | the whole height, 0 to 435.4 um | INOUT, USE GROUND |
| vdd | met4 | right, strap | the whole height, 0 to 435.4 um | INOUT, USE POWER |
| in | met3 | left | 267.7 um | INPUT |
| trim0 | met2 | left | 268.3 um | INPUT |
| trim1 | met2 | left | 267.5 um | INPUT |
| trim2 | met2 | left | 266.7 um | INPUT |
| settle_n | met2 | left | 291.0 um | INPUT |
| vref | met3 | left | 305.8 um | INPUT |
| out | met3 | right | 267.7 um | OUTPUT |

### Tiling

Channels tile in a column. Stacked at the macro's height of 435.405 um, upright or flipped about the x axis as the LEF's SYMMETRY X allows, they share the vss and vdd straps and join nothing else. Side by side, macros need a gap of at least 0.3 um, the met3 and met4 spacing of their edge pins and straps. Abutted, one macro's vdd strap would short the next one's vss and its out the next one's in. A flow that routes in, vref, trim0 to trim2 and settle_n on the left or out on the right needs its own tracks there in addition. Mirroring about the y axis is not allowed, since it would bring two outs together.

| Tiling | Errors, kit's KLayout deck | Metal joined across the two macros |
|---|---|---|
| Column, second macro at y = 435.405 um | 0 | vdd and vss on met4 |
| Column, second macro flipped about the x axis | 0 | vdd and vss on met4 |
| Row, second macro 0.3 um to the right | 0 | none |

These come from `make tiling` (runs/tiling.md).

![Channel macro](layout_mudprobe.png)

![Drawn op-amp](layout_mudprobe_opamp.png)

![Drawn clamp](layout_mudprobe_clamp.png)

![Drawn bias](layout_mudprobe_bias.png)

![Drawn divider](layout_mudprobe_divider.png)

The pictures are drawn from the GDS that `make build` writes, by layout/plot.py.

## Power-up, recovery and stability

The bias reaches 90% of its design current within 24.4 us at worst, from a 10 us supply ramp and from the zero-current state (startup bench, whole run).

With settle_n used as in the operating conditions, `in` follows vref through the settle switch. In the tran bench, vref rises with 36 ms and settle_n is released at 250 ms. Over the gain window 10 to 20 ms after release, `in` sits 0.23 to 0.26 mV below vref (settled_after_release). The output therefore rests about 25 mV below vref (0.875 V against 0.9 V at tt) and drifts by about 1 V/s, 0.880 to 0.871 V across the window at tt, because vref is still rising by about 18 uV/ms and `in` follows it only through R_p and the electrode, a time constant of about 50 ms. The tran bench removes that drift before it fits the sine.

Without settle_n, only the clamp pulls `in` to vref (settle bench, whole run, time until `in` stays within 1 mV of vref):

| Event | tt | ss_cold | ff_hot |
|---|---|---|---|
| Electrode step of -200 mV | 431 ms | 525 ms | 346 ms |
| Electrode step of +200 mV | 193 ms | 220 ms | 169 ms |
| Power-up from 0 V with the electrode at 0 V | 1335 ms | 1522 ms | 1120 ms |

With settle_n pulsed low for 1 ms from the moment of a 200 mV electrode step, the switch carries the charge instead. The recovery bench times the sampled output from the step until it last leaves a 1 mV band around its rest, release included (characterisation):

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| -200 mV | 115.5 us | 193.2 us | 86.6 us |
| +200 mV | 110.3 us | 150.3 us | 76.5 us |

The switch's on-resistance sets the pace, 3.0 kohm at tt, 5.3 kohm at ss_cold and 2.3 kohm at ff_hot with the electrode's 1 nF (r_settle of the model bench). The recovery time counts the release too, since the output must stay in the band after it. The pulse of 1 ms therefore leaves a margin of five or more.

The channel's loop has 84.5 degrees of phase margin at worst, at ff_hot (stability bench, whole run), and 84.4 degrees at worst over the crossings, at ss, 70 C and 1.98 V with the passives low (runs/crossings.md), both on the extracted cells. The op-amp alone needs a closed-loop gain of 23.9 dB (16) or more for 60 degrees of margin with a feedback network that loads nothing, where its own open-loop phase reaches -120 degrees. A resistive divider's source resistance at the input pair's gates lowers the margin, so such a divider needs more gain. The openloop bench of the op-amp's cell run writes min_gain_60deg_db of 22.1 dB at tt, 20.4 dB at ss_cold and 23.9 dB at ff_hot to its logs (build/signoff/opamp/spec/openloop/CORNER/run.log). The op-amp must not be used as a follower, whose phase margin is -11.6 degrees at ff_hot in the same log.

## Distortion and noise efficiency

The distortion bench starts from the operating point and drives the electrode with 1 kHz sines from 1 to 30 mVpp. For each it fits the last four cycles of the sampled output to the fundamental and four harmonics together with a mean and a linear drift, because the clamp is still settling slowly and a drift left in would set a floor of its own. The largest clean input is where the distortion reaches 1%, between two runs of the list (characterisation).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Distortion at 1 mVpp | 0.0023% | 0.0031% | 0.0018% |
| Distortion at 5 mVpp | 0.013% | 0.017% | 0.0092% |
| Distortion at 10 mVpp | 0.046% | 0.102% | 0.028% |
| Largest input with distortion under 1% | 14.5 mVpp | 12.8 mVpp | 16.0 mVpp |

The output swing sets the largest input, since 12.8 mVpp at ss_cold is 1.28 Vpp around vref on a 1.62 V supply.

The noise efficiency factor compares the channel's input noise with that of a lone bipolar transistor at the same supply current,

NEF = v_ni sqrt(2 I_tot / (pi U_T 4kT BW)),

with v_ni the input-referred noise over 300 Hz to 7.5 kHz, I_tot the channel's supply current, U_T = kT/q and BW = 7.2 kHz. The noise bench prints it at every corner from its own noise and supply current (whole run). Its noise runs on to 7.54 kHz, so the factor reads 0.3% high.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input-referred noise | 3.39 uVrms | 3.56 uVrms | 3.30 uVrms |
| Supply current | 20.7 uA | 16.4 uA | 27.6 uA |
| Noise efficiency factor | 7.01 | 7.19 | 6.88 |

## Behavioural model

model/mudprobe.va is a Verilog-A module, compiled by OpenVAF (`make model`) into build/model/mudprobe.osdi. It has the channel's ports vdd, vss, in, vref, out and settle_n, and reads as the channel's equations.

- R_p and C_in from `in` to vref, with R_p's thermal noise, and the rails' coupling capacitances into `in`. The electrode is not inside, since the system bench keeps its own.
- The settle switch from `in` to vref, r_settle when settle_n is low, with a smooth step around half the supply.
- The op-amp as a DC gain a0 with a first pole at gbw/a0 and a second pole, inside the divider's loop of ratio beta. The gain is a0/(1 + a0 beta) and the high corner lies near beta gbw.
- Input-referred white and flicker noise of the amplifier, an input offset vos, and the divider current into vref.
- Each rail reaches the output in phase and through a derivative, both taken from the amplifier's response at 1 kHz.
- A smooth limit keeps the output 50 mV inside each rail.

Every filter and the settle switch are built from internal nodes, ddt and smooth functions, since OpenVAF is continuous-time only. The model has no trim pins, and the trim enters through R_p at the trimmed code. It follows the power-up rule, recovery through the settle switch and clipping at the rails, but not slewing, the bias's start-up or the op-amp's own recovery from a rail.

### Parameters

The model bench (`python3 -m mudprobe.model`, the model bench of the whole run) runs the trim search, then the divider, the op-amp open and closed loop with its real load, and the clamp at the picked code, each through signoff's corner header and netlists. It writes the parameters to model_parameters.spice in its run folder.

| Parameter | Meaning | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rp | clamp resistance at the picked code (ohm) | 49.2e6 | 50.7e6 | 47.5e6 |
| cin | capacitance from in to vref (F) | 0.576e-12 | 0.524e-12 | 0.656e-12 |
| c_vdd, c_vss | capacitance from each rail to in, with its sign (F) | 97e-15, 93e-15 | 115e-15, 86e-15 | 92e-15, 97e-15 |
| r_settle | settle switch's on-resistance, clamp block run with settle_n low (ohm) | 3.02e3 | 5.27e3 | 2.25e3 |
| beta | divider ratio | 0.0100 | 0.0100 | 0.0100 |
| r_divider | divider resistance (ohm) | 488e3 | 545e3 | 430e3 |
| a0 | op-amp gain at 1 Hz | 15827 | 14708 | 16800 |
| gbw | gain-bandwidth at the loop's crossover (Hz) | 1.553e6 | 1.196e6 | 2.055e6 |
| f_second | second pole from the phase at the crossover (Hz) | 198e3 | 184e3 | 213e3 |
| vos | systematic input offset (V) | 1.0e-6 | 3.5e-6 | -0.6e-6 |
| noise_white | white density (V^2/Hz) | 1.30e-15 | 1.40e-15 | 1.23e-15 |
| noise_flicker, noise_exponent | flicker density at 1 Hz (V^2/Hz) and slope | 2.10e-13, 0.85 | 2.35e-13, 0.85 | 1.85e-13, 0.85 |
| gain_vdd, tau_vdd | vdd to out, in phase and derivative (s) | 7.9e-5, 1.04e-6 | -3.5e-4, 1.27e-6 | 1.1e-4, 8.5e-7 |
| gain_vss, tau_vss | vss to out, in phase and derivative (s) | 3.4e-3, 7.3e-6 | 5.6e-3, 9.6e-6 | 2.1e-3, 5.3e-6 |
| vdd_nominal | supply of the corner (V) | 1.8 | 1.62 | 1.98 |

### Model against transistors

The model runs in the same electrode fixture as the transistors, at the same code. The row model_gain holds the gain error at 1 kHz to 0.3 dB. The other figures are printed beside it.

| Figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| Gain at 1 kHz (dB) | 39.9062 | 39.9070 | 39.8933 | 39.8940 | 39.9131 | 39.9128 |
| Low corner (Hz) | 3.2150 | 3.2153 | 3.1141 | 3.1143 | 3.3330 | 3.3329 |
| High corner (Hz) | 17029 | 17258 | 12972 | 13006 | 22942 | 23087 |
| Noise, 300 Hz to 7.5 kHz (uVrms) | 3.392 | 3.393 | 3.539 | 3.558 | 3.278 | 3.299 |
| Supply rejection from vdd (dB) | 78.81 | 78.96 | 77.57 | 77.63 | 79.56 | 79.69 |
| Supply rejection from vss (dB) | 66.50 | 66.46 | 64.13 | 64.03 | 69.09 | 68.94 |

The model's high corner lies 0.3% to 1.3% below the transistors'.

### Use in ngspice

Load the compiled model before the netlist, give each instance a name that starts with N, and take the card of the wanted corner from the model bench's run folder. model_parameters.spice holds one `.model channel_model mudprobe ...` line. An instance has the ports vdd, vss, in, vref, out and settle_n, in that order.

- vos is an instance parameter. The card holds the corner's systematic offset, and each instance may set its own, for example a draw from the offset sigma above.
- settle_n ties `in` to vref through r_settle, the settle switch's on-resistance from a block run of the clamp with settle_n low, and opens when it is high. It switches smoothly around half the supply.
- The output stays between the rails, 50 mV inside each once the supply is up, and bends into that limit over about 20 mV. By the model's equations the limit changes the gain by under 0.0001 dB within 0.5 V of vref.

The system bench applies the power-up rule to the model as to the chip. It holds settle_n low while the reference rises and releases it 1 ms or more after vref is within 1 mV of its final value. A bench that releases it earlier sees the output at a rail, as the transistors would show.

```
* two mudprobe channels as their model, powered up by the datasheet's rule
.include model_parameters.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
* The reference rises with 36 ms and is within 1 mV of vdd/2 at 245 ms.
vground vss 0 0
vsupply vdd vss dc {vdd} pwl(0 0 10u {vdd})
vreference vref_source vss dc {vdd/2} exp(0 {vdd/2} 0 36m 1e3 36m)
rreference vref_source vref 10

* SETTLE_N
* Low from power-up, released at 250 ms, 5 ms after the reference settles.
vsettle settle_source vss dc {vdd} pwl(0 0 250m 0 250.001m {vdd})
rsettle settle_source settle_n 1k

* CHANNELS
* Each instance sets its own offset.
vsignal1 sig1 vss dc 0 sin(0 25u 1k 255m)
velectrode1 electrode1 sig1 -0.2
celectrode1 electrode1 in1 1n
nchannel1 vdd vss in1 vref out1 settle_n channel_model vos=0.21m
rsample1 out1 sample1 1k
csample1 sample1 vss 2p

velectrode2 electrode2 vss 0.2
celectrode2 electrode2 in2 1n
nchannel2 vdd vss in2 vref out2 settle_n channel_model vos=-0.35m
rsample2 out2 sample2 1k
csample2 sample2 vss 2p

.control
pre_osdi build/model/mudprobe.osdi
tran 20u 270m uic
.endc
```

The system bench keeps the electrode, the sampling load and the reference's source resistance outside the model, as the transistors' fixture does.

### Crosstalk through the shared reference

Channels that share one column reference cross into each other through its source resistance, because each divider's lower leg R1 returns its signal current to vref. model/array.spice is the example. It places 16 model channels on one reference behind a source resistance, each with its own electrode (1 nF, DC from -200 to +200 mV across the channels), sampling load and an offset drawn from the sigma above at a fixed seed. model/array.py wrote the deck. settle_n is held low through the reference's rise and released at 250 ms, and channel 0 gets a 50 uVpp 1 kHz sine from 255 ms. The deck runs the power-up twice, without and with the sine, and compares the outputs over 10 ms from 260 ms, so that their common drift after release drops out.

`make array` runs it for three source resistances on the card of its own model bench run at tt, with the cells as signoff/mudprobe.toml configures them, and records what both printed in runs/array.md. The figures below come from that run and are the model's.

| Reference source resistance | Gain of channel 0 at 1 kHz | Worst crosstalk into the other 15 |
|---|---|---|
| 1 ohm | 39.922 dB | -73.96 dB |
| 10 ohm | 39.907 dB | -54.20 dB |
| 100 ohm | 39.791 dB | -36.25 dB |

The crosstalk is the same into every channel and follows the source resistance over R1, about 4.9 kohm. It lies 0.4 dB under that ratio at 10 ohm, mostly because the other channels' outputs return part of the disturbance to vref. Each tenfold lower source resistance gains about 20 dB. The reference's resistance also costs the driven channel gain, 0.13 dB at 100 ohm against 1 ohm, less than a lone channel would lose for the same reason.
