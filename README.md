# mudprobe

mudprobe is one recording channel of a microelectrode-array sensor chip for cell cultures, built on SKY130 with 1.8 V devices. It takes a capacitive electrode's action potentials (300 Hz to 7.5 kHz), clamps the electrode's random DC potential of up to 200 mV to a mid-rail reference, and hands the signal at 40 dB to a column ADC's 2 pF sampling capacitor behind its 1 kohm switch. The low corner is set by a subthreshold PMOS pseudo-resistor with a 3-bit trim against the electrode's 1 nF. The channel runs from one supply of 1.62 to 1.98 V over 0 to 70 C.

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

The op-amp is a non-inverting amplifier of gain 1 + R2/R1 = 100. The clamp holds `in` at vref, and the divider's lower leg returns to vref, so the output rests at vref plus 100 times the input offset.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal (1.62 to 1.98 V) and ground |
| in | analog in | electrode, non-inverting input |
| vref | analog in | mid-rail reference (vdd/2) from the column; it sinks the signal current vin/R1, and its noise and ripple reach the input one to one, so it must reject supply ripple by 53 dB or more at 1 kHz |
| out | analog out | to the ADC's sampling switch (1 kohm) and 2 pF |
| trim0, trim1, trim2 | digital in | static trim of the low corner at vss or vdd levels; the untrimmed code is 4 (100b) |
| settle_n | digital in | low ties `in` to vref; low at power-up, high to record |

settle_n must stay low until vref is within 1 mV of its final value, and for at least 1 ms after that. A column reference filtered to reject supply ripple rises with a time constant near 36 ms and needs about 250 ms to get there. Released earlier, the clamp alone must pull `in` after vref and the output sits at a rail for seconds.

## Blocks

| Cell | File | Content | Design current |
|---|---|---|---|
| mudprobe_bias | circuit/bias.spice | beta multiplier with a res_high_po R_B, a start-up injector and pb decoupling to vdd | 2.2 uA |
| mudprobe_opamp | circuit/opamp.spice | two-stage Miller op-amp, lvt input pair of 16 units of W = 24 um and L = 7 um a side in the tail's well, NMOS mirror of stacked L = 20 um units, 2.9 pF MIM | 6 uA tail, 12 uA second stage |
| mudprobe_clamp | circuit/clamp.spice | Mp as 16 lvt units in series, replica of 17 in parallel, nb legs switched by the trim pins, lvt settle switch | under 0.3 uA |
| mudprobe_divider | circuit/divider.spice | 100 res_high_po units of W = 1.41 um and L = 20 um, written by circuit/divider.py | none at rest |

circuit/mudprobe.spice is the channel top, which only connects the four cells. The currents above are those the sizes set. The measured total is 37.0 uW at tt in the tran bench (table below). Every MOS has junction areas, and each block carries estimated wire loads on its long nets as labelled capacitors until the core is drawn.

## Results

Figures from the last whole run, `signoff run signoff/mudprobe.toml`, on schematic netlists with estimated wire loads. Each row is judged at tt, ss_cold and ff_hot unless the corner column names one, and the value is the worst of them.

