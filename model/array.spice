* mudprobe array of 16 model channels sharing one reference
* Written by model/array.py, which draws each channel's offset at a fixed seed.

* Run from a folder that holds mudprobe.osdi and a model_parameters.spice from the model
* bench. Set the reference's source resistance with ngspice -D reference_resistance=OHM.
.include model_parameters.spice

* SEQUENCE
* The card is the model bench's at tt, so the supply is 1.8 V. The reference rises with
* 36 ms and is within 1 mV of vdd/2 at 245 ms. settle_n stays low until 250 ms, and
* channel 0 gets a 50 uVpp 1 kHz sine from 255 ms.
.param vdd=1.8
.param reference_resistance=10
.param reference_tau=36m
.param release=250m
.param signal_start=255m
.param signal_amplitude=25u

* SUPPLY, REFERENCE AND SETTLE_N
vground vss 0 0
vsupply vdd vss dc {vdd} pwl(0 0 10u {vdd})
vreference vref_source vss dc {vdd/2} exp(0 {vdd/2} 0 {reference_tau} 1e3 {reference_tau})
rreference vref_source vref {reference_resistance}
vsettle settle_source vss dc {vdd} pwl(0 0 {release} 0 {release+1u} {vdd})
rsettle settle_source settle_n 1k

* CHANNEL 0
vsignal0 sig0 vss dc 0 sin(0 {signal_amplitude} 1k {signal_start})
velectrode0 electrode0 sig0 -0.2
celectrode0 electrode0 in0 1n
nchannel0 vdd vss in0 vref out0 settle_n channel_model vos=0.000103
rsample0 out0 sample0 1k
csample0 sample0 vss 2p

* CHANNEL 1
vsignal1 sig1 vss 0
velectrode1 electrode1 sig1 -0.173333
celectrode1 electrode1 in1 1n
nchannel1 vdd vss in1 vref out1 settle_n channel_model vos=0.0002448
rsample1 out1 sample1 1k
csample1 sample1 vss 2p

* CHANNEL 2
vsignal2 sig2 vss 0
velectrode2 electrode2 sig2 -0.146667
celectrode2 electrode2 in2 1n
nchannel2 vdd vss in2 vref out2 settle_n channel_model vos=9.847e-05
rsample2 out2 sample2 1k
csample2 sample2 vss 2p

* CHANNEL 3
vsignal3 sig3 vss 0
velectrode3 electrode3 sig3 -0.12
celectrode3 electrode3 in3 1n
nchannel3 vdd vss in3 vref out3 settle_n channel_model vos=-0.0003883
rsample3 out3 sample3 1k
csample3 sample3 vss 2p

* CHANNEL 4
vsignal4 sig4 vss 0
velectrode4 electrode4 sig4 -0.0933333
celectrode4 electrode4 in4 1n
nchannel4 vdd vss in4 vref out4 settle_n channel_model vos=0.0002698
rsample4 out4 sample4 1k
csample4 sample4 vss 2p

* CHANNEL 5
vsignal5 sig5 vss 0
velectrode5 electrode5 sig5 -0.0666667
celectrode5 electrode5 in5 1n
nchannel5 vdd vss in5 vref out5 settle_n channel_model vos=0.000133
rsample5 out5 sample5 1k
csample5 sample5 vss 2p

* CHANNEL 6
vsignal6 sig6 vss 0
velectrode6 electrode6 sig6 -0.04
celectrode6 electrode6 in6 1n
nchannel6 vdd vss in6 vref out6 settle_n channel_model vos=-0.00016
rsample6 out6 sample6 1k
csample6 sample6 vss 2p

* CHANNEL 7
vsignal7 sig7 vss 0
velectrode7 electrode7 sig7 -0.0133333
celectrode7 electrode7 in7 1n
nchannel7 vdd vss in7 vref out7 settle_n channel_model vos=0.0001732
rsample7 out7 sample7 1k
csample7 sample7 vss 2p

* CHANNEL 8
vsignal8 sig8 vss 0
velectrode8 electrode8 sig8 0.0133333
celectrode8 electrode8 in8 1n
nchannel8 vdd vss in8 vref out8 settle_n channel_model vos=0.0001086
rsample8 out8 sample8 1k
csample8 sample8 vss 2p

