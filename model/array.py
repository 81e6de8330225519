"""Writes model/array.spice, sixteen model channels sharing one reference, with offsets drawn at a fixed seed."""

import sys
from pathlib import Path

import numpy as np

CHANNELS = 16
DRIVEN = 0
SEED = 1

# The datasheet's input offset sigma, from the offset bench at tt.
OFFSET_SIGMA_V = 0.298e-3
ELECTRODE_DC_V = 0.2

DECK = Path(__file__).resolve().parent / "array.spice"

HEAD = """* mudprobe array of 16 model channels sharing one reference
* Written by model/array.py, which draws each channel's offset at a fixed seed.

* Run from a folder that holds mudprobe.osdi and a model_parameters.spice from the model
* bench. Set the reference's source resistance with ngspice -D reference_resistance=OHM.
.include model_parameters.spice

* SEQUENCE
* The card is the model bench's at tt, so the supply is 1.8 V. The reference rises with
* 36 ms and is within 1 mV of vdd/2 at 245 ms. settle_n stays low until 250 ms, and
* channel {driven} gets a 50 uVpp 1 kHz sine from 255 ms.
.param vdd=1.8
.param reference_resistance=10
.param reference_tau=36m
.param release=250m
.param signal_start=255m
.param signal_amplitude=25u

* SUPPLY, REFERENCE AND SETTLE_N
vground vss 0 0
vsupply vdd vss dc {{vdd}} pwl(0 0 10u {{vdd}})
vreference vref_source vss dc {{vdd/2}} exp(0 {{vdd/2}} 0 {{reference_tau}} 1e3 {{reference_tau}})
rreference vref_source vref {{reference_resistance}}
vsettle settle_source vss dc {{vdd}} pwl(0 0 {{release}} 0 {{release+1u}} {{vdd}})
rsettle settle_source settle_n 1k
"""

CHANNEL = """
* CHANNEL {index}
v{signal_name} sig{index} vss {signal}
velectrode{index} electrode{index} sig{index} {dc:.6g}
celectrode{index} electrode{index} in{index} 1n
nchannel{index} vdd vss in{index} vref out{index} settle_n channel_model vos={vos:.4g}
rsample{index} out{index} sample{index} 1k
csample{index} sample{index} vss 2p
"""

CONTROL = """
.control
set num_threads=1
pre_osdi mudprobe.osdi
if $?reference_resistance
  alterparam reference_resistance = $reference_resistance
end

* POWER-UP WITHOUT AND WITH THE SINE
* Both runs are put on one 10 us grid, so the difference holds the sine and what it crosses
* into, while the outputs' common drift after release cancels.
alterparam signal_amplitude = 0
reset
tran 10u 270m uic
linearize {samples} v(vref)
set baseline = $curplot
alterparam signal_amplitude = 25u
reset
tran 10u 270m uic
linearize {samples} v(vref) v(sig{driven})
let resistance = @rreference[resistance]
echo "reference_resistance = $&resistance ohm"
let window_start = time[26000]
let window_stop = time[26999]
echo "window $&window_start to $&window_stop s"

* AMPLITUDES AT 1 KHZ
* The 1000 points from 260 ms hold ten whole cycles, on which sine and cosine are orthogonal.
let first = 26000
let last = 26999
let phase = 2*pi*1k*(time[first,last] - 255m)
let input_sine = mean(v(sig{driven})[first,last]*sin(phase))
let input_cosine = mean(v(sig{driven})[first,last]*cos(phase))
let input_amplitude = 2*sqrt(input_sine^2 + input_cosine^2)
let amplitude = vector({channels})
let rest = vector({channels})
let channel = 0
dowhile channel < {channels}
  set index = $&channel
  let difference = v(sample$index)[first,last] - {{$baseline}}.v(sample$index)[first,last]
  let output_sine = mean(difference*sin(phase))
  let output_cosine = mean(difference*cos(phase))
  let amplitude[channel] = 2*sqrt(output_sine^2 + output_cosine^2)
  let rest[channel] = 1e3*mean(v(sample$index)[first,last] - v(vref)[first,last])
  let channel = channel + 1
end

* GAIN AND CROSSTALK
let gain_db = 20*log10(amplitude[{driven}]/input_amplitude)
echo "gain_db = $&gain_db (channel {driven})"
let crosstalk_db = 20*log10(amplitude/amplitude[{driven}])
let worst = -1000
let channel = 0
dowhile channel < {channels}
  set index = $&channel
  let channel_rest = rest[channel]
  if channel eq {driven}
    echo "channel $index driven, output $&channel_rest mV from vref"
  else
    let channel_crosstalk = crosstalk_db[channel]
    echo "channel $index crosstalk_db = $&channel_crosstalk, output $&channel_rest mV from vref"
    if channel_crosstalk gt worst
      let worst = channel_crosstalk
    end
  end
  let channel = channel + 1
end
echo "worst_crosstalk_db = $&worst"
.endc

.end
"""


def deck_text():
    generator = np.random.default_rng(SEED)
    offsets = generator.normal(0.0, OFFSET_SIGMA_V, CHANNELS)
    electrodes = np.linspace(-ELECTRODE_DC_V, ELECTRODE_DC_V, CHANNELS)

    text = HEAD.format(driven=DRIVEN)
    for index in range(CHANNELS):
        if index == DRIVEN:
            signal = "dc 0 sin(0 {signal_amplitude} 1k {signal_start})"
        else:
            signal = "0"
        text += CHANNEL.format(
            index=index,
            signal_name=f"signal{index}",
            signal=signal,
            dc=electrodes[index],
            vos=offsets[index],
        )
    samples = " ".join(f"v(sample{index})" for index in range(CHANNELS))
    text += CONTROL.format(samples=samples, driven=DRIVEN, channels=CHANNELS)
    return text


def main():
    DECK.write_text(deck_text())
    print(f"wrote {DECK}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