| Row | Figure | Limit | Worst | Corner of the worst | Netlist | Bench alone |
|---|---|---|---|---|---|---|
| function_typical | tran.gain_db | 39.3 to 40.7 dB | 39.90 dB | tt, vdc -0.2 and +0.2 V alike | schematic | `signoff sim signoff/mudprobe.toml tran --corner tt` |
| function | tran.gain_db | 39.3 to 40.7 dB | 39.90 dB | tt | schematic | `signoff sim signoff/mudprobe.toml tran` |
| gain_1k | ac.gain_db | 39.3 to 40.7 dB | 39.90 dB | ss_cold | schematic | `signoff sim signoff/mudprobe.toml ac` |
| f_low | trim.f_low_hz | 1 to 10 Hz | 3.11 Hz (code 5) | ss_cold | schematic | `signoff sim signoff/mudprobe.toml trim` |
| f_low_untrimmed | trim.f_low_untrimmed_hz | printed only | 2.74 to 3.77 Hz | ss_cold, ff_hot | schematic | `signoff sim signoff/mudprobe.toml trim` |
| f_high | ac.f_high_hz | 7500 Hz min | 20426 Hz | ss_cold | schematic | `signoff sim signoff/mudprobe.toml ac` |
| noise | noise.in_uvrms | 6 uVrms max | 3.04 uVrms | ss_cold | schematic | `signoff sim signoff/mudprobe.toml noise` |
| psrr_vdd | psrr.vdd_db | 50 dB min | 84.8 dB | ff_hot | schematic | `signoff sim signoff/mudprobe.toml psrr` |
| psrr_vss | psrr.vss_db | 50 dB min | 67.2 dB | ss_cold | schematic | `signoff sim signoff/mudprobe.toml psrr` |
| offset_sigma | offset.vos_mv | 1.5 mV max | 0.279 mV | tt, 30 samples | schematic | `signoff sim signoff/mudprobe.toml offset --corner tt` |
| power | tran.power_uw | 60 uW max | 37.0 uW | tt | schematic | `signoff sim signoff/mudprobe.toml tran --corner tt` |
| supply_ripple | ripple.out_mvpp | 4 mVpp max (stretch) | 1.88 mVpp | tt | schematic | `signoff sim signoff/mudprobe.toml ripple --corner tt` |
| stability | stability.phase_margin_deg | 60 deg min | 93.3 deg | ss_cold | schematic | `signoff sim signoff/mudprobe.toml stability` |
| startup | startup.time_us | 100 us max | 21.6 us | ss_cold | schematic | `signoff sim signoff/mudprobe.toml startup` |
| clamp_recovery | settle.recovery_ms | printed only | 1534 ms (after power-up) | ss_cold | schematic | `signoff sim signoff/mudprobe.toml settle` |
| model_gain | model.gain_error_db | 0.3 dB max | no value, model not built | | | |
| tail_headroom (own) | tran.headroom_v | 0.15 V min | 0.157 V | ss_cold | schematic | `signoff sim signoff/mudprobe.toml tran` |
| settled_after_release (own) | tran.input_error_mv | 1 mV max | 0.264 mV | ff_hot | schematic | `signoff sim signoff/mudprobe.toml tran` |
| open_loop_gain (own) | openloop.a0_db | 80 dB min | 81.8 dB | ss_cold | schematic | `signoff sim signoff/mudprobe.toml openloop` |
| trim_legs (own) | trim.leg_vds_v | 0.1 V min | 0.308 V | ss_cold | schematic | `signoff sim signoff/mudprobe.toml trim` |

The run ended in SIGNOFF OPEN, with model_gain the one open row. Rows marked own are the project's, in signoff/mudprobe.toml; the rest are the specification's. The tail headroom at ss_cold clears its 0.15 V row by only 7 mV.

Rows still open, with their reasons, are listed in signoff/pending, which CI prints. The drawn core, the Verilog-A model, the planted faults and the datasheet are not built yet.

## Tools

- `signoff`, the project's sign-off command, must be on PATH. It judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, and is not a sign-off.
- ngspice 45 and the sky130A kit under $PDK_ROOT.
- Python 3.11 with numpy and pytest (pinned in .ci/run). The specification also names scipy and klayout. No code imports scipy yet, and klayout comes with the layout, so CI installs neither for now.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the main function (power-up, settle release and a 50 uVpp sine at 1 kHz) at tt and prints its gain |
| `make test` | runs the measurement tests under tests/ |
| `make check` | builds the generated netlists, runs the tests and `signoff run` on each configuration in signoff/ |
| `.ci/run` | installs what CI uses and runs `make check` |

The benches are plain ngspice decks in bench/, one for each row of the limits, sharing bench/fixture.spice. The trim search is a Python command (`python3 -m mudprobe.trim`) that simulates every code and picks the one whose low corner lies nearest 3.2 Hz on a log scale. doc/design_review.rst keeps the review of the plan, and doc/failures.rst the design failures met so far.