* CHANNEL 9
vsignal9 sig9 vss 0
velectrode9 electrode9 sig9 0.04
celectrode9 electrode9 in9 1n
nchannel9 vdd vss in9 vref out9 settle_n channel_model vos=8.765e-05
rsample9 out9 sample9 1k
csample9 sample9 vss 2p

* CHANNEL 10
vsignal10 sig10 vss 0
velectrode10 electrode10 sig10 0.0666667
celectrode10 electrode10 in10 1n
nchannel10 vdd vss in10 vref out10 settle_n channel_model vos=8.47e-06
rsample10 out10 sample10 1k
csample10 sample10 vss 2p

* CHANNEL 11
vsignal11 sig11 vss 0
velectrode11 electrode11 sig11 0.0933333
celectrode11 electrode11 in11 1n
nchannel11 vdd vss in11 vref out11 settle_n channel_model vos=0.0001629
rsample11 out11 sample11 1k
csample11 sample11 vss 2p

* CHANNEL 12
vsignal12 sig12 vss 0
velectrode12 electrode12 sig12 0.12
celectrode12 electrode12 in12 1n
nchannel12 vdd vss in12 vref out12 settle_n channel_model vos=-0.0002195
rsample12 out12 sample12 1k
csample12 sample12 vss 2p

* CHANNEL 13
vsignal13 sig13 vss 0
velectrode13 electrode13 sig13 0.146667
celectrode13 electrode13 in13 1n
nchannel13 vdd vss in13 vref out13 settle_n channel_model vos=-4.855e-05
rsample13 out13 sample13 1k
csample13 sample13 vss 2p

* CHANNEL 14
vsignal14 sig14 vss 0
velectrode14 electrode14 sig14 0.173333
celectrode14 electrode14 in14 1n
nchannel14 vdd vss in14 vref out14 settle_n channel_model vos=-0.0001437
rsample14 out14 sample14 1k
csample14 sample14 vss 2p

* CHANNEL 15
vsignal15 sig15 vss 0
velectrode15 electrode15 sig15 0.2
celectrode15 electrode15 in15 1n
nchannel15 vdd vss in15 vref out15 settle_n channel_model vos=0.0001785
rsample15 out15 sample15 1k
csample15 sample15 vss 2p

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
linearize v(sample0) v(sample1) v(sample2) v(sample3) v(sample4) v(sample5) v(sample6) v(sample7) v(sample8) v(sample9) v(sample10) v(sample11) v(sample12) v(sample13) v(sample14) v(sample15) v(vref)
set baseline = $curplot
alterparam signal_amplitude = 25u
reset
tran 10u 270m uic
linearize v(sample0) v(sample1) v(sample2) v(sample3) v(sample4) v(sample5) v(sample6) v(sample7) v(sample8) v(sample9) v(sample10) v(sample11) v(sample12) v(sample13) v(sample14) v(sample15) v(vref) v(sig0)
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
let input_sine = mean(v(sig0)[first,last]*sin(phase))
let input_cosine = mean(v(sig0)[first,last]*cos(phase))
let input_amplitude = 2*sqrt(input_sine^2 + input_cosine^2)
let amplitude = vector(16)
let rest = vector(16)
let channel = 0
dowhile channel < 16
  set index = $&channel
  let difference = v(sample$index)[first,last] - {$baseline}.v(sample$index)[first,last]
  let output_sine = mean(difference*sin(phase))
  let output_cosine = mean(difference*cos(phase))
  let amplitude[channel] = 2*sqrt(output_sine^2 + output_cosine^2)
  let rest[channel] = 1e3*mean(v(sample$index)[first,last] - v(vref)[first,last])
  let channel = channel + 1
end

* GAIN AND CROSSTALK
let gain_db = 20*log10(amplitude[0]/input_amplitude)
echo "gain_db = $&gain_db (channel 0)"
let crosstalk_db = 20*log10(amplitude/amplitude[0])
let worst = -1000
let channel = 0
dowhile channel < 16
  set index = $&channel
  let channel_rest = rest[channel]
  if channel eq 0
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
