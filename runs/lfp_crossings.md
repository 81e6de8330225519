# Crossing corners of the LFP variant

Written by make lfp-crossings, which copies what each command below printed.

## lfp_stability

```
$ signoff sim sweeps/lfp_crossings.toml lfp_stability
lfp_stability tt: loop_low=43.107..43.2, phase_low=-0.67241..-0.656, negative_feedback=43.107..43.2, crossover=16105..16113, crossover_phase=265.49..265.61, phase_margin_deg=85.485..85.609
lfp_stability ss_cold: loop_low=42.813..42.836, phase_low=-0.77195..-0.76028, negative_feedback=42.813..42.836, crossover=12234..12246, crossover_phase=266.09..266.24, phase_margin_deg=86.09..86.243
lfp_stability ff_hot: loop_low=31.613..32.432, phase_low=-0.23219..-0.2194, negative_feedback=31.613..32.432, crossover=21142..21196, crossover_phase=-94.521..-94.284, phase_margin_deg=85.479..85.716
lfp_stability tt_cold_low_rc_low: loop_low=42.616..42.642, phase_low=-0.57771..-0.57203, negative_feedback=42.616..42.642, crossover=19251..19251, crossover_phase=265.06..265.2, phase_margin_deg=85.063..85.199
lfp_stability tt_cold_low_rc_high: loop_low=42.79..42.825, phase_low=-0.77783..-0.76413, negative_feedback=42.79..42.825, crossover=12138..12147, crossover_phase=266.18..266.34, phase_margin_deg=86.183..86.341
lfp_stability tt_cold_high_rc_low: loop_low=43.327..43.352, phase_low=-0.59421..-0.58864, negative_feedback=43.327..43.352, crossover=20483..20485, crossover_phase=264.88..265.01, phase_margin_deg=84.877..85.009
lfp_stability tt_cold_high_rc_high: loop_low=43.458..43.49, phase_low=-0.79615..-0.78296, negative_feedback=43.458..43.49, crossover=12902..12910, crossover_phase=266.06..266.22, phase_margin_deg=86.064..86.219
lfp_stability tt_hot_low_rc_low: loop_low=37.465..38.517, phase_low=-0.389..-0.34953, negative_feedback=37.465..38.517, crossover=20613..20664, crossover_phase=-95.17..-95.083, phase_margin_deg=84.83..84.917
lfp_stability tt_hot_low_rc_high: loop_low=38.122..39.35, phase_low=-0.52051..-0.44749, negative_feedback=38.122..39.35, crossover=13202..13235, crossover_phase=-93.778..266.17, phase_margin_deg=86.167..86.222
lfp_stability tt_hot_high_rc_low: loop_low=38.129..39.193, phase_low=-0.39593..-0.35566, negative_feedback=38.129..39.193, crossover=21702..21749, crossover_phase=-95.379..-95.297, phase_margin_deg=84.621..84.703
lfp_stability tt_hot_high_rc_high: loop_low=38.772..40.004, phase_low=-0.53338..-0.45911, negative_feedback=38.772..40.004, crossover=13876..13907, crossover_phase=-93.938..266.01, phase_margin_deg=86.011..86.062
lfp_stability ss_cold_low_rc_low: loop_low=42.551..42.566, phase_low=-0.5686..-0.56386, negative_feedback=42.551..42.566, crossover=19398..19401, crossover_phase=264.98..265.12, phase_margin_deg=84.983..85.121
lfp_stability ss_cold_high_rc_low: loop_low=43.361..43.374, phase_low=-0.58744..-0.58277, negative_feedback=43.361..43.374, crossover=20718..20719, crossover_phase=264.81..264.94, phase_margin_deg=84.808..84.943
lfp_stability ss_cold_high_rc_high: loop_low=43.508..43.528, phase_low=-0.79039..-0.77913, negative_feedback=43.508..43.528, crossover=13037..13048, crossover_phase=265.98..266.13, phase_margin_deg=85.979..86.132
lfp_stability ss_hot_low_rc_low: loop_low=41.986..42.322, phase_low=-0.54761..-0.51771, negative_feedback=41.986..42.322, crossover=20956..20987, crossover_phase=264.45..264.49, phase_margin_deg=84.45..84.492
lfp_stability ss_hot_low_rc_high: loop_low=42.528..42.872, phase_low=-0.73003..-0.66726, negative_feedback=42.528..42.872, crossover=13409..13428, crossover_phase=265.83..265.91, phase_margin_deg=85.83..85.907
lfp_stability ss_hot_high_rc_low: loop_low=42.798..43.151, phase_low=-0.56644..-0.535, negative_feedback=42.798..43.151, crossover=22101..22131, crossover_phase=264.27..264.31, phase_margin_deg=84.266..84.306
lfp_stability ss_hot_high_rc_high: loop_low=43.249..43.599, phase_low=-0.75426..-0.69077, negative_feedback=43.249..43.599, crossover=14106..14124, crossover_phase=265.69..265.77, phase_margin_deg=85.694..85.768
lfp_stability ff_cold_low_rc_low: loop_low=42.194..42.278, phase_low=-0.56503..-0.55618, negative_feedback=42.194..42.278, crossover=19039..19043, crossover_phase=265.16..265.28, phase_margin_deg=85.158..85.281
lfp_stability ff_cold_low_rc_high: loop_low=42.38..42.473, phase_low=-0.75812..-0.73954, negative_feedback=42.38..42.473, crossover=12021..12026, crossover_phase=266.29..266.44, phase_margin_deg=86.288..86.438
lfp_stability ff_cold_high_rc_low: loop_low=42.92..43.005, phase_low=-0.58219..-0.57325, negative_feedback=42.92..43.005, crossover=20224..20230, crossover_phase=264.97..265.09, phase_margin_deg=84.968..85.087
lfp_stability ff_cold_high_rc_high: loop_low=43.079..43.17, phase_low=-0.77905..-0.76075, negative_feedback=43.079..43.17, crossover=12761..12765, crossover_phase=266.16..266.31, phase_margin_deg=86.16..86.307
lfp_stability ff_hot_low_rc_low: loop_low=30.937..31.762, phase_low=-0.22975..-0.21686, negative_feedback=30.937..31.762, crossover=20086..20144, crossover_phase=-94.252..-93.998, phase_margin_deg=85.748..86.002
lfp_stability ff_hot_low_rc_high: loop_low=30.863..31.922, phase_low=-0.27141..-0.24745, negative_feedback=30.863..31.922, crossover=12878..12924, crossover_phase=-92.946..-92.668, phase_margin_deg=87.055..87.332
lfp_stability ff_hot_high_rc_high: loop_low=31.522..32.569, phase_low=-0.27698..-0.25295, negative_feedback=31.522..32.569, crossover=13534..13577, crossover_phase=-93.159..-92.901, phase_margin_deg=86.841..87.099
lfp_stability sf_cold_low_rc_low: loop_low=42.801..42.814, phase_low=-0.57866..-0.57269, negative_feedback=42.801..42.814, crossover=19348..19352, crossover_phase=265.07..265.21, phase_margin_deg=85.073..85.206
lfp_stability sf_cold_low_rc_high: loop_low=42.98..43.001, phase_low=-0.78256..-0.76708, negative_feedback=42.98..43.001, crossover=12228..12232, crossover_phase=266.23..266.39, phase_margin_deg=86.234..86.391
lfp_stability sf_cold_high_rc_low: loop_low=43.379..43.39, phase_low=-0.58882..-0.58315, negative_feedback=43.379..43.39, crossover=20652..20659, crossover_phase=264.87..265, phase_margin_deg=84.874..85.001
lfp_stability sf_cold_high_rc_high: loop_low=43.548..43.566, phase_low=-0.79246..-0.77784, negative_feedback=43.548..43.566, crossover=13032..13036, crossover_phase=266.1..266.26, phase_margin_deg=86.102..86.256
lfp_stability sf_hot_low_rc_low: loop_low=42.926..43.09, phase_low=-0.58295..-0.56092, negative_feedback=42.926..43.09, crossover=20949..20973, crossover_phase=264.45..264.51, phase_margin_deg=84.451..84.507
lfp_stability sf_hot_low_rc_high: loop_low=43.299..43.472, phase_low=-0.77204..-0.7206, negative_feedback=43.299..43.472, crossover=13392..13407, crossover_phase=265.82..265.9, phase_margin_deg=85.817..85.901
lfp_stability sf_hot_high_rc_low: loop_low=43.515..43.68, phase_low=-0.59586..-0.57386, negative_feedback=43.515..43.68, crossover=22064..22089, crossover_phase=264.26..264.31, phase_margin_deg=84.257..84.31
lfp_stability sf_hot_high_rc_high: loop_low=43.871..44.042, phase_low=-0.78834..-0.73801, negative_feedback=43.871..44.042, crossover=14083..14098, crossover_phase=265.68..265.76, phase_margin_deg=85.678..85.759
lfp_stability fs_cold_low_rc_low: loop_low=41.066..41.21, phase_low=-0.52114..-0.51107, negative_feedback=41.066..41.21, crossover=18958..18960, crossover_phase=265.12..265.23, phase_margin_deg=85.116..85.231
lfp_stability fs_cold_low_rc_high: loop_low=41.488..41.641, phase_low=-0.7034..-0.68498, negative_feedback=41.488..41.641, crossover=11988..11997, crossover_phase=266.17..266.31, phase_margin_deg=86.175..86.307
lfp_stability fs_cold_high_rc_low: loop_low=42.305..42.462, phase_low=-0.55319..-0.54183, negative_feedback=42.305..42.462, crossover=20239..20239, crossover_phase=264.94..265.05, phase_margin_deg=84.94..85.05
lfp_stability fs_cold_high_rc_high: loop_low=42.518..42.679, phase_low=-0.74248..-0.7228, negative_feedback=42.518..42.679, crossover=12754..12764, crossover_phase=266.06..266.19, phase_margin_deg=86.059..86.19
lfp_stability fs_hot_low_rc_low: loop_low=28.533..29.211, phase_low=-0.21403..-0.20586, negative_feedback=28.533..29.211, crossover=19626..19728, crossover_phase=-93.697..-93.394, phase_margin_deg=86.303..86.606
lfp_stability fs_hot_low_rc_high: loop_low=28.408..29.271, phase_low=-0.23827..-0.22357, negative_feedback=28.408..29.271, crossover=12667..12737, crossover_phase=-92.399..-92.067, phase_margin_deg=87.601..87.933
lfp_stability fs_hot_high_rc_low: loop_low=29.643..30.353, phase_low=-0.21019..-0.20208, negative_feedback=29.643..30.353, crossover=20990..21049, crossover_phase=-94.132..-93.852, phase_margin_deg=85.868..86.148
lfp_stability fs_hot_high_rc_high: loop_low=29.344..30.228, phase_low=-0.24078..-0.22566, negative_feedback=29.344..30.228, crossover=13440..13490, crossover_phase=-92.729..-92.419, phase_margin_deg=87.271..87.581
row lfp_stability, met on the schematic: 84.2575 deg (at least 60) at sf_hot_high_rc_low; 82 values from 84.257 to 87.933
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_stability/spec
```

## lfp_ac

```
$ signoff sim sweeps/lfp_crossings.toml lfp_ac
lfp_ac tt: gain_db=39.976..39.992, f_high_hz=17529..17569
lfp_ac ss_cold: gain_db=39.976..40.001, f_high_hz=13131..13162
lfp_ac ff_hot: gain_db=39.785..39.802, f_high_hz=24126..24190
lfp_ac tt_cold_low_rc_low: gain_db=39.929..39.946, f_high_hz=21344..21386
lfp_ac tt_cold_low_rc_high: gain_db=39.986..40.009, f_high_hz=12979..13006
lfp_ac tt_cold_high_rc_low: gain_db=39.931..39.948, f_high_hz=22789..22833
lfp_ac tt_cold_high_rc_high: gain_db=39.985..40.007, f_high_hz=13834..13863
lfp_ac tt_hot_low_rc_low: gain_db=39.913..39.92, f_high_hz=23138..23198
lfp_ac tt_hot_low_rc_high: gain_db=39.972..39.985, f_high_hz=14242..14250
lfp_ac tt_hot_high_rc_low: gain_db=39.919..39.925, f_high_hz=24432..24491
lfp_ac tt_hot_high_rc_high: gain_db=39.976..39.988, f_high_hz=15000..15008
lfp_ac ss_cold_low_rc_low: gain_db=39.923..39.941, f_high_hz=21569..21611
lfp_ac ss_cold_high_rc_low: gain_db=39.927..39.944, f_high_hz=23105..23149
lfp_ac ss_cold_high_rc_high: gain_db=39.976..40, f_high_hz=14027..14060
lfp_ac ss_hot_low_rc_low: gain_db=39.963..39.97, f_high_hz=23414..23480
lfp_ac ss_hot_low_rc_high: gain_db=40.023..40.028, f_high_hz=14380..14398
lfp_ac ss_hot_high_rc_low: gain_db=39.966..39.974, f_high_hz=24767..24833
lfp_ac ss_hot_high_rc_high: gain_db=40.024..40.029, f_high_hz=15164..15185
lfp_ac ff_cold_low_rc_low: gain_db=39.931..39.947, f_high_hz=21070..21113
lfp_ac ff_cold_low_rc_high: gain_db=39.992..40.012, f_high_hz=12818..12843
lfp_ac ff_cold_high_rc_low: gain_db=39.933..39.948, f_high_hz=22460..22506
lfp_ac ff_cold_high_rc_high: gain_db=39.991..40.011, f_high_hz=13646..13673
lfp_ac ff_hot_low_rc_low: gain_db=39.77..39.788, f_high_hz=22875..22944
lfp_ac ff_hot_low_rc_high: gain_db=39.807..39.838, f_high_hz=14159..14173
lfp_ac ff_hot_high_rc_high: gain_db=39.822..39.851, f_high_hz=14894..14907
lfp_ac sf_cold_low_rc_low: gain_db=39.94..39.956, f_high_hz=21396..21442
lfp_ac sf_cold_low_rc_high: gain_db=40..40.019, f_high_hz=13028..13051
lfp_ac sf_cold_high_rc_low: gain_db=39.94..39.956, f_high_hz=22933..22982
lfp_ac sf_cold_high_rc_high: gain_db=39.997..40.017, f_high_hz=13929..13954
lfp_ac sf_hot_low_rc_low: gain_db=39.971..39.979, f_high_hz=23354..23406
lfp_ac sf_hot_low_rc_high: gain_db=40.028..40.032, f_high_hz=14347..14360
lfp_ac sf_hot_high_rc_low: gain_db=39.972..39.98, f_high_hz=24688..24745
lfp_ac sf_hot_high_rc_high: gain_db=40.028..40.033, f_high_hz=15129..15144
lfp_ac fs_cold_low_rc_low: gain_db=39.909..39.924, f_high_hz=21115..21156
lfp_ac fs_cold_low_rc_high: gain_db=39.961..39.984, f_high_hz=12895..12927
lfp_ac fs_cold_high_rc_low: gain_db=39.916..39.931, f_high_hz=22580..22619
lfp_ac fs_cold_high_rc_high: gain_db=39.964..39.986, f_high_hz=13744..13776
lfp_ac fs_hot_low_rc_low: gain_db=39.688..39.707, f_high_hz=22543..22680
lfp_ac fs_hot_low_rc_high: gain_db=39.72..39.752, f_high_hz=14075..14126
lfp_ac fs_hot_high_rc_low: gain_db=39.724..39.741, f_high_hz=24117..24203
lfp_ac fs_hot_high_rc_high: gain_db=39.75..39.779, f_high_hz=14919..14953
row lfp_f_high, met on the schematic: 12818.37 Hz (at least 7500) at ff_cold_low_rc_high; 82 values from 12818 to 24833
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_ac/spec
```

## lfp_noise

```
$ signoff sim sweeps/lfp_crossings.toml lfp_noise
lfp_noise tt: in_uvrms=1.1025..1.1956, phase1_chopped_uvrms=0.50848, phase1_pair_uvrms=0.55361, phase1_amplifier_uvrms=0.011801, phase1_clamp_uvrms=0.71539, phase1_bias_uvrms=0.33975, phase1_divider_uvrms=0.15183, phase1_clock_uvrms=1.1026e-06, phase1_bench_uvrms=0.0070136, phase1_chopped_unfolded_uvrms=10.812, phase2_chopped_uvrms=0.50841, phase2_pair_uvrms=0.55361, phase2_amplifier_uvrms=0.012911, phase2_clamp_uvrms=0.71539, phase2_bias_uvrms=0.57402, phase2_divider_uvrms=0.15183, phase2_clock_uvrms=1.1836e-06, phase2_bench_uvrms=0.0070173, phase2_chopped_unfolded_uvrms=14.415
lfp_noise ss_cold: in_uvrms=1.0683..1.1846, phase1_chopped_uvrms=0.54763, phase1_pair_uvrms=0.55768, phase1_amplifier_uvrms=0.012798, phase1_clamp_uvrms=0.61557, phase1_bias_uvrms=0.35763, phase1_divider_uvrms=0.15293, phase1_clock_uvrms=1.4093e-06, phase1_bench_uvrms=0.0067568, phase1_chopped_unfolded_uvrms=12.687, phase2_chopped_uvrms=0.54754, phase2_pair_uvrms=0.55768, phase2_amplifier_uvrms=0.015693, phase2_clamp_uvrms=0.61557, phase2_bias_uvrms=0.6245, phase2_divider_uvrms=0.15293, phase2_clock_uvrms=1.5204e-06, phase2_bench_uvrms=0.0067641, phase2_chopped_unfolded_uvrms=17.049
lfp_noise ff_hot: in_uvrms=1.1795..1.2122, phase1_chopped_uvrms=0.4743, phase1_pair_uvrms=0.55539, phase1_amplifier_uvrms=0.064369, phase1_clamp_uvrms=0.86598, phase1_bias_uvrms=0.28355, phase1_divider_uvrms=0.15231, phase1_clock_uvrms=6.7561e-07, phase1_bench_uvrms=0.0074251, phase1_chopped_unfolded_uvrms=6.9475, phase2_chopped_uvrms=0.4746, phase2_pair_uvrms=0.55541, phase2_amplifier_uvrms=0.07412, phase2_clamp_uvrms=0.86597, phase2_bias_uvrms=0.39619, phase2_divider_uvrms=0.15232, phase2_clock_uvrms=6.5053e-07, phase2_bench_uvrms=0.0074195, phase2_chopped_unfolded_uvrms=8.1683
lfp_noise tt_cold_low_rc_low: in_uvrms=1.0577..1.1386, phase1_chopped_uvrms=0.45836, phase1_pair_uvrms=0.5281, phase1_amplifier_uvrms=0.011587, phase1_clamp_uvrms=0.70975, phase1_bias_uvrms=0.32895, phase1_divider_uvrms=0.13297, phase1_clock_uvrms=1.4312e-06, phase1_bench_uvrms=0.0067307, phase1_chopped_unfolded_uvrms=11.466, phase2_chopped_uvrms=0.45828, phase2_pair_uvrms=0.5281, phase2_amplifier_uvrms=0.012145, phase2_clamp_uvrms=0.70974, phase2_bias_uvrms=0.53459, phase2_divider_uvrms=0.13298, phase2_clock_uvrms=1.5545e-06, phase2_bench_uvrms=0.0067393, phase2_chopped_unfolded_uvrms=14.953
lfp_noise tt_cold_low_rc_high: in_uvrms=1.0788..1.209, phase1_chopped_uvrms=0.55291, phase1_pair_uvrms=0.55853, phase1_amplifier_uvrms=0.012443, phase1_clamp_uvrms=0.61763, phase1_bias_uvrms=0.37524, phase1_divider_uvrms=0.15352, phase1_clock_uvrms=1.288e-06, phase1_bench_uvrms=0.0067391, phase1_chopped_unfolded_uvrms=12.167, phase2_chopped_uvrms=0.55279, phase2_pair_uvrms=0.55854, phase2_amplifier_uvrms=0.014984, phase2_clamp_uvrms=0.61762, phase2_bias_uvrms=0.66239, phase2_divider_uvrms=0.15353, phase2_clock_uvrms=1.3851e-06, phase2_bench_uvrms=0.0067448, phase2_chopped_unfolded_uvrms=16.255
lfp_noise tt_cold_high_rc_low: in_uvrms=1.0572..1.127, phase1_chopped_uvrms=0.44364, phase1_pair_uvrms=0.52427, phase1_amplifier_uvrms=0.011306, phase1_clamp_uvrms=0.72923, phase1_bias_uvrms=0.31027, phase1_divider_uvrms=0.13298, phase1_clock_uvrms=1.2898e-06, phase1_bench_uvrms=0.0067294, phase1_chopped_unfolded_uvrms=11.239, phase2_chopped_uvrms=0.44357, phase2_pair_uvrms=0.52427, phase2_amplifier_uvrms=0.011524, phase2_clamp_uvrms=0.72923, phase2_bias_uvrms=0.49895, phase2_divider_uvrms=0.13298, phase2_clock_uvrms=1.3999e-06, phase2_bench_uvrms=0.0067381, phase2_chopped_unfolded_uvrms=14.568
lfp_noise tt_cold_high_rc_high: in_uvrms=1.0699..1.1835, phase1_chopped_uvrms=0.53523, phase1_pair_uvrms=0.55373, phase1_amplifier_uvrms=0.011773, phase1_clamp_uvrms=0.63509, phase1_bias_uvrms=0.3529, phase1_divider_uvrms=0.15353, phase1_clock_uvrms=1.1647e-06, phase1_bench_uvrms=0.0067388, phase1_chopped_unfolded_uvrms=11.947, phase2_chopped_uvrms=0.53511, phase2_pair_uvrms=0.55374, phase2_amplifier_uvrms=0.013782, phase2_clamp_uvrms=0.63509, phase2_bias_uvrms=0.61685, phase2_divider_uvrms=0.15353, phase2_clock_uvrms=1.2515e-06, phase2_bench_uvrms=0.0067446, phase2_chopped_unfolded_uvrms=15.854
lfp_noise tt_hot_low_rc_low: in_uvrms=1.1665..1.2199, phase1_chopped_uvrms=0.4783, phase1_pair_uvrms=0.55607, phase1_amplifier_uvrms=0.024565, phase1_clamp_uvrms=0.83989, phase1_bias_uvrms=0.30614, phase1_divider_uvrms=0.15171, phase1_clock_uvrms=9.0624e-07, phase1_bench_uvrms=0.0074383, phase1_chopped_unfolded_uvrms=8.5617, phase2_chopped_uvrms=0.47843, phase2_pair_uvrms=0.55607, phase2_amplifier_uvrms=0.032067, phase2_clamp_uvrms=0.8399, phase2_bias_uvrms=0.4696, phase2_divider_uvrms=0.15171, phase2_clock_uvrms=9.114e-07, phase2_bench_uvrms=0.0074346, phase2_chopped_unfolded_uvrms=10.951
lfp_noise tt_hot_low_rc_high: in_uvrms=1.1671..1.2504, phase1_chopped_uvrms=0.57485, phase1_pair_uvrms=0.5911, phase1_amplifier_uvrms=0.024511, phase1_clamp_uvrms=0.73542, phase1_bias_uvrms=0.33196, phase1_divider_uvrms=0.17517, phase1_clock_uvrms=7.7769e-07, phase1_bench_uvrms=0.0074352, phase1_chopped_unfolded_uvrms=8.8875, phase2_chopped_uvrms=0.57505, phase2_pair_uvrms=0.59111, phase2_amplifier_uvrms=0.034776, phase2_clamp_uvrms=0.73541, phase2_bias_uvrms=0.55739, phase2_divider_uvrms=0.17517, phase2_clock_uvrms=7.7419e-07, phase2_bench_uvrms=0.0074309, phase2_chopped_unfolded_uvrms=11.68
lfp_noise tt_hot_high_rc_low: in_uvrms=1.1703..1.2178, phase1_chopped_uvrms=0.46607, phase1_pair_uvrms=0.55388, phase1_amplifier_uvrms=0.023281, phase1_clamp_uvrms=0.85776, phase1_bias_uvrms=0.29356, phase1_divider_uvrms=0.15172, phase1_clock_uvrms=8.3245e-07, phase1_bench_uvrms=0.0074387, phase1_chopped_unfolded_uvrms=8.4548, phase2_chopped_uvrms=0.46621, phase2_pair_uvrms=0.55389, phase2_amplifier_uvrms=0.030407, phase2_clamp_uvrms=0.85776, phase2_bias_uvrms=0.4462, phase2_divider_uvrms=0.15172, phase2_clock_uvrms=8.3571e-07, phase2_bench_uvrms=0.007435, phase2_chopped_unfolded_uvrms=10.739
lfp_noise tt_hot_high_rc_high: in_uvrms=1.1647..1.2395, phase1_chopped_uvrms=0.56021, phase1_pair_uvrms=0.58781, phase1_amplifier_uvrms=0.023196, phase1_clamp_uvrms=0.75153, phase1_bias_uvrms=0.31801, phase1_divider_uvrms=0.17517, phase1_clock_uvrms=7.1677e-07, phase1_bench_uvrms=0.007436, phase1_chopped_unfolded_uvrms=8.7978, phase2_chopped_uvrms=0.56036, phase2_pair_uvrms=0.58781, phase2_amplifier_uvrms=0.032922, phase2_clamp_uvrms=0.75153, phase2_bias_uvrms=0.52932, phase2_divider_uvrms=0.17518, phase2_clock_uvrms=7.1276e-07, phase2_bench_uvrms=0.0074317, phase2_chopped_unfolded_uvrms=11.484
lfp_noise ss_cold_low_rc_low: in_uvrms=1.0498..1.1216, phase1_chopped_uvrms=0.45361, phase1_pair_uvrms=0.52851, phase1_amplifier_uvrms=0.011743, phase1_clamp_uvrms=0.70788, phase1_bias_uvrms=0.3135, phase1_divider_uvrms=0.13246, phase1_clock_uvrms=1.556e-06, phase1_bench_uvrms=0.0067431, phase1_chopped_unfolded_uvrms=11.868, phase2_chopped_uvrms=0.45355, phase2_pair_uvrms=0.52851, phase2_amplifier_uvrms=0.01264, phase2_clamp_uvrms=0.70788, phase2_bias_uvrms=0.50416, phase2_divider_uvrms=0.13246, phase2_clock_uvrms=1.6964e-06, phase2_bench_uvrms=0.0067536, phase2_chopped_unfolded_uvrms=15.616
lfp_noise ss_cold_high_rc_low: in_uvrms=1.0496..1.1117, phase1_chopped_uvrms=0.43843, phase1_pair_uvrms=0.5244, phase1_amplifier_uvrms=0.011208, phase1_clamp_uvrms=0.72751, phase1_bias_uvrms=0.2959, phase1_divider_uvrms=0.13246, phase1_clock_uvrms=1.3903e-06, phase1_bench_uvrms=0.0067414, phase1_chopped_unfolded_uvrms=11.631, phase2_chopped_uvrms=0.43837, phase2_pair_uvrms=0.5244, phase2_amplifier_uvrms=0.011716, phase2_clamp_uvrms=0.72751, phase2_bias_uvrms=0.47086, phase2_divider_uvrms=0.13246, phase2_clock_uvrms=1.5169e-06, phase2_bench_uvrms=0.0067519, phase2_chopped_unfolded_uvrms=15.214
lfp_noise ss_cold_high_rc_high: in_uvrms=1.0599..1.1613, phase1_chopped_uvrms=0.52948, phase1_pair_uvrms=0.55261, phase1_amplifier_uvrms=0.012004, phase1_clamp_uvrms=0.63315, phase1_bias_uvrms=0.33643, phase1_divider_uvrms=0.15293, phase1_clock_uvrms=1.2729e-06, phase1_bench_uvrms=0.006756, phase1_chopped_unfolded_uvrms=12.457, phase2_chopped_uvrms=0.5294, phase2_pair_uvrms=0.55261, phase2_amplifier_uvrms=0.014398, phase2_clamp_uvrms=0.63315, phase2_bias_uvrms=0.58178, phase2_divider_uvrms=0.15293, phase2_clock_uvrms=1.3727e-06, phase2_bench_uvrms=0.0067634, phase2_chopped_unfolded_uvrms=16.633
lfp_noise ss_hot_low_rc_low: in_uvrms=1.1612..1.2271, phase1_chopped_uvrms=0.47158, phase1_pair_uvrms=0.55532, phase1_amplifier_uvrms=0.013463, phase1_clamp_uvrms=0.837, phase1_bias_uvrms=0.30673, phase1_divider_uvrms=0.15113, phase1_clock_uvrms=9.4599e-07, phase1_bench_uvrms=0.0074375, phase1_chopped_unfolded_uvrms=8.8336, phase2_chopped_uvrms=0.47159, phase2_pair_uvrms=0.55532, phase2_amplifier_uvrms=0.01605, phase2_clamp_uvrms=0.83699, phase2_bias_uvrms=0.50137, phase2_divider_uvrms=0.15113, phase2_clock_uvrms=1.0125e-06, phase2_bench_uvrms=0.0074381, phase2_chopped_unfolded_uvrms=12.475
lfp_noise ss_hot_low_rc_high: in_uvrms=1.1597..1.2597, phase1_chopped_uvrms=0.56778, phase1_pair_uvrms=0.58956, phase1_amplifier_uvrms=0.013962, phase1_clamp_uvrms=0.73211, phase1_bias_uvrms=0.32906, phase1_divider_uvrms=0.17449, phase1_clock_uvrms=7.9574e-07, phase1_bench_uvrms=0.0074332, phase1_chopped_unfolded_uvrms=9.0213, phase2_chopped_uvrms=0.56775, phase2_pair_uvrms=0.58958, phase2_amplifier_uvrms=0.019567, phase2_clamp_uvrms=0.7321, phase2_bias_uvrms=0.59169, phase2_divider_uvrms=0.17449, phase2_clock_uvrms=8.4389e-07, phase2_bench_uvrms=0.0074328, phase2_chopped_unfolded_uvrms=13.15
lfp_noise ss_hot_high_rc_low: in_uvrms=1.1649..1.2238, phase1_chopped_uvrms=0.45914, phase1_pair_uvrms=0.55251, phase1_amplifier_uvrms=0.012737, phase1_clamp_uvrms=0.855, phase1_bias_uvrms=0.29454, phase1_divider_uvrms=0.15113, phase1_clock_uvrms=8.688e-07, phase1_bench_uvrms=0.0074382, phase1_chopped_unfolded_uvrms=8.7498, phase2_chopped_uvrms=0.45915, phase2_pair_uvrms=0.55251, phase2_amplifier_uvrms=0.014719, phase2_clamp_uvrms=0.855, phase2_bias_uvrms=0.47701, phase2_divider_uvrms=0.15113, phase2_clock_uvrms=9.2898e-07, phase2_bench_uvrms=0.0074389, phase2_chopped_unfolded_uvrms=12.266
lfp_noise ss_hot_high_rc_high: in_uvrms=1.1571..1.2474, phase1_chopped_uvrms=0.55287, phase1_pair_uvrms=0.58566, phase1_amplifier_uvrms=0.013057, phase1_clamp_uvrms=0.74834, phase1_bias_uvrms=0.31563, phase1_divider_uvrms=0.17449, phase1_clock_uvrms=7.3481e-07, phase1_bench_uvrms=0.0074342, phase1_chopped_unfolded_uvrms=8.9547, phase2_chopped_uvrms=0.55285, phase2_pair_uvrms=0.58566, phase2_amplifier_uvrms=0.017961, phase2_clamp_uvrms=0.74834, phase2_bias_uvrms=0.56262, phase2_divider_uvrms=0.17449, phase2_clock_uvrms=7.7852e-07, phase2_bench_uvrms=0.0074338, phase2_chopped_unfolded_uvrms=12.957
lfp_noise ff_cold_low_rc_low: in_uvrms=1.0643..1.1498, phase1_chopped_uvrms=0.46351, phase1_pair_uvrms=0.52777, phase1_amplifier_uvrms=0.012096, phase1_clamp_uvrms=0.71176, phase1_bias_uvrms=0.33885, phase1_divider_uvrms=0.1335, phase1_clock_uvrms=1.2993e-06, phase1_bench_uvrms=0.0067169, phase1_chopped_unfolded_uvrms=10.948, phase2_chopped_uvrms=0.46341, phase2_pair_uvrms=0.52777, phase2_amplifier_uvrms=0.012583, phase2_clamp_uvrms=0.71176, phase2_bias_uvrms=0.55144, phase2_divider_uvrms=0.1335, phase2_clock_uvrms=1.4013e-06, phase2_bench_uvrms=0.0067235, phase2_chopped_unfolded_uvrms=14.107
lfp_noise ff_cold_low_rc_high: in_uvrms=1.0869..1.2238, phase1_chopped_uvrms=0.5584, phase1_pair_uvrms=0.55939, phase1_amplifier_uvrms=0.012736, phase1_clamp_uvrms=0.61987, phase1_bias_uvrms=0.3853, phase1_divider_uvrms=0.15413, phase1_clock_uvrms=1.1571e-06, phase1_bench_uvrms=0.0067213, phase1_chopped_unfolded_uvrms=11.557, phase2_chopped_uvrms=0.55825, phase2_pair_uvrms=0.5594, phase2_amplifier_uvrms=0.015052, phase2_clamp_uvrms=0.61987, phase2_bias_uvrms=0.68182, phase2_divider_uvrms=0.15413, phase2_clock_uvrms=1.2374e-06, phase2_bench_uvrms=0.0067253, phase2_chopped_unfolded_uvrms=15.293
lfp_noise ff_cold_high_rc_low: in_uvrms=1.0635..1.1373, phase1_chopped_uvrms=0.44901, phase1_pair_uvrms=0.52423, phase1_amplifier_uvrms=0.011828, phase1_clamp_uvrms=0.7311, phase1_bias_uvrms=0.31956, phase1_divider_uvrms=0.1335, phase1_clock_uvrms=1.1775e-06, phase1_bench_uvrms=0.0067159, phase1_chopped_unfolded_uvrms=10.725, phase2_chopped_uvrms=0.44893, phase2_pair_uvrms=0.52424, phase2_amplifier_uvrms=0.011983, phase2_clamp_uvrms=0.7311, phase2_bias_uvrms=0.51446, phase2_divider_uvrms=0.1335, phase2_clock_uvrms=1.2686e-06, phase2_bench_uvrms=0.0067225, phase2_chopped_unfolded_uvrms=13.735
lfp_noise ff_cold_high_rc_high: in_uvrms=1.0779..1.1973, phase1_chopped_uvrms=0.54092, phase1_pair_uvrms=0.55487, phase1_amplifier_uvrms=0.012048, phase1_clamp_uvrms=0.63724, phase1_bias_uvrms=0.36242, phase1_divider_uvrms=0.15413, phase1_clock_uvrms=1.0518e-06, phase1_bench_uvrms=0.0067212, phase1_chopped_unfolded_uvrms=11.343, phase2_chopped_uvrms=0.54078, phase2_pair_uvrms=0.55488, phase2_amplifier_uvrms=0.013814, phase2_clamp_uvrms=0.63724, phase2_bias_uvrms=0.63487, phase2_divider_uvrms=0.15413, phase2_clock_uvrms=1.1237e-06, phase2_bench_uvrms=0.0067253, phase2_chopped_unfolded_uvrms=14.904
lfp_noise ff_hot_low_rc_low: in_uvrms=1.1752..1.2119, phase1_chopped_uvrms=0.4865, phase1_pair_uvrms=0.55664, phase1_amplifier_uvrms=0.067194, phase1_clamp_uvrms=0.84845, phase1_bias_uvrms=0.29485, phase1_divider_uvrms=0.15231, phase1_clock_uvrms=7.3386e-07, phase1_bench_uvrms=0.0074248, phase1_chopped_unfolded_uvrms=7.0395, phase2_chopped_uvrms=0.48681, phase2_pair_uvrms=0.55665, phase2_amplifier_uvrms=0.077369, phase2_clamp_uvrms=0.84845, phase2_bias_uvrms=0.41555, phase2_divider_uvrms=0.15231, phase2_clock_uvrms=7.0764e-07, phase2_bench_uvrms=0.0074193, phase2_chopped_unfolded_uvrms=8.3235
lfp_noise ff_hot_low_rc_high: in_uvrms=1.1768..1.233, phase1_chopped_uvrms=0.5837, phase1_pair_uvrms=0.59248, phase1_amplifier_uvrms=0.070501, phase1_clamp_uvrms=0.74601, phase1_bias_uvrms=0.31721, phase1_divider_uvrms=0.17585, phase1_clock_uvrms=6.3637e-07, phase1_bench_uvrms=0.0074225, phase1_chopped_unfolded_uvrms=7.3624, phase2_chopped_uvrms=0.58418, phase2_pair_uvrms=0.59251, phase2_amplifier_uvrms=0.084428, phase2_clamp_uvrms=0.746, phase2_bias_uvrms=0.483, phase2_divider_uvrms=0.17586, phase2_clock_uvrms=5.9949e-07, phase2_bench_uvrms=0.0074162, phase2_chopped_unfolded_uvrms=8.7762
lfp_noise ff_hot_high_rc_high: in_uvrms=1.175..1.2255, phase1_chopped_uvrms=0.56906, phase1_pair_uvrms=0.59007, phase1_amplifier_uvrms=0.067741, phase1_clamp_uvrms=0.76172, phase1_bias_uvrms=0.30462, phase1_divider_uvrms=0.17586, phase1_clock_uvrms=5.8767e-07, phase1_bench_uvrms=0.0074231, phase1_chopped_unfolded_uvrms=7.282, phase2_chopped_uvrms=0.56951, phase2_pair_uvrms=0.59009, phase2_amplifier_uvrms=0.081056, phase2_clamp_uvrms=0.76172, phase2_bias_uvrms=0.45989, phase2_divider_uvrms=0.17586, phase2_clock_uvrms=5.5309e-07, phase2_bench_uvrms=0.0074167, phase2_chopped_unfolded_uvrms=8.6323
lfp_noise sf_cold_low_rc_low: in_uvrms=1.0536..1.1333, phase1_chopped_uvrms=0.45345, phase1_pair_uvrms=0.53057, phase1_amplifier_uvrms=0.011301, phase1_clamp_uvrms=0.70647, phase1_bias_uvrms=0.32568, phase1_divider_uvrms=0.13297, phase1_clock_uvrms=1.3827e-06, phase1_bench_uvrms=0.0067079, phase1_chopped_unfolded_uvrms=10.666, phase2_chopped_uvrms=0.4534, phase2_pair_uvrms=0.53058, phase2_amplifier_uvrms=0.01179, phase2_clamp_uvrms=0.70647, phase2_bias_uvrms=0.52936, phase2_divider_uvrms=0.13298, phase2_clock_uvrms=1.499e-06, phase2_bench_uvrms=0.0067144, phase2_chopped_unfolded_uvrms=13.996
lfp_noise sf_cold_low_rc_high: in_uvrms=1.0705..1.1947, phase1_chopped_uvrms=0.54563, phase1_pair_uvrms=0.55883, phase1_amplifier_uvrms=0.011935, phase1_clamp_uvrms=0.61457, phase1_bias_uvrms=0.36678, phase1_divider_uvrms=0.15353, phase1_clock_uvrms=1.2059e-06, phase1_bench_uvrms=0.0067086, phase1_chopped_unfolded_uvrms=11.063, phase2_chopped_uvrms=0.54556, phase2_pair_uvrms=0.55883, phase2_amplifier_uvrms=0.014125, phase2_clamp_uvrms=0.61457, phase2_bias_uvrms=0.64486, phase2_divider_uvrms=0.15353, phase2_clock_uvrms=1.2951e-06, phase2_bench_uvrms=0.0067125, phase2_chopped_unfolded_uvrms=14.892
lfp_noise sf_cold_high_rc_low: in_uvrms=1.0527..1.1214, phase1_chopped_uvrms=0.438, phase1_pair_uvrms=0.52603, phase1_amplifier_uvrms=0.011181, phase1_clamp_uvrms=0.72628, phase1_bias_uvrms=0.30691, phase1_divider_uvrms=0.13298, phase1_clock_uvrms=1.2247e-06, phase1_bench_uvrms=0.0067073, phase1_chopped_unfolded_uvrms=10.463, phase2_chopped_uvrms=0.43795, phase2_pair_uvrms=0.52604, phase2_amplifier_uvrms=0.011434, phase2_clamp_uvrms=0.72628, phase2_bias_uvrms=0.49373, phase2_divider_uvrms=0.13298, phase2_clock_uvrms=1.3264e-06, phase2_bench_uvrms=0.0067139, phase2_chopped_unfolded_uvrms=13.641
lfp_noise sf_cold_high_rc_high: in_uvrms=1.0616..1.17, phase1_chopped_uvrms=0.52742, phase1_pair_uvrms=0.55336, phase1_amplifier_uvrms=0.011538, phase1_clamp_uvrms=0.63229, phase1_bias_uvrms=0.34505, phase1_divider_uvrms=0.15353, phase1_clock_uvrms=1.0729e-06, phase1_bench_uvrms=0.0067091, phase1_chopped_unfolded_uvrms=10.886, phase2_chopped_uvrms=0.52736, phase2_pair_uvrms=0.55336, phase2_amplifier_uvrms=0.013312, phase2_clamp_uvrms=0.63229, phase2_bias_uvrms=0.60086, phase2_divider_uvrms=0.15354, phase2_clock_uvrms=1.1511e-06, phase2_bench_uvrms=0.0067131, phase2_chopped_unfolded_uvrms=14.548
lfp_noise sf_hot_low_rc_low: in_uvrms=1.1627..1.2305, phase1_chopped_uvrms=0.4718, phase1_pair_uvrms=0.55695, phase1_amplifier_uvrms=0.012235, phase1_clamp_uvrms=0.83599, phase1_bias_uvrms=0.31163, phase1_divider_uvrms=0.15171, phase1_clock_uvrms=9.147e-07, phase1_bench_uvrms=0.0074304, phase1_chopped_unfolded_uvrms=8.5175, phase2_chopped_uvrms=0.47179, phase2_pair_uvrms=0.55695, phase2_amplifier_uvrms=0.012803, phase2_clamp_uvrms=0.83598, phase2_bias_uvrms=0.5092, phase2_divider_uvrms=0.15171, phase2_clock_uvrms=9.8002e-07, phase2_bench_uvrms=0.0074314, phase2_chopped_unfolded_uvrms=11.638
lfp_noise sf_hot_low_rc_high: in_uvrms=1.1606..1.2601, phase1_chopped_uvrms=0.56731, phase1_pair_uvrms=0.59071, phase1_amplifier_uvrms=0.012118, phase1_clamp_uvrms=0.73135, phase1_bias_uvrms=0.33233, phase1_divider_uvrms=0.17517, phase1_clock_uvrms=7.5197e-07, phase1_bench_uvrms=0.0074237, phase1_chopped_unfolded_uvrms=8.5302, phase2_chopped_uvrms=0.5673, phase2_pair_uvrms=0.59071, phase2_amplifier_uvrms=0.014644, phase2_clamp_uvrms=0.73135, phase2_bias_uvrms=0.59271, phase2_divider_uvrms=0.17517, phase2_clock_uvrms=7.9843e-07, phase2_bench_uvrms=0.0074237, phase2_chopped_unfolded_uvrms=11.975
lfp_noise sf_hot_high_rc_low: in_uvrms=1.166..1.2267, phase1_chopped_uvrms=0.45928, phase1_pair_uvrms=0.55346, phase1_amplifier_uvrms=0.012143, phase1_clamp_uvrms=0.85413, phase1_bias_uvrms=0.29915, phase1_divider_uvrms=0.15171, phase1_clock_uvrms=8.3391e-07, phase1_bench_uvrms=0.0074312, phase1_chopped_unfolded_uvrms=8.4398, phase2_chopped_uvrms=0.45926, phase2_pair_uvrms=0.55347, phase2_amplifier_uvrms=0.012404, phase2_clamp_uvrms=0.85413, phase2_bias_uvrms=0.48461, phase2_divider_uvrms=0.15172, phase2_clock_uvrms=8.925e-07, phase2_bench_uvrms=0.0074323, phase2_chopped_unfolded_uvrms=11.459
lfp_noise sf_hot_high_rc_high: in_uvrms=1.1577..1.2477, phase1_chopped_uvrms=0.55238, phase1_pair_uvrms=0.58617, phase1_amplifier_uvrms=0.011805, phase1_clamp_uvrms=0.74769, phase1_bias_uvrms=0.31884, phase1_divider_uvrms=0.17517, phase1_clock_uvrms=6.8751e-07, phase1_bench_uvrms=0.0074248, phase1_chopped_unfolded_uvrms=8.4713, phase2_chopped_uvrms=0.55235, phase2_pair_uvrms=0.58616, phase2_amplifier_uvrms=0.013832, phase2_clamp_uvrms=0.7477, phase2_bias_uvrms=0.56394, phase2_divider_uvrms=0.17517, phase2_clock_uvrms=7.2945e-07, phase2_bench_uvrms=0.0074248, phase2_chopped_unfolded_uvrms=11.818
lfp_noise fs_cold_low_rc_low: in_uvrms=1.0605..1.1356, phase1_chopped_uvrms=0.46504, phase1_pair_uvrms=0.52467, phase1_amplifier_uvrms=0.013895, phase1_clamp_uvrms=0.71366, phase1_bias_uvrms=0.32552, phase1_divider_uvrms=0.13297, phase1_clock_uvrms=1.5888e-06, phase1_bench_uvrms=0.0067452, phase1_chopped_unfolded_uvrms=11.752, phase2_chopped_uvrms=0.46492, phase2_pair_uvrms=0.52468, phase2_amplifier_uvrms=0.015168, phase2_clamp_uvrms=0.71366, phase2_bias_uvrms=0.52054, phase2_divider_uvrms=0.13297, phase2_clock_uvrms=1.6919e-06, phase2_bench_uvrms=0.0067546, phase2_chopped_unfolded_uvrms=15.092
lfp_noise fs_cold_low_rc_high: in_uvrms=1.0842..1.209, phase1_chopped_uvrms=0.56129, phase1_pair_uvrms=0.55722, phase1_amplifier_uvrms=0.014833, phase1_clamp_uvrms=0.62157, phase1_bias_uvrms=0.3738, phase1_divider_uvrms=0.15352, phase1_clock_uvrms=1.337e-06, phase1_bench_uvrms=0.0067621, phase1_chopped_unfolded_uvrms=12.718, phase2_chopped_uvrms=0.56112, phase2_pair_uvrms=0.55724, phase2_amplifier_uvrms=0.017951, phase2_clamp_uvrms=0.62157, phase2_bias_uvrms=0.65267, phase2_divider_uvrms=0.15352, phase2_clock_uvrms=1.4256e-06, phase2_bench_uvrms=0.0067685, phase2_chopped_unfolded_uvrms=16.707
lfp_noise fs_cold_high_rc_low: in_uvrms=1.0607..1.1255, phase1_chopped_uvrms=0.45031, phase1_pair_uvrms=0.52226, phase1_amplifier_uvrms=0.012468, phase1_clamp_uvrms=0.73286, phase1_bias_uvrms=0.30765, phase1_divider_uvrms=0.13298, phase1_clock_uvrms=1.2906e-06, phase1_bench_uvrms=0.0067429, phase1_chopped_unfolded_uvrms=11.493, phase2_chopped_uvrms=0.45021, phase2_pair_uvrms=0.52226, phase2_amplifier_uvrms=0.013119, phase2_clamp_uvrms=0.73285, phase2_bias_uvrms=0.48614, phase2_divider_uvrms=0.13298, phase2_clock_uvrms=1.3943e-06, phase2_bench_uvrms=0.0067523, phase2_chopped_unfolded_uvrms=14.674
lfp_noise fs_cold_high_rc_high: in_uvrms=1.0759..1.1844, phase1_chopped_uvrms=0.5435, phase1_pair_uvrms=0.55372, phase1_amplifier_uvrms=0.013134, phase1_clamp_uvrms=0.6388, phase1_bias_uvrms=0.35165, phase1_divider_uvrms=0.15353, phase1_clock_uvrms=1.1984e-06, phase1_bench_uvrms=0.0067607, phase1_chopped_unfolded_uvrms=12.453, phase2_chopped_uvrms=0.54332, phase2_pair_uvrms=0.55373, phase2_amplifier_uvrms=0.015588, phase2_clamp_uvrms=0.6388, phase2_bias_uvrms=0.6074, phase2_divider_uvrms=0.15353, phase2_clock_uvrms=1.2817e-06, phase2_bench_uvrms=0.0067671, phase2_chopped_unfolded_uvrms=16.255
lfp_noise fs_hot_low_rc_low: in_uvrms=1.206..1.2373, phase1_chopped_uvrms=0.48926, phase1_pair_uvrms=0.55269, phase1_amplifier_uvrms=0.095661, phase1_clamp_uvrms=0.88993, phase1_bias_uvrms=0.29211, phase1_divider_uvrms=0.15172, phase1_clock_uvrms=9.4039e-07, phase1_bench_uvrms=0.0074223, phase1_chopped_unfolded_uvrms=6.4733, phase2_chopped_uvrms=0.48968, phase2_pair_uvrms=0.5527, phase2_amplifier_uvrms=0.10676, phase2_clamp_uvrms=0.88992, phase2_bias_uvrms=0.39897, phase2_divider_uvrms=0.15172, phase2_clock_uvrms=9.2684e-07, phase2_bench_uvrms=0.0074169, phase2_chopped_unfolded_uvrms=7.7703
lfp_noise fs_hot_low_rc_high: in_uvrms=1.2159..1.2642, phase1_chopped_uvrms=0.58711, phase1_pair_uvrms=0.58944, phase1_amplifier_uvrms=0.1002, phase1_clamp_uvrms=0.80429, phase1_bias_uvrms=0.31413, phase1_divider_uvrms=0.17518, phase1_clock_uvrms=6.553e-07, phase1_bench_uvrms=0.007422, phase1_chopped_unfolded_uvrms=6.7912, phase2_chopped_uvrms=0.5877, phase2_pair_uvrms=0.58944, phase2_amplifier_uvrms=0.11519, phase2_clamp_uvrms=0.80429, phase2_bias_uvrms=0.46315, phase2_divider_uvrms=0.17518, phase2_clock_uvrms=6.2524e-07, phase2_bench_uvrms=0.0074155, phase2_chopped_unfolded_uvrms=8.2085
lfp_noise fs_hot_high_rc_low: in_uvrms=1.2097..1.2377, phase1_chopped_uvrms=0.47619, phase1_pair_uvrms=0.5542, phase1_amplifier_uvrms=0.085772, phase1_clamp_uvrms=0.90513, phase1_bias_uvrms=0.2825, phase1_divider_uvrms=0.15173, phase1_clock_uvrms=6.3513e-07, phase1_bench_uvrms=0.0074228, phase1_chopped_unfolded_uvrms=6.3995, phase2_chopped_uvrms=0.47658, phase2_pair_uvrms=0.55421, phase2_amplifier_uvrms=0.096422, phase2_clamp_uvrms=0.90513, phase2_bias_uvrms=0.38217, phase2_divider_uvrms=0.15173, phase2_clock_uvrms=6.1291e-07, phase2_bench_uvrms=0.0074174, phase2_chopped_unfolded_uvrms=7.6383
lfp_noise fs_hot_high_rc_high: in_uvrms=1.2134..1.2569, phase1_chopped_uvrms=0.57173, phase1_pair_uvrms=0.58947, phase1_amplifier_uvrms=0.092417, phase1_clamp_uvrms=0.81684, phase1_bias_uvrms=0.30262, phase1_divider_uvrms=0.17519, phase1_clock_uvrms=5.6024e-07, phase1_bench_uvrms=0.0074228, phase1_chopped_unfolded_uvrms=6.7307, phase2_chopped_uvrms=0.57227, phase2_pair_uvrms=0.58948, phase2_amplifier_uvrms=0.10677, phase2_clamp_uvrms=0.81684, phase2_bias_uvrms=0.4422, phase2_divider_uvrms=0.17519, phase2_clock_uvrms=5.2792e-07, phase2_bench_uvrms=0.0074162, phase2_chopped_unfolded_uvrms=8.0889
row lfp_noise, met on the schematic: 1.26422 uVrms (at most 1.5) at fs_hot_low_rc_high; 82 values from 1.0496 to 1.2642
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_noise/spec
```

## lfp_clock

```
$ signoff sim sweeps/lfp_crossings.toml lfp_clock
lfp_clock tt: static_error_mv=0.0005199, p2_off=2.1002e-05, p1_on=2.1019e-05, p2n_off=2.1002e-05, p1n_on=2.1019e-05, p1_off=3.1002e-05, p2_on=3.1019e-05, p1n_off=3.1002e-05, p2n_on=3.1019e-05, dead_time_ns=17.5, p1_rise=1.2035e-09, p1_fall=6.511e-10, p1n_fall=9.6691e-10, p1n_rise=6.4815e-10, p2_fall=6.5575e-10, p2_rise=1.2035e-09, p2n_rise=6.5279e-10, p2n_fall=9.669e-10, edge_ns=1.2035, supply_current=-6.0432e-08, clock_power_uw=0.10878
lfp_clock ss_cold: static_error_mv=7.5352e-06, p2_off=2.1002e-05, p1_on=2.1029e-05, p2n_off=2.1002e-05, p1n_on=2.1029e-05, p1_off=3.1002e-05, p2_on=3.1029e-05, p1n_off=3.1002e-05, p2n_on=3.1029e-05, dead_time_ns=26.71, p1_rise=1.3235e-09, p1_fall=6.9105e-10, p1n_fall=1.0539e-09, p1n_rise=7.6482e-10, p2_fall=6.9145e-10, p2_rise=1.3235e-09, p2n_rise=7.6518e-10, p2n_fall=1.0539e-09, edge_ns=1.3235, supply_current=-4.9824e-08, clock_power_uw=0.080715
lfp_clock ff_hot: static_error_mv=0.077565, p2_off=2.1002e-05, p1_on=2.1014e-05, p2n_off=2.1002e-05, p1n_on=2.1014e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1015e-05, dead_time_ns=12.51, p1_rise=1.1441e-09, p1_fall=6.2446e-10, p1n_fall=9.2381e-10, p1n_rise=6.234e-10, p2_fall=5.8665e-10, p2_rise=1.1441e-09, p2n_rise=5.7556e-10, p2n_fall=9.238e-10, edge_ns=1.1441, supply_current=-3.8489e-07, clock_power_uw=0.76208
lfp_clock tt_cold_low_rc_low: static_error_mv=4.3651e-05, p2_off=2.1002e-05, p1_on=2.1026e-05, p2n_off=2.1002e-05, p1n_on=2.1026e-05, p1_off=3.1002e-05, p2_on=3.1025e-05, p1n_off=3.1002e-05, p2n_on=3.1025e-05, dead_time_ns=23.35, p1_rise=1.2692e-09, p1_fall=6.6165e-10, p1n_fall=9.9413e-10, p1n_rise=7.0778e-10, p2_fall=6.312e-10, p2_rise=1.2692e-09, p2n_rise=7.0843e-10, p2n_fall=9.9414e-10, edge_ns=1.2692, supply_current=-5.0129e-08, clock_power_uw=0.081208
lfp_clock tt_cold_low_rc_high: static_error_mv=4.3651e-05, p2_off=2.1002e-05, p1_on=2.1026e-05, p2n_off=2.1002e-05, p1n_on=2.1026e-05, p1_off=3.1002e-05, p2_on=3.1025e-05, p1n_off=3.1002e-05, p2n_on=3.1025e-05, dead_time_ns=23.35, p1_rise=1.2692e-09, p1_fall=6.6165e-10, p1n_fall=9.9413e-10, p1n_rise=7.0778e-10, p2_fall=6.312e-10, p2_rise=1.2692e-09, p2n_rise=7.0843e-10, p2n_fall=9.9414e-10, edge_ns=1.2692, supply_current=-5.0129e-08, clock_power_uw=0.081208
lfp_clock tt_cold_high_rc_low: static_error_mv=9.8524e-05, p2_off=2.1002e-05, p1_on=2.1015e-05, p2n_off=2.1002e-05, p1n_on=2.1015e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1015e-05, dead_time_ns=13.03, p1_rise=1.1651e-09, p1_fall=6.1927e-10, p1n_fall=8.8968e-10, p1n_rise=6.1956e-10, p2_fall=5.9409e-10, p2_rise=1.1648e-09, p2n_rise=5.9333e-10, p2n_fall=8.8958e-10, edge_ns=1.1651, supply_current=-6.5017e-08, clock_power_uw=0.12873
lfp_clock tt_cold_high_rc_high: static_error_mv=9.8524e-05, p2_off=2.1002e-05, p1_on=2.1015e-05, p2n_off=2.1002e-05, p1n_on=2.1015e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1015e-05, dead_time_ns=13.03, p1_rise=1.1651e-09, p1_fall=6.1927e-10, p1n_fall=8.8968e-10, p1n_rise=6.1956e-10, p2_fall=5.9409e-10, p2_rise=1.1648e-09, p2n_rise=5.9333e-10, p2n_fall=8.8958e-10, edge_ns=1.1651, supply_current=-6.5017e-08, clock_power_uw=0.12873
lfp_clock tt_hot_low_rc_low: static_error_mv=0.0057058, p2_off=2.1002e-05, p1_on=2.1026e-05, p2n_off=2.1002e-05, p1n_on=2.1026e-05, p1_off=3.1002e-05, p2_on=3.1026e-05, p1n_off=3.1002e-05, p2n_on=3.1026e-05, dead_time_ns=23.85, p1_rise=1.2507e-09, p1_fall=6.5488e-10, p1n_fall=1.065e-09, p1n_rise=6.898e-10, p2_fall=7.1007e-10, p2_rise=1.2507e-09, p2n_rise=7.0166e-10, p2n_fall=1.0653e-09, edge_ns=1.2507, supply_current=-7.2454e-08, clock_power_uw=0.11738
lfp_clock tt_hot_low_rc_high: static_error_mv=0.0057058, p2_off=2.1002e-05, p1_on=2.1026e-05, p2n_off=2.1002e-05, p1n_on=2.1026e-05, p1_off=3.1002e-05, p2_on=3.1026e-05, p1n_off=3.1002e-05, p2n_on=3.1026e-05, dead_time_ns=23.85, p1_rise=1.2507e-09, p1_fall=6.5488e-10, p1n_fall=1.065e-09, p1n_rise=6.898e-10, p2_fall=7.1007e-10, p2_rise=1.2507e-09, p2n_rise=7.0166e-10, p2n_fall=1.0653e-09, edge_ns=1.2507, supply_current=-7.2454e-08, clock_power_uw=0.11738
lfp_clock tt_hot_high_rc_low: static_error_mv=0.0091525, p2_off=2.1002e-05, p1_on=2.1016e-05, p2n_off=2.1002e-05, p1n_on=2.1016e-05, p1_off=3.1002e-05, p2_on=3.1016e-05, p1n_off=3.1002e-05, p2n_on=3.1016e-05, dead_time_ns=13.94, p1_rise=1.1694e-09, p1_fall=6.549e-10, p1n_fall=9.7516e-10, p1n_rise=6.3986e-10, p2_fall=6.4938e-10, p2_rise=1.1694e-09, p2n_rise=6.3336e-10, p2n_fall=9.7505e-10, edge_ns=1.1694, supply_current=-1.051e-07, clock_power_uw=0.2081
lfp_clock tt_hot_high_rc_high: static_error_mv=0.0091525, p2_off=2.1002e-05, p1_on=2.1016e-05, p2n_off=2.1002e-05, p1n_on=2.1016e-05, p1_off=3.1002e-05, p2_on=3.1016e-05, p1n_off=3.1002e-05, p2n_on=3.1016e-05, dead_time_ns=13.94, p1_rise=1.1694e-09, p1_fall=6.549e-10, p1n_fall=9.7516e-10, p1n_rise=6.3986e-10, p2_fall=6.4938e-10, p2_rise=1.1694e-09, p2n_rise=6.3336e-10, p2n_fall=9.7505e-10, edge_ns=1.1694, supply_current=-1.051e-07, clock_power_uw=0.2081
lfp_clock ss_cold_low_rc_low: static_error_mv=7.5352e-06, p2_off=2.1002e-05, p1_on=2.1029e-05, p2n_off=2.1002e-05, p1n_on=2.1029e-05, p1_off=3.1002e-05, p2_on=3.1029e-05, p1n_off=3.1002e-05, p2n_on=3.1029e-05, dead_time_ns=26.71, p1_rise=1.3235e-09, p1_fall=6.9105e-10, p1n_fall=1.0539e-09, p1n_rise=7.6482e-10, p2_fall=6.9145e-10, p2_rise=1.3235e-09, p2n_rise=7.6518e-10, p2n_fall=1.0539e-09, edge_ns=1.3235, supply_current=-4.9824e-08, clock_power_uw=0.080715
lfp_clock ss_cold_high_rc_low: static_error_mv=1.1454e-05, p2_off=2.1002e-05, p1_on=2.1017e-05, p2n_off=2.1002e-05, p1n_on=2.1017e-05, p1_off=3.1002e-05, p2_on=3.1016e-05, p1n_off=3.1002e-05, p2n_on=3.1016e-05, dead_time_ns=14.29, p1_rise=1.1958e-09, p1_fall=6.4646e-10, p1n_fall=9.4152e-10, p1n_rise=6.4582e-10, p2_fall=6.4623e-10, p2_rise=1.1959e-09, p2n_rise=6.455e-10, p2n_fall=9.4186e-10, edge_ns=1.1959, supply_current=-6.3812e-08, clock_power_uw=0.12635
lfp_clock ss_cold_high_rc_high: static_error_mv=1.1454e-05, p2_off=2.1002e-05, p1_on=2.1017e-05, p2n_off=2.1002e-05, p1n_on=2.1017e-05, p1_off=3.1002e-05, p2_on=3.1016e-05, p1n_off=3.1002e-05, p2n_on=3.1016e-05, dead_time_ns=14.29, p1_rise=1.1958e-09, p1_fall=6.4646e-10, p1n_fall=9.4152e-10, p1n_rise=6.4582e-10, p2_fall=6.4623e-10, p2_rise=1.1959e-09, p2n_rise=6.455e-10, p2n_fall=9.4186e-10, edge_ns=1.1959, supply_current=-6.3812e-08, clock_power_uw=0.12635
lfp_clock ss_hot_low_rc_low: static_error_mv=0.00059136, p2_off=2.1002e-05, p1_on=2.1029e-05, p2n_off=2.1002e-05, p1n_on=2.1029e-05, p1_off=3.1002e-05, p2_on=3.103e-05, p1n_off=3.1002e-05, p2n_on=3.1029e-05, dead_time_ns=26.7, p1_rise=1.2948e-09, p1_fall=7.4024e-10, p1n_fall=1.1209e-09, p1n_rise=7.631e-10, p2_fall=7.2771e-10, p2_rise=1.2948e-09, p2n_rise=7.4366e-10, p2n_fall=1.1211e-09, edge_ns=1.2948, supply_current=-5.3652e-08, clock_power_uw=0.086916
lfp_clock ss_hot_low_rc_high: static_error_mv=0.00059136, p2_off=2.1002e-05, p1_on=2.1029e-05, p2n_off=2.1002e-05, p1n_on=2.1029e-05, p1_off=3.1002e-05, p2_on=3.103e-05, p1n_off=3.1002e-05, p2n_on=3.1029e-05, dead_time_ns=26.7, p1_rise=1.2948e-09, p1_fall=7.4024e-10, p1n_fall=1.1209e-09, p1n_rise=7.631e-10, p2_fall=7.2771e-10, p2_rise=1.2948e-09, p2n_rise=7.4366e-10, p2n_fall=1.1211e-09, edge_ns=1.2948, supply_current=-5.3652e-08, clock_power_uw=0.086916
lfp_clock ss_hot_high_rc_low: static_error_mv=0.00091974, p2_off=2.1002e-05, p1_on=2.1018e-05, p2n_off=2.1002e-05, p1n_on=2.1018e-05, p1_off=3.1002e-05, p2_on=3.1018e-05, p1n_off=3.1002e-05, p2n_on=3.1018e-05, dead_time_ns=16.21, p1_rise=1.1991e-09, p1_fall=6.8743e-10, p1n_fall=1.0237e-09, p1n_rise=6.6743e-10, p2_fall=6.7298e-10, p2_rise=1.1991e-09, p2n_rise=6.5221e-10, p2n_fall=1.0237e-09, edge_ns=1.1991, supply_current=-6.9218e-08, clock_power_uw=0.13705
lfp_clock ss_hot_high_rc_high: static_error_mv=0.00091974, p2_off=2.1002e-05, p1_on=2.1018e-05, p2n_off=2.1002e-05, p1n_on=2.1018e-05, p1_off=3.1002e-05, p2_on=3.1018e-05, p1n_off=3.1002e-05, p2n_on=3.1018e-05, dead_time_ns=16.21, p1_rise=1.1991e-09, p1_fall=6.8743e-10, p1n_fall=1.0237e-09, p1n_rise=6.6743e-10, p2_fall=6.7298e-10, p2_rise=1.1991e-09, p2n_rise=6.5221e-10, p2n_fall=1.0237e-09, edge_ns=1.1991, supply_current=-6.9218e-08, clock_power_uw=0.13705
lfp_clock ff_cold_low_rc_low: static_error_mv=0.00088524, p2_off=2.1002e-05, p1_on=2.1023e-05, p2n_off=2.1002e-05, p1n_on=2.1023e-05, p1_off=3.1002e-05, p2_on=3.1023e-05, p1n_off=3.1002e-05, p2n_on=3.1023e-05, dead_time_ns=21.09, p1_rise=1.227e-09, p1_fall=6.4026e-10, p1n_fall=9.3438e-10, p1n_rise=6.7672e-10, p2_fall=6.6541e-10, p2_rise=1.2264e-09, p2n_rise=6.7784e-10, p2n_fall=9.345e-10, edge_ns=1.227, supply_current=-5.5526e-08, clock_power_uw=0.089953
lfp_clock ff_cold_low_rc_high: static_error_mv=0.00088524, p2_off=2.1002e-05, p1_on=2.1023e-05, p2n_off=2.1002e-05, p1n_on=2.1023e-05, p1_off=3.1002e-05, p2_on=3.1023e-05, p1n_off=3.1002e-05, p2n_on=3.1023e-05, dead_time_ns=21.09, p1_rise=1.227e-09, p1_fall=6.4026e-10, p1n_fall=9.3438e-10, p1n_rise=6.7672e-10, p2_fall=6.6541e-10, p2_rise=1.2264e-09, p2n_rise=6.7784e-10, p2n_fall=9.345e-10, edge_ns=1.227, supply_current=-5.5526e-08, clock_power_uw=0.089953
lfp_clock ff_cold_high_rc_low: static_error_mv=0.0019768, p2_off=2.1001e-05, p1_on=2.1013e-05, p2n_off=2.1001e-05, p1n_on=2.1013e-05, p1_off=3.1002e-05, p2_on=3.1013e-05, p1n_off=3.1002e-05, p2n_on=3.1013e-05, dead_time_ns=11.34, p1_rise=1.1388e-09, p1_fall=5.9309e-10, p1n_fall=8.7761e-10, p1n_rise=6.027e-10, p2_fall=5.3827e-10, p2_rise=1.1388e-09, p2n_rise=5.3097e-10, p2n_fall=8.7761e-10, edge_ns=1.1388, supply_current=-7.5967e-08, clock_power_uw=0.15041
lfp_clock ff_cold_high_rc_high: static_error_mv=0.0019768, p2_off=2.1001e-05, p1_on=2.1013e-05, p2n_off=2.1001e-05, p1n_on=2.1013e-05, p1_off=3.1002e-05, p2_on=3.1013e-05, p1n_off=3.1002e-05, p2n_on=3.1013e-05, dead_time_ns=11.34, p1_rise=1.1388e-09, p1_fall=5.9309e-10, p1n_fall=8.7761e-10, p1n_rise=6.027e-10, p2_fall=5.3827e-10, p2_rise=1.1388e-09, p2n_rise=5.3097e-10, p2n_fall=8.7761e-10, edge_ns=1.1388, supply_current=-7.5967e-08, clock_power_uw=0.15041
lfp_clock ff_hot_low_rc_low: static_error_mv=0.043578, p2_off=2.1002e-05, p1_on=2.1022e-05, p2n_off=2.1002e-05, p1n_on=2.1022e-05, p1_off=3.1002e-05, p2_on=3.1023e-05, p1n_off=3.1002e-05, p2n_on=3.1023e-05, dead_time_ns=20.57, p1_rise=1.2163e-09, p1_fall=6.5784e-10, p1n_fall=1.0102e-09, p1n_rise=6.5082e-10, p2_fall=6.7709e-10, p2_rise=1.2163e-09, p2n_rise=6.6889e-10, p2n_fall=1.0102e-09, edge_ns=1.2163, supply_current=-2.0443e-07, clock_power_uw=0.33118
lfp_clock ff_hot_low_rc_high: static_error_mv=0.043578, p2_off=2.1002e-05, p1_on=2.1022e-05, p2n_off=2.1002e-05, p1n_on=2.1022e-05, p1_off=3.1002e-05, p2_on=3.1023e-05, p1n_off=3.1002e-05, p2n_on=3.1023e-05, dead_time_ns=20.57, p1_rise=1.2163e-09, p1_fall=6.5784e-10, p1n_fall=1.0102e-09, p1n_rise=6.5082e-10, p2_fall=6.7709e-10, p2_rise=1.2163e-09, p2n_rise=6.6889e-10, p2n_fall=1.0102e-09, edge_ns=1.2163, supply_current=-2.0443e-07, clock_power_uw=0.33118
lfp_clock ff_hot_high_rc_high: static_error_mv=0.077565, p2_off=2.1002e-05, p1_on=2.1014e-05, p2n_off=2.1002e-05, p1n_on=2.1014e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1015e-05, dead_time_ns=12.51, p1_rise=1.1441e-09, p1_fall=6.2446e-10, p1n_fall=9.2381e-10, p1n_rise=6.234e-10, p2_fall=5.8665e-10, p2_rise=1.1441e-09, p2n_rise=5.7556e-10, p2n_fall=9.238e-10, edge_ns=1.1441, supply_current=-3.8489e-07, clock_power_uw=0.76208
lfp_clock sf_cold_low_rc_low: static_error_mv=1.0348e-05, p2_off=2.1002e-05, p1_on=2.1028e-05, p2n_off=2.1002e-05, p1n_on=2.1028e-05, p1_off=3.1002e-05, p2_on=3.1028e-05, p1n_off=3.1002e-05, p2n_on=3.1028e-05, dead_time_ns=25.98, p1_rise=1.3252e-09, p1_fall=6.5377e-10, p1n_fall=9.667e-10, p1n_rise=7.6298e-10, p2_fall=6.7188e-10, p2_rise=1.3252e-09, p2n_rise=7.4049e-10, p2n_fall=9.6669e-10, edge_ns=1.3252, supply_current=-4.9964e-08, clock_power_uw=0.080942
lfp_clock sf_cold_low_rc_high: static_error_mv=1.0348e-05, p2_off=2.1002e-05, p1_on=2.1028e-05, p2n_off=2.1002e-05, p1n_on=2.1028e-05, p1_off=3.1002e-05, p2_on=3.1028e-05, p1n_off=3.1002e-05, p2n_on=3.1028e-05, dead_time_ns=25.98, p1_rise=1.3252e-09, p1_fall=6.5377e-10, p1n_fall=9.667e-10, p1n_rise=7.6298e-10, p2_fall=6.7188e-10, p2_rise=1.3252e-09, p2n_rise=7.4049e-10, p2n_fall=9.6669e-10, edge_ns=1.3252, supply_current=-4.9964e-08, clock_power_uw=0.080942
lfp_clock sf_cold_high_rc_low: static_error_mv=1.9624e-05, p2_off=2.1001e-05, p1_on=2.1016e-05, p2n_off=2.1001e-05, p1n_on=2.1016e-05, p1_off=3.1002e-05, p2_on=3.1016e-05, p1n_off=3.1002e-05, p2n_on=3.1016e-05, dead_time_ns=13.88, p1_rise=1.1971e-09, p1_fall=6.0879e-10, p1n_fall=8.8445e-10, p1n_rise=6.5928e-10, p2_fall=5.4075e-10, p2_rise=1.1972e-09, p2n_rise=5.5969e-10, p2n_fall=8.8439e-10, edge_ns=1.1971, supply_current=-6.4794e-08, clock_power_uw=0.12829
lfp_clock sf_cold_high_rc_high: static_error_mv=1.9624e-05, p2_off=2.1001e-05, p1_on=2.1016e-05, p2n_off=2.1001e-05, p1n_on=2.1016e-05, p1_off=3.1002e-05, p2_on=3.1016e-05, p1n_off=3.1002e-05, p2n_on=3.1016e-05, dead_time_ns=13.88, p1_rise=1.1971e-09, p1_fall=6.0879e-10, p1n_fall=8.8445e-10, p1n_rise=6.5928e-10, p2_fall=5.4075e-10, p2_rise=1.1972e-09, p2n_rise=5.5969e-10, p2n_fall=8.8439e-10, edge_ns=1.1971, supply_current=-6.4794e-08, clock_power_uw=0.12829
lfp_clock sf_hot_low_rc_low: static_error_mv=0.0013377, p2_off=2.1002e-05, p1_on=2.1028e-05, p2n_off=2.1002e-05, p1n_on=2.1028e-05, p1_off=3.1002e-05, p2_on=3.1029e-05, p1n_off=3.1002e-05, p2n_on=3.1029e-05, dead_time_ns=25.57, p1_rise=1.288e-09, p1_fall=6.6835e-10, p1n_fall=1.0394e-09, p1n_rise=7.2813e-10, p2_fall=7.244e-10, p2_rise=1.288e-09, p2n_rise=7.4621e-10, p2n_fall=1.0394e-09, edge_ns=1.288, supply_current=-5.6368e-08, clock_power_uw=0.091316
lfp_clock sf_hot_low_rc_high: static_error_mv=0.0013377, p2_off=2.1002e-05, p1_on=2.1028e-05, p2n_off=2.1002e-05, p1n_on=2.1028e-05, p1_off=3.1002e-05, p2_on=3.1029e-05, p1n_off=3.1002e-05, p2n_on=3.1029e-05, dead_time_ns=25.57, p1_rise=1.288e-09, p1_fall=6.6835e-10, p1n_fall=1.0394e-09, p1n_rise=7.2813e-10, p2_fall=7.244e-10, p2_rise=1.288e-09, p2n_rise=7.4621e-10, p2n_fall=1.0394e-09, edge_ns=1.288, supply_current=-5.6368e-08, clock_power_uw=0.091316
lfp_clock sf_hot_high_rc_low: static_error_mv=0.0024383, p2_off=2.1001e-05, p1_on=2.1016e-05, p2n_off=2.1001e-05, p1n_on=2.1016e-05, p1_off=3.1002e-05, p2_on=3.1017e-05, p1n_off=3.1002e-05, p2n_on=3.1017e-05, dead_time_ns=14.71, p1_rise=1.1951e-09, p1_fall=6.296e-10, p1n_fall=9.5562e-10, p1n_rise=6.3565e-10, p2_fall=5.5333e-10, p2_rise=1.1951e-09, p2n_rise=5.5641e-10, p2n_fall=9.5558e-10, edge_ns=1.1951, supply_current=-7.5444e-08, clock_power_uw=0.14938
lfp_clock sf_hot_high_rc_high: static_error_mv=0.0024383, p2_off=2.1001e-05, p1_on=2.1016e-05, p2n_off=2.1001e-05, p1n_on=2.1016e-05, p1_off=3.1002e-05, p2_on=3.1017e-05, p1n_off=3.1002e-05, p2n_on=3.1017e-05, dead_time_ns=14.71, p1_rise=1.1951e-09, p1_fall=6.296e-10, p1n_fall=9.5562e-10, p1n_rise=6.3565e-10, p2_fall=5.5333e-10, p2_rise=1.1951e-09, p2n_rise=5.5641e-10, p2n_fall=9.5558e-10, edge_ns=1.1951, supply_current=-7.5444e-08, clock_power_uw=0.14938
lfp_clock fs_cold_low_rc_low: static_error_mv=0.00028008, p2_off=2.1002e-05, p1_on=2.1024e-05, p2n_off=2.1002e-05, p1n_on=2.1024e-05, p1_off=3.1002e-05, p2_on=3.1023e-05, p1n_off=3.1002e-05, p2n_on=3.1023e-05, dead_time_ns=21.43, p1_rise=1.2282e-09, p1_fall=6.7682e-10, p1n_fall=1.0254e-09, p1n_rise=6.7494e-10, p2_fall=6.747e-10, p2_rise=1.2282e-09, p2n_rise=6.6868e-10, p2n_fall=1.0254e-09, edge_ns=1.2282, supply_current=-5.214e-08, clock_power_uw=0.084468
lfp_clock fs_cold_low_rc_high: static_error_mv=0.00028008, p2_off=2.1002e-05, p1_on=2.1024e-05, p2n_off=2.1002e-05, p1n_on=2.1024e-05, p1_off=3.1002e-05, p2_on=3.1023e-05, p1n_off=3.1002e-05, p2n_on=3.1023e-05, dead_time_ns=21.43, p1_rise=1.2282e-09, p1_fall=6.7682e-10, p1n_fall=1.0254e-09, p1n_rise=6.7494e-10, p2_fall=6.747e-10, p2_rise=1.2282e-09, p2n_rise=6.6868e-10, p2n_fall=1.0254e-09, edge_ns=1.2282, supply_current=-5.214e-08, clock_power_uw=0.084468
lfp_clock fs_cold_high_rc_low: static_error_mv=0.00052889, p2_off=2.1002e-05, p1_on=2.1014e-05, p2n_off=2.1002e-05, p1n_on=2.1014e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1014e-05, dead_time_ns=11.98, p1_rise=1.1385e-09, p1_fall=6.0857e-10, p1n_fall=9.1138e-10, p1n_rise=5.8666e-10, p2_fall=6.4825e-10, p2_rise=1.1385e-09, p2n_rise=6.2733e-10, p2n_fall=9.1157e-10, edge_ns=1.1385, supply_current=-6.8215e-08, clock_power_uw=0.13506
lfp_clock fs_cold_high_rc_high: static_error_mv=0.00052889, p2_off=2.1002e-05, p1_on=2.1014e-05, p2n_off=2.1002e-05, p1n_on=2.1014e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1014e-05, dead_time_ns=11.98, p1_rise=1.1385e-09, p1_fall=6.0857e-10, p1n_fall=9.1138e-10, p1n_rise=5.8666e-10, p2_fall=6.4825e-10, p2_rise=1.1385e-09, p2n_rise=6.2733e-10, p2n_fall=9.1157e-10, edge_ns=1.1385, supply_current=-6.8215e-08, clock_power_uw=0.13506
lfp_clock fs_hot_low_rc_low: static_error_mv=0.019954, p2_off=2.1002e-05, p1_on=2.1024e-05, p2n_off=2.1002e-05, p1n_on=2.1024e-05, p1_off=3.1002e-05, p2_on=3.1024e-05, p1n_off=3.1002e-05, p2n_on=3.1024e-05, dead_time_ns=21.66, p1_rise=1.2224e-09, p1_fall=7.1208e-10, p1n_fall=1.0946e-09, p1n_rise=6.7687e-10, p2_fall=7.0532e-10, p2_rise=1.2224e-09, p2n_rise=6.633e-10, p2n_fall=1.0946e-09, edge_ns=1.2224, supply_current=-1.2719e-07, clock_power_uw=0.20605
lfp_clock fs_hot_low_rc_high: static_error_mv=0.019954, p2_off=2.1002e-05, p1_on=2.1024e-05, p2n_off=2.1002e-05, p1n_on=2.1024e-05, p1_off=3.1002e-05, p2_on=3.1024e-05, p1n_off=3.1002e-05, p2n_on=3.1024e-05, dead_time_ns=21.66, p1_rise=1.2224e-09, p1_fall=7.1208e-10, p1n_fall=1.0946e-09, p1n_rise=6.7687e-10, p2_fall=7.0532e-10, p2_rise=1.2224e-09, p2n_rise=6.633e-10, p2n_fall=1.0946e-09, edge_ns=1.2224, supply_current=-1.2719e-07, clock_power_uw=0.20605
lfp_clock fs_hot_high_rc_low: static_error_mv=0.028942, p2_off=2.1002e-05, p1_on=2.1015e-05, p2n_off=2.1002e-05, p1n_on=2.1015e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1015e-05, dead_time_ns=13.05, p1_rise=1.1475e-09, p1_fall=5.8302e-10, p1n_fall=9.9573e-10, p1n_rise=5.5441e-10, p2_fall=6.681e-10, p2_rise=1.1475e-09, p2n_rise=6.3014e-10, p2n_fall=9.9573e-10, edge_ns=1.1475, supply_current=-1.9699e-07, clock_power_uw=0.39005
lfp_clock fs_hot_high_rc_high: static_error_mv=0.028942, p2_off=2.1002e-05, p1_on=2.1015e-05, p2n_off=2.1002e-05, p1n_on=2.1015e-05, p1_off=3.1002e-05, p2_on=3.1015e-05, p1n_off=3.1002e-05, p2n_on=3.1015e-05, dead_time_ns=13.05, p1_rise=1.1475e-09, p1_fall=5.8302e-10, p1n_fall=9.9573e-10, p1n_rise=5.5441e-10, p2_fall=6.681e-10, p2_rise=1.1475e-09, p2n_rise=6.3014e-10, p2n_fall=9.9573e-10, edge_ns=1.1475, supply_current=-1.9699e-07, clock_power_uw=0.39005
row lfp_clock_edge, met on the schematic: 1.3252 ns (at most 10) at sf_cold_low_rc_low; 41 values from 1.1385 to 1.3252
row lfp_clock_dead_time, met on the schematic: 11.34 ns (at least 10, at most 100) at ff_cold_high_rc_low; 41 values from 11.34 to 26.71
Not a sign-off. Schematic of mudprobe_chopclk; runs in build/signoff/lfp_crossings.sim.lfp_clock/spec
```

## lfp_startup

```
$ signoff sim sweeps/lfp_crossings.toml lfp_startup
lfp_startup tt: ramp_time=1.8102e-05, ramp_final=1.0332e-06, ramp_p1=2.384e-07, ramp_p2=1.8, time_us=9.9071..18.102, zero_time=9.9071e-06, zero_final=1.0332e-06
lfp_startup ss_cold: ramp_time=2.4639e-05, ramp_final=8.2099e-07, ramp_p1=-3.6347e-09, ramp_p2=1.62, time_us=16.125..24.639, zero_time=1.6126e-05, zero_final=8.2152e-07
lfp_startup ff_hot: ramp_time=1.4549e-05, ramp_final=1.3699e-06, ramp_p1=3.8778e-05, ramp_p2=1.98, time_us=6.7048..14.549, zero_time=6.7048e-06, zero_final=1.3696e-06
lfp_startup tt_cold_low_rc_low: ramp_time=2.1753e-05, ramp_final=1.1082e-06, ramp_p1=-8.5259e-09, ramp_p2=1.62, time_us=13.231..21.753, zero_time=1.3231e-05, zero_final=1.1083e-06
lfp_startup tt_cold_low_rc_high: ramp_time=2.2998e-05, ramp_final=8.168e-07, ramp_p1=3.8974e-08, ramp_p2=1.62, time_us=14.482..22.998, zero_time=1.4482e-05, zero_final=8.1677e-07
lfp_startup tt_cold_high_rc_low: ramp_time=1.5733e-05, ramp_final=1.1656e-06, ramp_p1=4.3677e-08, ramp_p2=1.98, time_us=7.6515..15.733, zero_time=7.6515e-06, zero_final=1.1655e-06
lfp_startup tt_cold_high_rc_high: ramp_time=1.5809e-05, ramp_final=8.5941e-07, ramp_p1=6.3579e-08, ramp_p2=1.98, time_us=7.7521..15.809, zero_time=7.7521e-06, zero_final=8.5943e-07
lfp_startup tt_hot_low_rc_low: ramp_time=1.957e-05, ramp_final=1.3255e-06, ramp_p1=2.8352e-06, ramp_p2=1.62, time_us=11.278..19.57, zero_time=1.1278e-05, zero_final=1.3255e-06
lfp_startup tt_hot_low_rc_high: ramp_time=2.06e-05, ramp_final=9.7972e-07, ramp_p1=2.812e-06, ramp_p2=1.62, time_us=12.309..20.6, zero_time=1.2309e-05, zero_final=9.7972e-07
lfp_startup tt_hot_high_rc_low: ramp_time=1.5192e-05, ramp_final=1.3794e-06, ramp_p1=4.591e-06, ramp_p2=1.98, time_us=7.2937..15.192, zero_time=7.2937e-06, zero_final=1.3793e-06
lfp_startup tt_hot_high_rc_high: ramp_time=1.5567e-05, ramp_final=1.0199e-06, ramp_p1=4.583e-06, ramp_p2=1.98, time_us=7.7002..15.567, zero_time=7.7002e-06, zero_final=1.02e-06
lfp_startup ss_cold_low_rc_low: ramp_time=2.3247e-05, ramp_final=1.1167e-06, ramp_p1=-2.2044e-10, ramp_p2=1.62, time_us=14.73..23.247, zero_time=1.473e-05, zero_final=1.1169e-06
lfp_startup ss_cold_high_rc_low: ramp_time=1.6567e-05, ramp_final=1.1727e-06, ramp_p1=-2.2326e-08, ramp_p2=1.98, time_us=8.4441..16.567, zero_time=8.4441e-06, zero_final=1.1737e-06
lfp_startup ss_cold_high_rc_high: ramp_time=1.6974e-05, ramp_final=8.6509e-07, ramp_p1=-2.5384e-09, ramp_p2=1.98, time_us=8.8809..16.974, zero_time=8.8809e-06, zero_final=8.6516e-07
lfp_startup ss_hot_low_rc_low: ramp_time=2.0663e-05, ramp_final=1.3349e-06, ramp_p1=2.925e-07, ramp_p2=1.62, time_us=12.338..20.663, zero_time=1.2338e-05, zero_final=1.3349e-06
lfp_startup ss_hot_low_rc_high: ramp_time=2.18e-05, ramp_final=9.8592e-07, ramp_p1=2.7397e-07, ramp_p2=1.62, time_us=13.492..21.8, zero_time=1.3492e-05, zero_final=9.8592e-07
lfp_startup ss_hot_high_rc_low: ramp_time=1.5865e-05, ramp_final=1.3891e-06, ramp_p1=4.3983e-07, ramp_p2=1.98, time_us=7.9453..15.865, zero_time=7.9453e-06, zero_final=1.3892e-06
lfp_startup ss_hot_high_rc_high: ramp_time=1.6451e-05, ramp_final=1.0267e-06, ramp_p1=4.4407e-07, ramp_p2=1.98, time_us=8.5336..16.451, zero_time=8.5336e-06, zero_final=1.0266e-06
lfp_startup ff_cold_low_rc_low: ramp_time=2.0544e-05, ramp_final=1.1007e-06, ramp_p1=3.8264e-07, ramp_p2=1.62, time_us=12.033..20.544, zero_time=1.2033e-05, zero_final=1.1004e-06
lfp_startup ff_cold_low_rc_high: ramp_time=2.1655e-05, ramp_final=8.1164e-07, ramp_p1=4.2258e-07, ramp_p2=1.62, time_us=13.153..21.655, zero_time=1.3153e-05, zero_final=8.1164e-07
lfp_startup ff_cold_high_rc_low: ramp_time=1.4962e-05, ramp_final=1.1571e-06, ramp_p1=9.7205e-07, ramp_p2=1.98, time_us=6.9136..14.962, zero_time=6.9136e-06, zero_final=1.1572e-06
lfp_startup ff_cold_high_rc_high: ramp_time=1.4534e-05, ramp_final=8.5408e-07, ramp_p1=9.4178e-07, ramp_p2=1.98, time_us=6.5125..14.534, zero_time=6.5125e-06, zero_final=8.5384e-07
lfp_startup ff_hot_low_rc_low: ramp_time=1.8618e-05, ramp_final=1.3163e-06, ramp_p1=2.1744e-05, ramp_p2=1.62, time_us=10.355..18.618, zero_time=1.0355e-05, zero_final=1.3163e-06
lfp_startup ff_hot_low_rc_high: ramp_time=1.9548e-05, ramp_final=9.7363e-07, ramp_p1=2.1696e-05, ramp_p2=1.62, time_us=11.299..19.548, zero_time=1.1299e-05, zero_final=9.7362e-07
lfp_startup ff_hot_high_rc_high: ramp_time=1.4714e-05, ramp_final=1.0138e-06, ramp_p1=3.8793e-05, ramp_p2=1.98, time_us=6.8874..14.714, zero_time=6.8874e-06, zero_final=1.0136e-06
lfp_startup sf_cold_low_rc_low: ramp_time=2.2785e-05, ramp_final=1.1063e-06, ramp_p1=1.6494e-08, ramp_p2=1.62, time_us=14.168..22.785, zero_time=1.4168e-05, zero_final=1.1065e-06
lfp_startup sf_cold_low_rc_high: ramp_time=2.4139e-05, ramp_final=8.1361e-07, ramp_p1=2.3198e-08, ramp_p2=1.62, time_us=15.527..24.139, zero_time=1.5526e-05, zero_final=8.1441e-07
lfp_startup sf_cold_high_rc_low: ramp_time=1.636e-05, ramp_final=1.1643e-06, ramp_p1=1.3253e-08, ramp_p2=1.98, time_us=8.222..16.36, zero_time=8.222e-06, zero_final=1.1639e-06
lfp_startup sf_cold_high_rc_high: ramp_time=1.6678e-05, ramp_final=8.583e-07, ramp_p1=3.9938e-08, ramp_p2=1.98, time_us=8.5634..16.678, zero_time=8.5634e-06, zero_final=8.583e-07
lfp_startup sf_hot_low_rc_low: ramp_time=2.0555e-05, ramp_final=1.3234e-06, ramp_p1=6.5035e-07, ramp_p2=1.62, time_us=12.163..20.555, zero_time=1.2163e-05, zero_final=1.3234e-06
lfp_startup sf_hot_low_rc_high: ramp_time=2.1721e-05, ramp_final=9.7822e-07, ramp_p1=6.6563e-07, ramp_p2=1.62, time_us=13.337..21.721, zero_time=1.3337e-05, zero_final=9.7824e-07
lfp_startup sf_hot_high_rc_low: ramp_time=1.5774e-05, ramp_final=1.3776e-06, ramp_p1=1.169e-06, ramp_p2=1.98, time_us=7.8217..15.774, zero_time=7.8217e-06, zero_final=1.3776e-06
lfp_startup sf_hot_high_rc_high: ramp_time=1.6305e-05, ramp_final=1.0188e-06, ramp_p1=1.1819e-06, ramp_p2=1.98, time_us=8.3724..16.305, zero_time=8.3724e-06, zero_final=1.0189e-06
lfp_startup fs_cold_low_rc_low: ramp_time=2.1325e-05, ramp_final=1.1109e-06, ramp_p1=1.6257e-07, ramp_p2=1.62, time_us=12.87..21.325, zero_time=1.287e-05, zero_final=1.1109e-06
lfp_startup fs_cold_low_rc_high: ramp_time=2.2517e-05, ramp_final=8.1807e-07, ramp_p1=1.5072e-07, ramp_p2=1.62, time_us=14.071..22.517, zero_time=1.4071e-05, zero_final=8.1822e-07
lfp_startup fs_cold_high_rc_low: ramp_time=1.5344e-05, ramp_final=1.167e-06, ramp_p1=2.497e-07, ramp_p2=1.98, time_us=7.2797..15.344, zero_time=7.2797e-06, zero_final=1.1672e-06
lfp_startup fs_cold_high_rc_high: ramp_time=1.5205e-05, ramp_final=8.6054e-07, ramp_p1=2.3765e-07, ramp_p2=1.98, time_us=7.1725..15.205, zero_time=7.1724e-06, zero_final=8.6053e-07
lfp_startup fs_hot_low_rc_low: ramp_time=1.8966e-05, ramp_final=1.3277e-06, ramp_p1=1.0022e-05, ramp_p2=1.62, time_us=10.737..18.966, zero_time=1.0737e-05, zero_final=1.3277e-06
lfp_startup fs_hot_low_rc_high: ramp_time=1.9918e-05, ramp_final=9.8119e-07, ramp_p1=1.002e-05, ramp_p2=1.62, time_us=11.702..19.918, zero_time=1.1702e-05, zero_final=9.8119e-07
lfp_startup fs_hot_high_rc_low: ramp_time=1.4751e-05, ramp_final=1.381e-06, ramp_p1=1.4447e-05, ramp_p2=1.98, time_us=6.9..14.751, zero_time=6.9e-06, zero_final=1.381e-06
lfp_startup fs_hot_high_rc_high: ramp_time=1.5009e-05, ramp_final=1.0212e-06, ramp_p1=1.4467e-05, ramp_p2=1.98, time_us=7.173..15.009, zero_time=7.173e-06, zero_final=1.0212e-06
row lfp_startup, met on the schematic: 24.6394 us (at most 100) at ss_cold; 82 values from 6.5125 to 24.639
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_startup/spec
```

## lfp_trim

```
$ signoff sim sweeps/lfp_crossings.toml lfp_trim
lfp_trim tt: f_low_hz=0.31388, f_low_untrimmed_hz=0.31266, code=4, f_low_code0_hz=0.13681, f_low_code1_hz=0.18168, f_low_code2_hz=0.22605, f_low_code3_hz=0.27018, f_low_code4_hz=0.31266, f_low_code5_hz=0.35609, f_low_code6_hz=0.3989, f_low_code7_hz=0.44171, leg_vds_v=0.61094, f_low_phase1_hz=0.31266, f_low_phase2_hz=0.31388
lfp_trim ss_cold: f_low_hz=0.3014, f_low_untrimmed_hz=0.26273, code=5, f_low_code0_hz=0.1147, f_low_code1_hz=0.15252, f_low_code2_hz=0.18985, f_low_code3_hz=0.2272, f_low_code4_hz=0.26273, f_low_code5_hz=0.29966, f_low_code6_hz=0.33614, f_low_code7_hz=0.37264, leg_vds_v=0.38851, f_low_phase1_hz=0.29966, f_low_phase2_hz=0.3014
lfp_trim ff_hot: f_low_hz=0.28816, f_low_untrimmed_hz=0.39098, code=2, f_low_code0_hz=0.18332, f_low_code1_hz=0.23585, f_low_code2_hz=0.28816, f_low_code3_hz=0.34025, f_low_code4_hz=0.39098, f_low_code5_hz=0.44202, f_low_code6_hz=0.49258, f_low_code7_hz=0.54263, leg_vds_v=0.86188, f_low_phase1_hz=0.28816, f_low_phase2_hz=0.28839
lfp_trim tt_cold_low_rc_low: f_low_hz=0.29694, f_low_untrimmed_hz=0.34342, code=3, f_low_code0_hz=0.15008, f_low_code1_hz=0.19953, f_low_code2_hz=0.24834, f_low_code3_hz=0.29694, f_low_code4_hz=0.34342, f_low_code5_hz=0.39123, f_low_code6_hz=0.43828, f_low_code7_hz=0.48537, leg_vds_v=0.45948, f_low_phase1_hz=0.29694, f_low_phase2_hz=0.29814
lfp_trim tt_cold_low_rc_high: f_low_hz=0.30339, f_low_untrimmed_hz=0.26475, code=5, f_low_code0_hz=0.11579, f_low_code1_hz=0.15384, f_low_code2_hz=0.19138, f_low_code3_hz=0.22886, f_low_code4_hz=0.26475, f_low_code5_hz=0.30171, f_low_code6_hz=0.33834, f_low_code7_hz=0.37484, leg_vds_v=0.47179, f_low_phase1_hz=0.30171, f_low_phase2_hz=0.30339
lfp_trim tt_cold_high_rc_low: f_low_hz=0.31369, f_low_untrimmed_hz=0.36189, code=3, f_low_code0_hz=0.15804, f_low_code1_hz=0.21007, f_low_code2_hz=0.26143, f_low_code3_hz=0.3125, f_low_code4_hz=0.36189, f_low_code5_hz=0.41209, f_low_code6_hz=0.46165, f_low_code7_hz=0.51102, leg_vds_v=0.63707, f_low_phase1_hz=0.3125, f_low_phase2_hz=0.31369
lfp_trim tt_cold_high_rc_high: f_low_hz=0.31983, f_low_untrimmed_hz=0.27927, code=5, f_low_code0_hz=0.122, f_low_code1_hz=0.16204, f_low_code2_hz=0.20165, f_low_code3_hz=0.24106, f_low_code4_hz=0.27927, f_low_code5_hz=0.31811, f_low_code6_hz=0.35666, f_low_code7_hz=0.39499, leg_vds_v=0.64938, f_low_phase1_hz=0.31811, f_low_phase2_hz=0.31983
lfp_trim tt_hot_low_rc_low: f_low_hz=0.32232, f_low_untrimmed_hz=0.37061, code=3, f_low_code0_hz=0.16805, f_low_code1_hz=0.2199, f_low_code2_hz=0.27106, f_low_code3_hz=0.32184, f_low_code4_hz=0.37061, f_low_code5_hz=0.42035, f_low_code6_hz=0.46952, f_low_code7_hz=0.51835, leg_vds_v=0.60144, f_low_phase1_hz=0.32184, f_low_phase2_hz=0.32232
lfp_trim tt_hot_low_rc_high: f_low_hz=0.29113, f_low_untrimmed_hz=0.29113, code=4, f_low_code0_hz=0.13328, f_low_code1_hz=0.17359, f_low_code2_hz=0.21349, f_low_code3_hz=0.2531, f_low_code4_hz=0.29113, f_low_code5_hz=0.3301, f_low_code6_hz=0.36874, f_low_code7_hz=0.40718, leg_vds_v=0.61496, f_low_phase1_hz=0.29113, f_low_phase2_hz=0.29117
lfp_trim tt_hot_high_rc_low: f_low_hz=0.28175, f_low_untrimmed_hz=0.38563, code=2, f_low_code0_hz=0.17454, f_low_code1_hz=0.22845, f_low_code2_hz=0.28175, f_low_code3_hz=0.33445, f_low_code4_hz=0.38563, f_low_code5_hz=0.43722, f_low_code6_hz=0.48841, f_low_code7_hz=0.5391, leg_vds_v=0.7793, f_low_phase1_hz=0.28175, f_low_phase2_hz=0.28217
lfp_trim tt_hot_high_rc_high: f_low_hz=0.30316, f_low_untrimmed_hz=0.3031, code=4, f_low_code0_hz=0.13841, f_low_code1_hz=0.18041, f_low_code2_hz=0.22197, f_low_code3_hz=0.26314, f_low_code4_hz=0.3031, f_low_code5_hz=0.34368, f_low_code6_hz=0.38384, f_low_code7_hz=0.42379, leg_vds_v=0.7928, f_low_phase1_hz=0.3031, f_low_phase2_hz=0.30316
lfp_trim ss_cold_low_rc_low: f_low_hz=0.29557, f_low_untrimmed_hz=0.34184, code=3, f_low_code0_hz=0.14906, f_low_code1_hz=0.19837, f_low_code2_hz=0.24701, f_low_code3_hz=0.29557, f_low_code4_hz=0.34184, f_low_code5_hz=0.3897, f_low_code6_hz=0.43677, f_low_code7_hz=0.48402, leg_vds_v=0.37632, f_low_phase1_hz=0.29557, f_low_phase2_hz=0.2968
lfp_trim ss_cold_high_rc_low: f_low_hz=0.31248, f_low_untrimmed_hz=0.3605, code=3, f_low_code0_hz=0.15706, f_low_code1_hz=0.20891, f_low_code2_hz=0.26021, f_low_code3_hz=0.31126, f_low_code4_hz=0.3605, f_low_code5_hz=0.41079, f_low_code6_hz=0.46043, f_low_code7_hz=0.51001, leg_vds_v=0.55392, f_low_phase1_hz=0.31126, f_low_phase2_hz=0.31248
lfp_trim ss_cold_high_rc_high: f_low_hz=0.31796, f_low_untrimmed_hz=0.27735, code=5, f_low_code0_hz=0.12093, f_low_code1_hz=0.16076, f_low_code2_hz=0.20013, f_low_code3_hz=0.23942, f_low_code4_hz=0.27735, f_low_code5_hz=0.31612, f_low_code6_hz=0.35463, f_low_code7_hz=0.39298, leg_vds_v=0.56611, f_low_phase1_hz=0.31612, f_low_phase2_hz=0.31796
lfp_trim ss_hot_low_rc_low: f_low_hz=0.32125, f_low_untrimmed_hz=0.36924, code=3, f_low_code0_hz=0.16656, f_low_code1_hz=0.21842, f_low_code2_hz=0.26961, f_low_code3_hz=0.32047, f_low_code4_hz=0.36924, f_low_code5_hz=0.41917, f_low_code6_hz=0.4686, f_low_code7_hz=0.51774, leg_vds_v=0.51834, f_low_phase1_hz=0.32047, f_low_phase2_hz=0.32125
lfp_trim ss_hot_low_rc_high: f_low_hz=0.28944, f_low_untrimmed_hz=0.28944, code=4, f_low_code0_hz=0.13178, f_low_code1_hz=0.17208, f_low_code2_hz=0.21189, f_low_code3_hz=0.25149, f_low_code4_hz=0.28944, f_low_code5_hz=0.32853, f_low_code6_hz=0.3672, f_low_code7_hz=0.40578, leg_vds_v=0.53182, f_low_phase1_hz=0.28944, f_low_phase2_hz=0.28991
lfp_trim ss_hot_high_rc_low: f_low_hz=0.28034, f_low_untrimmed_hz=0.38438, code=2, f_low_code0_hz=0.1731, f_low_code1_hz=0.22705, f_low_code2_hz=0.28034, f_low_code3_hz=0.33317, f_low_code4_hz=0.38438, f_low_code5_hz=0.43622, f_low_code6_hz=0.48767, f_low_code7_hz=0.53871, leg_vds_v=0.69619, f_low_phase1_hz=0.28034, f_low_phase2_hz=0.28102
lfp_trim ss_hot_high_rc_high: f_low_hz=0.302, f_low_untrimmed_hz=0.30149, code=4, f_low_code0_hz=0.13697, f_low_code1_hz=0.17891, f_low_code2_hz=0.2204, f_low_code3_hz=0.26164, f_low_code4_hz=0.30149, f_low_code5_hz=0.34219, f_low_code6_hz=0.38242, f_low_code7_hz=0.42255, leg_vds_v=0.70965, f_low_phase1_hz=0.30149, f_low_phase2_hz=0.302
lfp_trim ff_cold_low_rc_low: f_low_hz=0.29839, f_low_untrimmed_hz=0.34502, code=3, f_low_code0_hz=0.15124, f_low_code1_hz=0.20089, f_low_code2_hz=0.24976, f_low_code3_hz=0.29839, f_low_code4_hz=0.34502, f_low_code5_hz=0.39273, f_low_code6_hz=0.4397, f_low_code7_hz=0.48656, leg_vds_v=0.54247, f_low_phase1_hz=0.29839, f_low_phase2_hz=0.29951
lfp_trim ff_cold_low_rc_high: f_low_hz=0.30531, f_low_untrimmed_hz=0.26679, code=5, f_low_code0_hz=0.117, f_low_code1_hz=0.15526, f_low_code2_hz=0.19303, f_low_code3_hz=0.23063, f_low_code4_hz=0.26679, f_low_code5_hz=0.3038, f_low_code6_hz=0.34045, f_low_code7_hz=0.37692, leg_vds_v=0.55489, f_low_phase1_hz=0.3038, f_low_phase2_hz=0.30531
lfp_trim ff_cold_high_rc_low: f_low_hz=0.31494, f_low_untrimmed_hz=0.36332, code=3, f_low_code0_hz=0.15921, f_low_code1_hz=0.21137, f_low_code2_hz=0.26278, f_low_code3_hz=0.31383, f_low_code4_hz=0.36332, f_low_code5_hz=0.41337, f_low_code6_hz=0.46279, f_low_code7_hz=0.51188, leg_vds_v=0.72004, f_low_phase1_hz=0.31383, f_low_phase2_hz=0.31494
lfp_trim ff_cold_high_rc_high: f_low_hz=0.2812, f_low_untrimmed_hz=0.2812, code=4, f_low_code0_hz=0.12319, f_low_code1_hz=0.16343, f_low_code2_hz=0.20325, f_low_code3_hz=0.24278, f_low_code4_hz=0.2812, f_low_code5_hz=0.32009, f_low_code6_hz=0.35861, f_low_code7_hz=0.39687, leg_vds_v=0.73246, f_low_phase1_hz=0.2812, f_low_phase2_hz=0.28255
lfp_trim ff_hot_low_rc_low: f_low_hz=0.27769, f_low_untrimmed_hz=0.3761, code=2, f_low_code0_hz=0.17707, f_low_code1_hz=0.22744, f_low_code2_hz=0.27769, f_low_code3_hz=0.32775, f_low_code4_hz=0.3761, f_low_code5_hz=0.42532, f_low_code6_hz=0.47387, f_low_code7_hz=0.52211, leg_vds_v=0.68401, f_low_phase1_hz=0.27769, f_low_phase2_hz=0.27793
lfp_trim ff_hot_low_rc_high: f_low_hz=0.29701, f_low_untrimmed_hz=0.29723, code=4, f_low_code0_hz=0.14395, f_low_code1_hz=0.18224, f_low_code2_hz=0.22093, f_low_code3_hz=0.25972, f_low_code4_hz=0.29723, f_low_code5_hz=0.33564, f_low_code6_hz=0.37373, f_low_code7_hz=0.41163, leg_vds_v=0.6974, f_low_phase1_hz=0.29723, f_low_phase2_hz=0.29701
lfp_trim ff_hot_high_rc_high: f_low_hz=0.30904, f_low_untrimmed_hz=0.30904, code=4, f_low_code0_hz=0.14878, f_low_code1_hz=0.18881, f_low_code2_hz=0.22917, f_low_code3_hz=0.26961, f_low_code4_hz=0.30904, f_low_code5_hz=0.34896, f_low_code6_hz=0.38865, f_low_code7_hz=0.42805, leg_vds_v=0.87527, f_low_phase1_hz=0.30904, f_low_phase2_hz=0.30883
lfp_trim sf_cold_low_rc_low: f_low_hz=0.29579, f_low_untrimmed_hz=0.34202, code=3, f_low_code0_hz=0.14895, f_low_code1_hz=0.19835, f_low_code2_hz=0.24707, f_low_code3_hz=0.29579, f_low_code4_hz=0.34202, f_low_code5_hz=0.3901, f_low_code6_hz=0.43738, f_low_code7_hz=0.48491, leg_vds_v=0.32215, f_low_phase1_hz=0.29579, f_low_phase2_hz=0.29694
lfp_trim sf_cold_low_rc_high: f_low_hz=0.302, f_low_untrimmed_hz=0.26348, code=5, f_low_code0_hz=0.11492, f_low_code1_hz=0.1529, f_low_code2_hz=0.19035, f_low_code3_hz=0.22789, f_low_code4_hz=0.26348, f_low_code5_hz=0.30062, f_low_code6_hz=0.33733, f_low_code7_hz=0.37409, leg_vds_v=0.33418, f_low_phase1_hz=0.30062, f_low_phase2_hz=0.302
lfp_trim sf_cold_high_rc_low: f_low_hz=0.31274, f_low_untrimmed_hz=0.36083, code=3, f_low_code0_hz=0.15699, f_low_code1_hz=0.20896, f_low_code2_hz=0.26035, f_low_code3_hz=0.31159, f_low_code4_hz=0.36083, f_low_code5_hz=0.41138, f_low_code6_hz=0.46127, f_low_code7_hz=0.51116, leg_vds_v=0.49975, f_low_phase1_hz=0.31159, f_low_phase2_hz=0.31274
lfp_trim sf_cold_high_rc_high: f_low_hz=0.31878, f_low_untrimmed_hz=0.27825, code=5, f_low_code0_hz=0.12119, f_low_code1_hz=0.1612, f_low_code2_hz=0.20075, f_low_code3_hz=0.24024, f_low_code4_hz=0.27825, f_low_code5_hz=0.31729, f_low_code6_hz=0.35603, f_low_code7_hz=0.39465, leg_vds_v=0.51178, f_low_phase1_hz=0.31729, f_low_phase2_hz=0.31878
lfp_trim sf_hot_low_rc_low: f_low_hz=0.3209, f_low_untrimmed_hz=0.36893, code=3, f_low_code0_hz=0.16614, f_low_code1_hz=0.21804, f_low_code2_hz=0.26925, f_low_code3_hz=0.32021, f_low_code4_hz=0.36893, f_low_code5_hz=0.41903, f_low_code6_hz=0.46862, f_low_code7_hz=0.51799, leg_vds_v=0.46423, f_low_phase1_hz=0.32021, f_low_phase2_hz=0.3209
lfp_trim sf_hot_low_rc_high: f_low_hz=0.28908, f_low_untrimmed_hz=0.28908, code=4, f_low_code0_hz=0.13145, f_low_code1_hz=0.17175, f_low_code2_hz=0.21155, f_low_code3_hz=0.2512, f_low_code4_hz=0.28908, f_low_code5_hz=0.32828, f_low_code6_hz=0.36704, f_low_code7_hz=0.40576, leg_vds_v=0.4776, f_low_phase1_hz=0.28908, f_low_phase2_hz=0.28948
lfp_trim sf_hot_high_rc_low: f_low_hz=0.28005, f_low_untrimmed_hz=0.38421, code=2, f_low_code0_hz=0.17272, f_low_code1_hz=0.22672, f_low_code2_hz=0.28005, f_low_code3_hz=0.33301, f_low_code4_hz=0.38421, f_low_code5_hz=0.43624, f_low_code6_hz=0.4879, f_low_code7_hz=0.5392, leg_vds_v=0.64209, f_low_phase1_hz=0.28005, f_low_phase2_hz=0.28065
lfp_trim sf_hot_high_rc_high: f_low_hz=0.30168, f_low_untrimmed_hz=0.30125, code=4, f_low_code0_hz=0.13667, f_low_code1_hz=0.17863, f_low_code2_hz=0.22013, f_low_code3_hz=0.26144, f_low_code4_hz=0.30125, f_low_code5_hz=0.34207, f_low_code6_hz=0.38242, f_low_code7_hz=0.42271, leg_vds_v=0.65543, f_low_phase1_hz=0.30125, f_low_phase2_hz=0.30168
lfp_trim fs_cold_low_rc_low: f_low_hz=0.29854, f_low_untrimmed_hz=0.34509, code=3, f_low_code0_hz=0.15192, f_low_code1_hz=0.20144, f_low_code2_hz=0.25016, f_low_code3_hz=0.29854, f_low_code4_hz=0.34509, f_low_code5_hz=0.39247, f_low_code6_hz=0.43908, f_low_code7_hz=0.48552, leg_vds_v=0.60178, f_low_phase1_hz=0.29854, f_low_phase2_hz=0.29966
lfp_trim fs_cold_low_rc_high: f_low_hz=0.30477, f_low_untrimmed_hz=0.26633, code=5, f_low_code0_hz=0.11728, f_low_code1_hz=0.15536, f_low_code2_hz=0.19295, f_low_code3_hz=0.23029, f_low_code4_hz=0.26633, f_low_code5_hz=0.30301, f_low_code6_hz=0.33936, f_low_code7_hz=0.37548, leg_vds_v=0.61436, f_low_phase1_hz=0.30301, f_low_phase2_hz=0.30477
lfp_trim fs_cold_high_rc_low: f_low_hz=0.31499, f_low_untrimmed_hz=0.36327, code=3, f_low_code0_hz=0.15986, f_low_code1_hz=0.21187, f_low_code2_hz=0.26311, f_low_code3_hz=0.31389, f_low_code4_hz=0.36327, f_low_code5_hz=0.41294, f_low_code6_hz=0.46196, f_low_code7_hz=0.51058, leg_vds_v=0.77935, f_low_phase1_hz=0.31389, f_low_phase2_hz=0.31499
lfp_trim fs_cold_high_rc_high: f_low_hz=0.32092, f_low_untrimmed_hz=0.28063, code=5, f_low_code0_hz=0.12345, f_low_code1_hz=0.16349, f_low_code2_hz=0.2031, f_low_code3_hz=0.24234, f_low_code4_hz=0.28063, f_low_code5_hz=0.31915, f_low_code6_hz=0.35736, f_low_code7_hz=0.39523, leg_vds_v=0.79192, f_low_phase1_hz=0.31915, f_low_phase2_hz=0.32092
lfp_trim fs_hot_low_rc_low: f_low_hz=0.28373, f_low_untrimmed_hz=0.41092, code=1, f_low_code0_hz=0.24506, f_low_code1_hz=0.28373, f_low_code2_hz=0.32478, f_low_code3_hz=0.36773, f_low_code4_hz=0.41092, f_low_code5_hz=0.45575, f_low_code6_hz=0.50094, f_low_code7_hz=0.54648, leg_vds_v=0.74077, f_low_phase1_hz=0.28373, f_low_phase2_hz=0.28403
lfp_trim fs_hot_low_rc_high: f_low_hz=0.31035, f_low_untrimmed_hz=0.34178, code=3, f_low_code0_hz=0.22187, f_low_code1_hz=0.24973, f_low_code2_hz=0.27928, f_low_code3_hz=0.31035, f_low_code4_hz=0.34178, f_low_code5_hz=0.37498, f_low_code6_hz=0.40883, f_low_code7_hz=0.44319, leg_vds_v=0.75277, f_low_phase1_hz=0.31035, f_low_phase2_hz=0.31023
lfp_trim fs_hot_high_rc_low: f_low_hz=0.29033, f_low_untrimmed_hz=0.42433, code=1, f_low_code0_hz=0.24965, f_low_code1_hz=0.29033, f_low_code2_hz=0.33356, f_low_code3_hz=0.37862, f_low_code4_hz=0.42433, f_low_code5_hz=0.47129, f_low_code6_hz=0.51853, f_low_code7_hz=0.56593, leg_vds_v=0.91881, f_low_phase1_hz=0.29033, f_low_phase2_hz=0.29066
lfp_trim fs_hot_high_rc_high: f_low_hz=0.28562, f_low_untrimmed_hz=0.3518, code=2, f_low_code0_hz=0.22523, f_low_code1_hz=0.25457, f_low_code2_hz=0.2857, f_low_code3_hz=0.31839, f_low_code4_hz=0.3518, f_low_code5_hz=0.38668, f_low_code6_hz=0.4222, f_low_code7_hz=0.45809, leg_vds_v=0.93093, f_low_phase1_hz=0.2857, f_low_phase2_hz=0.28562
row lfp_f_low, met on the schematic: 0.277693 Hz (at least 0.1, at most 1) at ff_hot_low_rc_low; 41 values from 0.27769 to 0.32232
row lfp_trim_legs, met on the schematic: 0.322146 V (at least 0.1) at sf_cold_low_rc_low; 41 values from 0.32215 to 0.93093
Not a sign-off. Schematic of mudprobe_clamp_lfp, mudprobe_chopamp, mudprobe_chopclk; runs in build/signoff/lfp_crossings.sim.lfp_trim/spec
```

## lfp_input

```
$ signoff sim sweeps/lfp_crossings.toml lfp_input
lfp_input tt: input_error_phase1_mv=-1.2117e-05, clamp_current_phase1_pa=-2.2985e-05, input_error_phase2_mv=-1.2405e-05, clamp_current_phase2_pa=-4.12e-05, input_error_steady_mv=1.2405e-05
lfp_input ss_cold: input_error_phase1_mv=-4.786e-05, clamp_current_phase1_pa=-6.6895e-05, input_error_phase2_mv=-3.7332e-05, clamp_current_phase2_pa=-6.7112e-05, input_error_steady_mv=4.7861e-05
lfp_input ff_hot: input_error_phase1_mv=-9.0492e-06, clamp_current_phase1_pa=2.6238e-05, input_error_phase2_mv=-3.3252e-05, clamp_current_phase2_pa=4.1633e-05, input_error_steady_mv=3.3252e-05
lfp_input tt_cold_low_rc_low: input_error_phase1_mv=-3.2668e-05, clamp_current_phase1_pa=-9.4326e-05, input_error_phase2_mv=-3.479e-05, clamp_current_phase2_pa=-8.2833e-05, input_error_steady_mv=3.479e-05
lfp_input tt_cold_low_rc_high: input_error_phase1_mv=-3.9031e-05, clamp_current_phase1_pa=-7.8822e-05, input_error_phase2_mv=-3.7857e-05, clamp_current_phase2_pa=-7.2316e-05, input_error_steady_mv=3.9031e-05
lfp_input tt_cold_high_rc_low: input_error_phase1_mv=-3.9543e-05, clamp_current_phase1_pa=-0.00011709, input_error_phase2_mv=-4.0728e-05, clamp_current_phase2_pa=-9.129e-05, input_error_steady_mv=4.0728e-05
lfp_input tt_cold_high_rc_high: input_error_phase1_mv=-6.5016e-05, clamp_current_phase1_pa=-9.7795e-05, input_error_phase2_mv=-1.976e-05, clamp_current_phase2_pa=-9.4976e-05, input_error_steady_mv=6.5016e-05
lfp_input tt_hot_low_rc_low: input_error_phase1_mv=-1.3501e-05, clamp_current_phase1_pa=-3.9465e-05, input_error_phase2_mv=-1.9697e-05, clamp_current_phase2_pa=-2.472e-05, input_error_steady_mv=1.9697e-05
lfp_input tt_hot_low_rc_high: input_error_phase1_mv=-3.1672e-05, clamp_current_phase1_pa=-3.361e-06, input_error_phase2_mv=-2.0058e-05, clamp_current_phase2_pa=-1.1709e-05, input_error_steady_mv=3.1672e-05
lfp_input tt_hot_high_rc_low: input_error_phase1_mv=-3.7011e-05, clamp_current_phase1_pa=1.713e-05, input_error_phase2_mv=-2.8503e-05, clamp_current_phase2_pa=5.421e-06, input_error_steady_mv=3.7011e-05
lfp_input tt_hot_high_rc_high: input_error_phase1_mv=-2.8863e-05, clamp_current_phase1_pa=2.7322e-05, input_error_phase2_mv=1.6255e-05, clamp_current_phase2_pa=5.2692e-05, input_error_steady_mv=2.8863e-05
lfp_input ss_cold_low_rc_low: input_error_phase1_mv=-3.8593e-05, clamp_current_phase1_pa=-8.2941e-05, input_error_phase2_mv=-4.0254e-05, clamp_current_phase2_pa=-8.5218e-05, input_error_steady_mv=4.0254e-05
lfp_input ss_cold_high_rc_low: input_error_phase1_mv=-3.1521e-05, clamp_current_phase1_pa=-7.893e-05, input_error_phase2_mv=-3.5306e-05, clamp_current_phase2_pa=-0.00011211, input_error_steady_mv=3.5306e-05
lfp_input ss_cold_high_rc_high: input_error_phase1_mv=-4.4549e-05, clamp_current_phase1_pa=-0.00011579, input_error_phase2_mv=-5.9679e-05, clamp_current_phase2_pa=-8.782e-05, input_error_steady_mv=5.9679e-05
lfp_input ss_hot_low_rc_low: input_error_phase1_mv=-1.1299e-05, clamp_current_phase1_pa=6.3968e-06, input_error_phase2_mv=-1.6908e-05, clamp_current_phase2_pa=-2.3419e-05, input_error_steady_mv=1.6908e-05
lfp_input ss_hot_low_rc_high: input_error_phase1_mv=-1.0254e-05, clamp_current_phase1_pa=-1.648e-05, input_error_phase2_mv=-3.0627e-05, clamp_current_phase2_pa=-5.2042e-06, input_error_steady_mv=3.0627e-05
lfp_input ss_hot_high_rc_low: input_error_phase1_mv=-8.5565e-06, clamp_current_phase1_pa=-2.0383e-05, input_error_phase2_mv=-3.7165e-05, clamp_current_phase2_pa=-6.0715e-06, input_error_steady_mv=3.7165e-05
lfp_input ss_hot_high_rc_high: input_error_phase1_mv=-4.5465e-05, clamp_current_phase1_pa=1.4745e-05, input_error_phase2_mv=-5.0208e-05, clamp_current_phase2_pa=2.4069e-05, input_error_steady_mv=5.0208e-05
lfp_input ff_cold_low_rc_low: input_error_phase1_mv=-3.3715e-05, clamp_current_phase1_pa=-9.129e-05, input_error_phase2_mv=-4.1071e-05, clamp_current_phase2_pa=-6.7437e-05, input_error_steady_mv=4.1071e-05
lfp_input ff_cold_low_rc_high: input_error_phase1_mv=-5.2643e-05, clamp_current_phase1_pa=-8.2291e-05, input_error_phase2_mv=-5.5195e-05, clamp_current_phase2_pa=-7.6003e-05, input_error_steady_mv=5.5195e-05
lfp_input ff_cold_high_rc_low: input_error_phase1_mv=-4.6707e-05, clamp_current_phase1_pa=-0.00010083, input_error_phase2_mv=-4.5427e-05, clamp_current_phase2_pa=-9.953e-05, input_error_steady_mv=4.6707e-05
lfp_input ff_cold_high_rc_high: input_error_phase1_mv=-6.023e-05, clamp_current_phase1_pa=-0.00010712, input_error_phase2_mv=-4.4939e-05, clamp_current_phase2_pa=-0.0001095, input_error_steady_mv=6.023e-05
lfp_input ff_hot_low_rc_low: input_error_phase1_mv=-7.7123e-06, clamp_current_phase1_pa=-6.9389e-06, input_error_phase2_mv=-8.0055e-06, clamp_current_phase2_pa=1.9516e-06, input_error_steady_mv=8.0055e-06
lfp_input ff_hot_low_rc_high: input_error_phase1_mv=-1.7938e-05, clamp_current_phase1_pa=-9.4326e-06, input_error_phase2_mv=-2.1662e-05, clamp_current_phase2_pa=-2.6129e-05, input_error_steady_mv=2.1662e-05
lfp_input ff_hot_high_rc_high: input_error_phase1_mv=-3.7676e-05, clamp_current_phase1_pa=8.0231e-06, input_error_phase2_mv=-5.8382e-05, clamp_current_phase2_pa=2.6888e-05, input_error_steady_mv=5.8382e-05
lfp_input sf_cold_low_rc_low: input_error_phase1_mv=-3.987e-05, clamp_current_phase1_pa=-8.2508e-05, input_error_phase2_mv=-2.9163e-05, clamp_current_phase2_pa=-6.9064e-05, input_error_steady_mv=3.987e-05
lfp_input sf_cold_low_rc_high: input_error_phase1_mv=-5.8672e-05, clamp_current_phase1_pa=-9.194e-05, input_error_phase2_mv=-5.4927e-05, clamp_current_phase2_pa=-5.3993e-05, input_error_steady_mv=5.8672e-05
lfp_input sf_cold_high_rc_low: input_error_phase1_mv=-4.3835e-05, clamp_current_phase1_pa=-0.00011059, input_error_phase2_mv=-4.1328e-05, clamp_current_phase2_pa=-0.00010235, input_error_steady_mv=4.3835e-05
lfp_input sf_cold_high_rc_high: input_error_phase1_mv=-4.7183e-05, clamp_current_phase1_pa=-0.00010712, input_error_phase2_mv=-5.3349e-05, clamp_current_phase2_pa=-0.00010777, input_error_steady_mv=5.3349e-05
lfp_input sf_hot_low_rc_low: input_error_phase1_mv=-6.45e-06, clamp_current_phase1_pa=1.0842e-06, input_error_phase2_mv=-2.7415e-05, clamp_current_phase2_pa=-2.6129e-05, input_error_steady_mv=2.7415e-05
lfp_input sf_hot_low_rc_high: input_error_phase1_mv=-3.8597e-05, clamp_current_phase1_pa=-2.0166e-05, input_error_phase2_mv=-2.2397e-05, clamp_current_phase2_pa=-7.8063e-06, input_error_steady_mv=3.8597e-05
lfp_input sf_hot_high_rc_low: input_error_phase1_mv=-1.963e-05, clamp_current_phase1_pa=2.8189e-06, input_error_phase2_mv=-2.3063e-05, clamp_current_phase2_pa=1.1926e-05, input_error_steady_mv=2.3063e-05
lfp_input sf_hot_high_rc_high: input_error_phase1_mv=-2.6759e-05, clamp_current_phase1_pa=3.0358e-05, input_error_phase2_mv=-4.2409e-05, clamp_current_phase2_pa=8.4568e-06, input_error_steady_mv=4.2409e-05
lfp_input fs_cold_low_rc_low: input_error_phase1_mv=-4.1624e-05, clamp_current_phase1_pa=-0.00011124, input_error_phase2_mv=-4.5353e-05, clamp_current_phase2_pa=-8.5652e-05, input_error_steady_mv=4.5353e-05
lfp_input fs_cold_low_rc_high: input_error_phase1_mv=-4.4323e-05, clamp_current_phase1_pa=-6.8522e-05, input_error_phase2_mv=-4.1854e-05, clamp_current_phase2_pa=-7.8171e-05, input_error_steady_mv=4.4323e-05
lfp_input fs_cold_high_rc_low: input_error_phase1_mv=-3.8643e-05, clamp_current_phase1_pa=-0.00011211, input_error_phase2_mv=-4.6641e-05, clamp_current_phase2_pa=-0.0001056, input_error_steady_mv=4.6641e-05
lfp_input fs_cold_high_rc_high: input_error_phase1_mv=-4.5473e-05, clamp_current_phase1_pa=-9.0422e-05, input_error_phase2_mv=-5.8058e-05, clamp_current_phase2_pa=-9.9313e-05, input_error_steady_mv=5.8058e-05
lfp_input fs_hot_low_rc_low: input_error_phase1_mv=-9.4423e-06, clamp_current_phase1_pa=1.1384e-05, input_error_phase2_mv=-1.5443e-05, clamp_current_phase2_pa=8.3484e-06, input_error_steady_mv=1.5443e-05
lfp_input fs_hot_low_rc_high: input_error_phase1_mv=-2.0528e-05, clamp_current_phase1_pa=-1.6697e-05, input_error_phase2_mv=-2.3116e-05, clamp_current_phase2_pa=-1.1709e-05, input_error_steady_mv=2.3116e-05
lfp_input fs_hot_high_rc_low: input_error_phase1_mv=-1.8066e-05, clamp_current_phase1_pa=-1.6914e-05, input_error_phase2_mv=-2.2241e-05, clamp_current_phase2_pa=-1.4095e-05, input_error_steady_mv=2.2241e-05
lfp_input fs_hot_high_rc_high: input_error_phase1_mv=-3.3977e-05, clamp_current_phase1_pa=-3.773e-05, input_error_phase2_mv=-2.7262e-05, clamp_current_phase2_pa=3.4044e-05, input_error_steady_mv=3.3977e-05
row lfp_input_error_steady, met on the schematic: 6.50158e-05 mV (at most 1) at tt_cold_high_rc_high; 41 values from 8.0055e-06 to 6.5016e-05
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_input/spec
```

## lfp_psrr

```
$ signoff sim sweeps/lfp_crossings.toml lfp_psrr
lfp_psrr tt: integrator_vdd=0.35358, integrator_final=0.35358, error_gain=0.010463, error_supply=4.3619e-05, settle_time=0.00031324, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-5.9937e-14..3.963e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.4941e-07..4.1499e-05, out_c=-1.0769e-06..-1.1717e-08, out_d=-2.2531e-08..1.4674e-11, gain_db=39.691, psrr_vdd_db=78.839, psrr_vss_db=77.597
lfp_psrr ss_cold: integrator_vdd=0.41194, integrator_final=0.41192, error_gain=0.0098227, error_supply=0.00012529, settle_time=0.0002748, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=5.3189e-15..1.0526e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.6702e-07..4.1441e-05, out_c=-1.3488e-06..-3.9041e-09, out_d=-2.265e-08..2.2303e-11, gain_db=39.586, psrr_vdd_db=76.816, psrr_vss_db=74.673
lfp_psrr ff_hot: integrator_vdd=0.27892, integrator_final=0.27892, error_gain=0.011234, error_supply=8.3477e-05, settle_time=0.00041001, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-9.5599e-14..1.3681e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5349e-07..4.0843e-05, out_c=-8.1832e-07..-1.5339e-08, out_d=-2.2045e-08..-3.9512e-11, gain_db=39.632, psrr_vdd_db=80.087, psrr_vss_db=80.182
lfp_psrr tt_cold_low_rc_low: integrator_vdd=0.3946, integrator_final=0.39461, error_gain=0.0085594, error_supply=5.1747e-05, settle_time=0.00018287, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-5.8686e-14..-1.2268e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.6864e-07..4.1457e-05, out_c=-9.1618e-07..-1.9886e-08, out_d=-2.2435e-08..5.4658e-11, gain_db=39.726, psrr_vdd_db=78.24, psrr_vss_db=79.16
lfp_psrr tt_cold_low_rc_high: integrator_vdd=0.38853, integrator_final=0.38852, error_gain=0.009577, error_supply=6.8763e-05, settle_time=0.00029496, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-3.6553e-14..1.1269e-13, in_d=-1.7968e-08..-2.246e-10, out_s=-1.6221e-07..4.1445e-05, out_c=-1.3811e-06..-8.595e-09, out_d=-2.264e-08..3.1015e-11, gain_db=39.595, psrr_vdd_db=76.841, psrr_vss_db=74.698
lfp_psrr tt_cold_high_rc_low: integrator_vdd=0.39567, integrator_final=0.39567, error_gain=0.008385, error_supply=7.5061e-05, settle_time=0.00017591, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-5.8273e-14..2.2376e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.4459e-07..4.149e-05, out_c=-8.6441e-07..-1.6183e-08, out_d=-2.2432e-08..3.4252e-11, gain_db=39.746, psrr_vdd_db=79.76, psrr_vss_db=79.697
lfp_psrr tt_cold_high_rc_high: integrator_vdd=0.38964, integrator_final=0.38964, error_gain=0.0093624, error_supply=7.9658e-05, settle_time=0.00027926, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-9.1213e-14..7.4123e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.3981e-07..4.1482e-05, out_c=-1.3132e-06..-6.1277e-09, out_d=-2.2621e-08..3.2582e-11, gain_db=39.627, psrr_vdd_db=78.171, psrr_vss_db=74.964
lfp_psrr tt_hot_low_rc_low: integrator_vdd=0.29616, integrator_final=0.29616, error_gain=0.013121, error_supply=4.3692e-05, settle_time=0.00041893, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.352e-14..2.2733e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5936e-07..4.1312e-05, out_c=-8.0623e-07..-2.0073e-08, out_d=-2.2361e-08..2.8276e-11, gain_db=39.693, psrr_vdd_db=79.075, psrr_vss_db=79.919
lfp_psrr tt_hot_low_rc_high: integrator_vdd=0.28737, integrator_final=0.28734, error_gain=0.014696, error_supply=0.00020458, settle_time=0.00077074, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-3.1775e-14..5.3822e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.592e-07..4.1361e-05, out_c=-1.2391e-06..-1.4035e-08, out_d=-2.258e-08..2.4679e-11, gain_db=39.585, psrr_vdd_db=77.614, psrr_vss_db=75.157
lfp_psrr tt_hot_high_rc_low: integrator_vdd=0.29741, integrator_final=0.2974, error_gain=0.012898, error_supply=3.9896e-05, settle_time=0.00039971, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=1.0355e-14..3.5623e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5016e-07..4.1363e-05, out_c=-7.633e-07..-1.4836e-08, out_d=-2.2373e-08..-1.1191e-11, gain_db=39.713, psrr_vdd_db=80.098, psrr_vss_db=80.538
lfp_psrr tt_hot_high_rc_high: integrator_vdd=0.28865, integrator_final=0.28863, error_gain=0.014452, error_supply=0.00015642, settle_time=0.00073004, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-4.4665e-14..2.4488e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.4646e-07..4.1414e-05, out_c=-1.1815e-06..-7.4789e-09, out_d=-2.2582e-08..-1.6086e-11, gain_db=39.613, psrr_vdd_db=78.701, psrr_vss_db=75.77
lfp_psrr ss_cold_low_rc_low: integrator_vdd=0.41758, integrator_final=0.41756, error_gain=0.0088731, error_supply=8.8413e-05, settle_time=0.0001749, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.1301e-14..1.5075e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.7635e-07..4.1449e-05, out_c=-8.9655e-07..-1.4932e-08, out_d=-2.244e-08..3.972e-11, gain_db=39.719, psrr_vdd_db=78.177, psrr_vss_db=79.302
lfp_psrr ss_cold_high_rc_low: integrator_vdd=0.4186, integrator_final=0.41859, error_gain=0.008688, error_supply=4.812e-05, settle_time=0.00016694, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-3.5466e-14..9.17e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.4104e-07..4.1489e-05, out_c=-8.4356e-07..-1.5523e-08, out_d=-2.2439e-08..2.1855e-11, gain_db=39.741, psrr_vdd_db=79.737, psrr_vss_db=79.981
lfp_psrr ss_cold_high_rc_high: integrator_vdd=0.413, integrator_final=0.413, error_gain=0.0096027, error_supply=3.8037e-05, settle_time=0.00025818, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-4.0606e-14..-1.7089e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.3803e-07..4.1482e-05, out_c=-1.2812e-06..-6.1572e-09, out_d=-2.2631e-08..1.6177e-11, gain_db=39.62, psrr_vdd_db=78.061, psrr_vss_db=75.157
lfp_psrr ss_hot_low_rc_low: integrator_vdd=0.31404, integrator_final=0.31404, error_gain=0.014804, error_supply=4.1869e-05, settle_time=0.00045624, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=1.6473e-14..9.6655e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.6192e-07..4.1484e-05, out_c=-7.7804e-07..-1.8886e-08, out_d=-2.2478e-08..3.5087e-11, gain_db=39.714, psrr_vdd_db=78.894, psrr_vss_db=80.119
lfp_psrr ss_hot_low_rc_high: integrator_vdd=0.3052, integrator_final=0.30515, error_gain=0.016507, error_supply=0.00029674, settle_time=0.00084532, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-5.4794e-14..1.9435e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5495e-07..4.1491e-05, out_c=-1.1744e-06..-1.1495e-08, out_d=-2.2695e-08..2.4432e-11, gain_db=39.584, psrr_vdd_db=77.688, psrr_vss_db=75.44
lfp_psrr ss_hot_high_rc_low: integrator_vdd=0.31532, integrator_final=0.31532, error_gain=0.01455, error_supply=4.2861e-05, settle_time=0.00043346, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.4337e-13..4.6303e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.4236e-07..4.1527e-05, out_c=-7.3456e-07..-1.542e-08, out_d=-2.2485e-08..4.2511e-12, gain_db=39.733, psrr_vdd_db=80.277, psrr_vss_db=80.667
lfp_psrr ss_hot_high_rc_high: integrator_vdd=0.30653, integrator_final=0.30649, error_gain=0.016223, error_supply=0.00023318, settle_time=0.00080004, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.2743e-13..4.6573e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.3653e-07..4.1532e-05, out_c=-1.1206e-06..-8.2576e-09, out_d=-2.2686e-08..-3.2234e-12, gain_db=39.612, psrr_vdd_db=78.938, psrr_vss_db=75.904
lfp_psrr ff_cold_low_rc_low: integrator_vdd=0.37145, integrator_final=0.37146, error_gain=0.0082856, error_supply=0.0001232, settle_time=0.00019468, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-5.0631e-14..4.578e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.8145e-07..4.1452e-05, out_c=-9.4358e-07..-1.8047e-08, out_d=-2.2421e-08..6.0363e-11, gain_db=39.732, psrr_vdd_db=78.137, psrr_vss_db=79.068
lfp_psrr ff_cold_low_rc_high: integrator_vdd=0.36501, integrator_final=0.36502, error_gain=0.009341, error_supply=0.00012693, settle_time=0.00032157, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-6.1219e-14..4.8647e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.7995e-07..4.1442e-05, out_c=-1.424e-06..-3.8531e-09, out_d=-2.2621e-08..5.6906e-11, gain_db=39.606, psrr_vdd_db=76.558, psrr_vss_db=74.467
lfp_psrr ff_cold_high_rc_low: integrator_vdd=0.3726, integrator_final=0.3726, error_gain=0.0080723, error_supply=4.9911e-05, settle_time=0.000185, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-9.7995e-14..1.1443e-13, in_d=-1.7968e-08..-2.246e-10, out_s=-1.6186e-07..4.1488e-05, out_c=-8.9455e-07..-1.4266e-08, out_d=-2.2422e-08..1.4175e-11, gain_db=39.752, psrr_vdd_db=79.484, psrr_vss_db=79.562
lfp_psrr ff_cold_high_rc_high: integrator_vdd=0.3662, integrator_final=0.3662, error_gain=0.009114, error_supply=4.2929e-05, settle_time=0.0003021, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.0373e-13..5.6113e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5294e-07..4.1483e-05, out_c=-1.3577e-06..-5.1379e-09, out_d=-2.2606e-08..1.8555e-12, gain_db=39.637, psrr_vdd_db=77.889, psrr_vss_db=74.954
lfp_psrr ff_hot_low_rc_low: integrator_vdd=0.27771, integrator_final=0.27774, error_gain=0.011396, error_supply=0.00010878, settle_time=0.00042397, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.0601e-13..-7.6707e-16, in_d=-1.7968e-08..-2.246e-10, out_s=-2.3829e-07..4.0754e-05, out_c=-8.5911e-07..-4.4465e-08, out_d=-2.201e-08..-1.487e-10, gain_db=39.605, psrr_vdd_db=79.034, psrr_vss_db=79.197
lfp_psrr ff_hot_low_rc_high: integrator_vdd=0.26899, integrator_final=0.269, error_gain=0.012747, error_supply=0.00022097, settle_time=0.00077066, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.9875e-14..3.6284e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-2.3862e-07..4.0794e-05, out_c=-1.3515e-06..-2.2415e-08, out_d=-2.2179e-08..-1.3871e-10, gain_db=39.525, psrr_vdd_db=77.674, psrr_vss_db=74.571
lfp_psrr ff_hot_high_rc_high: integrator_vdd=0.27024, integrator_final=0.27022, error_gain=0.012579, error_supply=0.00022819, settle_time=0.00074001, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-2.4804e-14..3.0346e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.475e-07..4.0891e-05, out_c=-1.2916e-06..-9.2018e-09, out_d=-2.2211e-08..-4.6882e-11, gain_db=39.558, psrr_vdd_db=78.855, psrr_vss_db=75.441
lfp_psrr sf_cold_low_rc_low: integrator_vdd=0.35094, integrator_final=0.35094, error_gain=0.0087953, error_supply=9.9775e-05, settle_time=0.00020961, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-3.3204e-15..4.0851e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.792e-07..4.147e-05, out_c=-9.323e-07..-1.3844e-08, out_d=-2.2425e-08..3.3043e-11, gain_db=39.74, psrr_vdd_db=78.115, psrr_vss_db=79.322
lfp_psrr sf_cold_low_rc_high: integrator_vdd=0.34458, integrator_final=0.34458, error_gain=0.009872, error_supply=6.0487e-05, settle_time=0.00035723, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.3259e-13..1.6048e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.7046e-07..4.1457e-05, out_c=-1.4198e-06..-4.4034e-09, out_d=-2.2609e-08..2.2847e-11, gain_db=39.621, psrr_vdd_db=76.749, psrr_vss_db=74.705
lfp_psrr sf_cold_high_rc_low: integrator_vdd=0.35203, integrator_final=0.35204, error_gain=0.0086341, error_supply=0.00047004, settle_time=0.00020089, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-3.4413e-14..-2.3969e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.4005e-07..4.1502e-05, out_c=-8.7762e-07..-1.1833e-08, out_d=-2.2422e-08..3.2129e-11, gain_db=39.759, psrr_vdd_db=79.584, psrr_vss_db=80.072
lfp_psrr sf_cold_high_rc_high: integrator_vdd=0.34574, integrator_final=0.34571, error_gain=0.0097036, error_supply=0.00025049, settle_time=0.00033895, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-9.7572e-14..-7.7093e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.3806e-07..4.1492e-05, out_c=-1.3425e-06..-4.5169e-09, out_d=-2.2592e-08..2.5464e-11, gain_db=39.651, psrr_vdd_db=77.765, psrr_vss_db=75.204
lfp_psrr sf_hot_low_rc_low: integrator_vdd=0.25141, integrator_final=0.25141, error_gain=0.013323, error_supply=4.8452e-05, settle_time=0.00046476, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-6.1534e-14..9.6798e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.6234e-07..4.1511e-05, out_c=-8.306e-07..-1.7217e-08, out_d=-2.2453e-08..2.8548e-11, gain_db=39.744, psrr_vdd_db=79.084, psrr_vss_db=80.083
lfp_psrr sf_hot_low_rc_high: integrator_vdd=0.24233, integrator_final=0.24225, error_gain=0.014978, error_supply=0.00042371, settle_time=0.0008807, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-4.6111e-14..6.2706e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5721e-07..4.1505e-05, out_c=-1.2663e-06..-1.0325e-08, out_d=-2.2633e-08..2.2264e-11, gain_db=39.632, psrr_vdd_db=77.715, psrr_vss_db=75.37
lfp_psrr sf_hot_high_rc_low: integrator_vdd=0.25271, integrator_final=0.2527, error_gain=0.013098, error_supply=6.3623e-05, settle_time=0.00044166, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.0643e-13..-3.9541e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5385e-07..4.1544e-05, out_c=-7.8589e-07..-1.647e-08, out_d=-2.2457e-08..2.4315e-11, gain_db=39.759, psrr_vdd_db=79.602, psrr_vss_db=80.366
lfp_psrr sf_hot_high_rc_high: integrator_vdd=0.24367, integrator_final=0.24361, error_gain=0.014717, error_supply=0.00034361, settle_time=0.00083195, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-8.9158e-14..-3.4019e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.537e-07..4.1541e-05, out_c=-1.2076e-06..-8.719e-09, out_d=-2.2625e-08..2.6216e-11, gain_db=39.656, psrr_vdd_db=78.233, psrr_vss_db=75.605
lfp_psrr fs_cold_low_rc_low: integrator_vdd=0.4381, integrator_final=0.43815, error_gain=0.0082033, error_supply=0.00018721, settle_time=0.00016452, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-2.2736e-14..3.1204e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-2.1337e-07..4.1391e-05, out_c=-9.2093e-07..-4.6871e-09, out_d=-2.2408e-08..2.0199e-11, gain_db=39.708, psrr_vdd_db=77.451, psrr_vss_db=78.549
lfp_psrr fs_cold_low_rc_high: integrator_vdd=0.43225, integrator_final=0.4323, error_gain=0.0091789, error_supply=0.00015305, settle_time=0.0002536, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-4.4133e-14..3.1053e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.9065e-07..4.1394e-05, out_c=-1.3745e-06..3.2724e-09, out_d=-2.263e-08..1.2431e-12, gain_db=39.573, psrr_vdd_db=76.371, psrr_vss_db=74.364
lfp_psrr fs_cold_high_rc_low: integrator_vdd=0.4391, integrator_final=0.43911, error_gain=0.008102, error_supply=5.7037e-05, settle_time=0.00015953, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=1.326e-15..9.518e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.7676e-07..4.1452e-05, out_c=-8.6692e-07..-1.5142e-08, out_d=-2.2419e-08..-7.5237e-12, gain_db=39.733, psrr_vdd_db=78.661, psrr_vss_db=80.053
lfp_psrr fs_cold_high_rc_high: integrator_vdd=0.43332, integrator_final=0.43332, error_gain=0.0090253, error_supply=4.8824e-05, settle_time=0.00024287, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-4.7085e-13..2.0903e-13, in_d=-1.7968e-08..-2.246e-10, out_s=-1.7259e-07..4.1453e-05, out_c=-1.3138e-06..1.1872e-09, out_d=-2.2623e-08..-5.1891e-12, gain_db=39.61, psrr_vdd_db=76.66, psrr_vss_db=75.527
lfp_psrr fs_hot_low_rc_low: integrator_vdd=0.34076, integrator_final=0.34076, error_gain=0.011963, error_supply=0.00010848, settle_time=0.00044032, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=9.6189e-15..1.8677e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.7608e-07..4.041e-05, out_c=-8.5179e-07..-1.9184e-08, out_d=-2.1833e-08..1.0235e-10, gain_db=39.527, psrr_vdd_db=78.156, psrr_vss_db=78.243
lfp_psrr fs_hot_low_rc_high: integrator_vdd=0.33227, integrator_final=0.33224, error_gain=0.013096, error_supply=0.00029232, settle_time=0.00078004, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-2.5811e-14..9.0081e-15, in_d=-1.7968e-08..-2.246e-10, out_s=-1.6723e-07..4.0456e-05, out_c=-1.3412e-06..-1.3084e-08, out_d=-2.2001e-08..5.1804e-11, gain_db=39.449, psrr_vdd_db=77.359, psrr_vss_db=74.821
lfp_psrr fs_hot_high_rc_low: integrator_vdd=0.34195, integrator_final=0.34196, error_gain=0.01179, error_supply=0.00010494, settle_time=0.00042002, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.3353e-13..-1.2623e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5629e-07..4.0596e-05, out_c=-7.9409e-07..-1.6856e-08, out_d=-2.1922e-08..-4.581e-11, gain_db=39.573, psrr_vdd_db=80.013, psrr_vss_db=80.165
lfp_psrr fs_hot_high_rc_high: integrator_vdd=0.33351, integrator_final=0.33349, error_gain=0.012921, error_supply=0.00022898, settle_time=0.00074001, g_ss=0.00084..0.00168, g_sd=-4.492e-07..1.7968e-06, g_dd=3.9514e-10..3.1611e-09, in_s=-1.68e-05..4.2e-07, in_c=-1.2727e-13..-1.9184e-14, in_d=-1.7968e-08..-2.246e-10, out_s=-1.5127e-07..4.0622e-05, out_c=-1.2716e-06..-1.1578e-08, out_d=-2.207e-08..-5.8738e-11, gain_db=39.497, psrr_vdd_db=78.756, psrr_vss_db=75.4
row lfp_psrr_vdd, met on the schematic: 76.3715 dB (at least 50) at fs_cold_low_rc_high; 41 values from 76.371 to 80.277
row lfp_psrr_vss, met on the schematic: 74.3639 dB (at least 50) at fs_cold_low_rc_high; 41 values from 74.364 to 80.667
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_psrr/spec
```

## lfp_ripple

```
$ signoff sim sweeps/lfp_crossings.toml lfp_ripple --samples 0
lfp_ripple tt: integrator_final=0.35358, error_peak=0.01046, settle_time=0.00030041, loop_settle_us=300.41, period_mean=0.89802..0.89803, period_max=0.8982..0.8982, period_min=0.89788..0.89789, out_mvpp=0.3246
lfp_ripple ss_cold: integrator_final=0.41195, error_peak=0.0097995, settle_time=0.00026336, loop_settle_us=263.36, period_mean=0.80811..0.80811, period_max=0.80825..0.80826, period_min=0.80801..0.80801, out_mvpp=0.2445
lfp_ripple ff_hot: integrator_final=0.27893, error_peak=0.011232, settle_time=0.00039305, loop_settle_us=393.05, period_mean=0.98329..0.9833, period_max=0.98355..0.98356, period_min=0.98306..0.98307, out_mvpp=0.4946
lfp_ripple tt_cold_low_rc_low: integrator_final=0.3946, error_peak=0.0085674, settle_time=0.00018124, loop_settle_us=181.24, period_mean=0.80822..0.80822, period_max=0.80839..0.80839, period_min=0.80809..0.80809, out_mvpp=0.2985
lfp_ripple tt_cold_low_rc_high: integrator_final=0.38853, error_peak=0.0095659, settle_time=0.00028323, loop_settle_us=283.23, period_mean=0.80789..0.80789, period_max=0.80804..0.80804, period_min=0.80777..0.80777, out_mvpp=0.2703
lfp_ripple tt_cold_high_rc_low: integrator_final=0.39568, error_peak=0.0083853, settle_time=0.00017441, loop_settle_us=174.41, period_mean=0.98802..0.98802, period_max=0.98822..0.98822, period_min=0.98781..0.98781, out_mvpp=0.409
lfp_ripple tt_cold_high_rc_high: integrator_final=0.38965, error_peak=0.0093515, settle_time=0.00026903, loop_settle_us=269.03, period_mean=0.98767..0.98767, period_max=0.98787..0.98787, period_min=0.98751..0.98751, out_mvpp=0.3576
lfp_ripple tt_hot_low_rc_low: integrator_final=0.29619, error_peak=0.013102, settle_time=0.00039549, loop_settle_us=395.49, period_mean=0.80729..0.80729, period_max=0.80746..0.80746, period_min=0.80714..0.80714, out_mvpp=0.3214
lfp_ripple tt_hot_low_rc_high: integrator_final=0.28819, error_peak=0.013845, settle_time=0.00062266, loop_settle_us=622.66, period_mean=0.80708..0.80709, period_max=0.80748..0.80766, period_min=0.80657..0.80672, out_mvpp=1.0851
lfp_ripple tt_hot_high_rc_low: integrator_final=0.29742, error_peak=0.012887, settle_time=0.00037875, loop_settle_us=378.75, period_mean=0.98699..0.98699, period_max=0.9872..0.9872, period_min=0.98681..0.98681, out_mvpp=0.3852
lfp_ripple tt_hot_high_rc_high: integrator_final=0.28935, error_peak=0.013737, settle_time=0.00060179, loop_settle_us=601.79, period_mean=0.98679..0.9868, period_max=0.98716..0.98733, period_min=0.98634..0.98646, out_mvpp=0.9908
lfp_ripple ss_cold_low_rc_low: integrator_final=0.41759, error_peak=0.0088586, settle_time=0.00017271, loop_settle_us=172.71, period_mean=0.80846, period_max=0.8086..0.8086, period_min=0.80834..0.80834, out_mvpp=0.2606
lfp_ripple ss_cold_high_rc_low: integrator_final=0.4186, error_peak=0.0086895, settle_time=0.000166, loop_settle_us=166, period_mean=0.98821..0.98821, period_max=0.9884..0.9884, period_min=0.98806..0.98806, out_mvpp=0.3347
lfp_ripple ss_cold_high_rc_high: integrator_final=0.413, error_peak=0.0095965, settle_time=0.00025071, loop_settle_us=250.71, period_mean=0.98786..0.98786, period_max=0.98804..0.98804, period_min=0.98773..0.98774, out_mvpp=0.3022
lfp_ripple ss_hot_low_rc_low: integrator_final=0.31409, error_peak=0.014759, settle_time=0.00042251, loop_settle_us=422.51, period_mean=0.80856..0.80856, period_max=0.8087..0.80871, period_min=0.80844..0.80844, out_mvpp=0.269
lfp_ripple ss_hot_low_rc_high: integrator_final=0.30625, error_peak=0.015411, settle_time=0.00066423, loop_settle_us=664.23, period_mean=0.80833..0.80834, period_max=0.80879..0.809, period_min=0.80772..0.80791, out_mvpp=1.2825
lfp_ripple ss_hot_high_rc_low: integrator_final=0.31537, error_peak=0.014508, settle_time=0.00040304, loop_settle_us=403.05, period_mean=0.98833..0.98833, period_max=0.98852..0.98853, period_min=0.98816..0.98817, out_mvpp=0.3648
lfp_ripple ss_hot_high_rc_high: integrator_final=0.30744, error_peak=0.015279, settle_time=0.00064161, loop_settle_us=641.61, period_mean=0.98809..0.9881, period_max=0.98854..0.98875, period_min=0.98751..0.98769, out_mvpp=1.2357
lfp_ripple ff_cold_low_rc_low: integrator_final=0.37147, error_peak=0.0082775, settle_time=0.00019236, loop_settle_us=192.36, period_mean=0.80797..0.80797, period_max=0.80814..0.80814, period_min=0.80781..0.80781, out_mvpp=0.3269
lfp_ripple ff_cold_low_rc_high: integrator_final=0.36505, error_peak=0.0093159, settle_time=0.00030667, loop_settle_us=306.67, period_mean=0.80765..0.80765, period_max=0.80781..0.80781, period_min=0.80752..0.80753, out_mvpp=0.2886
lfp_ripple ff_cold_high_rc_low: integrator_final=0.37261, error_peak=0.0080696, settle_time=0.00018328, loop_settle_us=183.28, period_mean=0.98778..0.98778, period_max=0.98802..0.98802, period_min=0.98754..0.98754, out_mvpp=0.4757
lfp_ripple ff_cold_high_rc_high: integrator_final=0.36621, error_peak=0.0091071, settle_time=0.00029055, loop_settle_us=290.55, period_mean=0.98745..0.98745, period_max=0.98764..0.98764, period_min=0.98729..0.98729, out_mvpp=0.3582
lfp_ripple ff_hot_low_rc_low: integrator_final=0.27779, error_peak=0.011353, settle_time=0.00040772, loop_settle_us=407.71, period_mean=0.80372..0.80373, period_max=0.80398..0.80398, period_min=0.8035..0.80351, out_mvpp=0.482
lfp_ripple ff_hot_low_rc_high: integrator_final=0.26993, error_peak=0.011821, settle_time=0.00061661, loop_settle_us=616.61, period_mean=0.80301..0.80304, period_max=0.80349..0.80366, period_min=0.80249..0.80259, out_mvpp=1.165
lfp_ripple ff_hot_high_rc_high: integrator_final=0.27102, error_peak=0.011784, settle_time=0.00060016, loop_settle_us=600.15, period_mean=0.98255..0.98258, period_max=0.98297..0.98314, period_min=0.98206..0.98217, out_mvpp=1.0769
lfp_ripple sf_cold_low_rc_low: integrator_final=0.35095, error_peak=0.0087929, settle_time=0.00020644, loop_settle_us=206.44, period_mean=0.80892..0.80893, period_max=0.80902..0.80903, period_min=0.80884..0.80885, out_mvpp=0.1808
lfp_ripple sf_cold_low_rc_high: integrator_final=0.34463, error_peak=0.0098196, settle_time=0.00033447, loop_settle_us=334.47, period_mean=0.80863..0.80863, period_max=0.80874..0.80875, period_min=0.80856..0.80857, out_mvpp=0.1922
lfp_ripple sf_cold_high_rc_low: integrator_final=0.35207, error_peak=0.0086181, settle_time=0.00019808, loop_settle_us=198.09, period_mean=0.98853..0.98853, period_max=0.98869..0.98869, period_min=0.9884..0.9884, out_mvpp=0.2902
lfp_ripple sf_cold_high_rc_high: integrator_final=0.34578, error_peak=0.0096305, settle_time=0.00031726, loop_settle_us=317.26, period_mean=0.98826..0.98826, period_max=0.9884..0.98841, period_min=0.98814..0.98815, out_mvpp=0.2694
lfp_ripple sf_hot_low_rc_low: integrator_final=0.25149, error_peak=0.013247, settle_time=0.00043042, loop_settle_us=430.42, period_mean=0.80889..0.80889, period_max=0.80902..0.80903, period_min=0.80879..0.8088, out_mvpp=0.2356
lfp_ripple sf_hot_low_rc_high: integrator_final=0.24359, error_peak=0.013642, settle_time=0.00066247, loop_settle_us=662.47, period_mean=0.80868..0.80868, period_max=0.80923..0.80944, period_min=0.80796..0.80818, out_mvpp=1.4809
lfp_ripple sf_hot_high_rc_low: integrator_final=0.25278, error_peak=0.013026, settle_time=0.00041116, loop_settle_us=411.16, period_mean=0.9886..0.9886, period_max=0.98877..0.98878, period_min=0.98842..0.98843, out_mvpp=0.3572
lfp_ripple sf_hot_high_rc_high: integrator_final=0.24474, error_peak=0.013589, settle_time=0.00064472, loop_settle_us=644.72, period_mean=0.98839..0.9884, period_max=0.98889..0.98909, period_min=0.98774..0.98793, out_mvpp=1.3468
lfp_ripple fs_cold_low_rc_low: integrator_final=0.43809, error_peak=0.0082755, settle_time=0.00016541, loop_settle_us=165.41, period_mean=0.80722..0.80722, period_max=0.80744..0.80744, period_min=0.80702..0.80702, out_mvpp=0.4275
lfp_ripple fs_cold_low_rc_high: integrator_final=0.43251, error_peak=0.0089716, settle_time=0.00023741, loop_settle_us=237.41, period_mean=0.80681..0.80682, period_max=0.80728..0.80728, period_min=0.80641..0.80642, out_mvpp=0.8675
lfp_ripple fs_cold_high_rc_low: integrator_final=0.43913, error_peak=0.0080814, settle_time=0.00015846, loop_settle_us=158.46, period_mean=0.98725..0.98725, period_max=0.98752..0.98753, period_min=0.98699..0.987, out_mvpp=0.5419
lfp_ripple fs_cold_high_rc_high: integrator_final=0.43332, error_peak=0.0090221, settle_time=0.00023811, loop_settle_us=238.11, period_mean=0.98683..0.98683, period_max=0.98705..0.98705, period_min=0.98666..0.98666, out_mvpp=0.3843
lfp_ripple fs_hot_low_rc_low: integrator_final=0.34077, error_peak=0.011961, settle_time=0.00042306, loop_settle_us=423.06, period_mean=0.80092..0.80092, period_max=0.80117..0.80119, period_min=0.80069..0.8007, out_mvpp=0.4914
lfp_ripple fs_hot_low_rc_high: integrator_final=0.33317, error_peak=0.012168, settle_time=0.00063002, loop_settle_us=630.02, period_mean=0.79977..0.7998, period_max=0.80023..0.80042, period_min=0.79925..0.79936, out_mvpp=1.1673
lfp_ripple fs_hot_high_rc_low: integrator_final=0.34196, error_peak=0.011796, settle_time=0.0004033, loop_settle_us=403.3, period_mean=0.98086..0.98086, period_max=0.98115..0.98116, period_min=0.9806..0.98062, out_mvpp=0.5485
lfp_ripple fs_hot_high_rc_high: integrator_final=0.33425, error_peak=0.012157, settle_time=0.00061001, loop_settle_us=610.01, period_mean=0.97952..0.97955, period_max=0.97997..0.98014, period_min=0.97905..0.97914, out_mvpp=1.0913
row lfp_ripple, met on the schematic: 1.4809 mVpp (at most 4) at sf_hot_low_rc_high; 41 values from 0.1808 to 1.4809
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_ripple/spec
```

## lfp_function at fs_hot_low_rc_low

```
$ signoff sim sweeps/lfp_crossings.toml lfp_function --corner fs_hot_low_rc_low
lfp_function fs_hot_low_rc_low vdc=-0.2: in_start=-0.19674, g_ss=0.002, g_sd=-9.5487e-14, g_dd=5.3333e-09, in_s=1e-06, in_c=-1.0552e-14, out_s=9.5972e-05, out_c=-1.3266e-06, out_d=-1.9702e-09, gain_db=39.644, mean_power=4.3586e-05, power_uw=43.586, input_error=-3.0155e-06, input_error_mv=0.0030155, output_mean=0.80059, integrator_release=0.32539, integrator_window=0.34075, loop_settle=0.35038
lfp_function fs_hot_low_rc_low vdc=0.2: in_start=0.17495, g_ss=0.002, g_sd=-4.6469e-14, g_dd=5.3333e-09, in_s=1e-06, in_c=1.351e-14, out_s=9.5974e-05, out_c=-1.3261e-06, out_d=-1.9677e-09, gain_db=39.644, mean_power=4.3586e-05, power_uw=43.586, input_error=-3.0132e-06, input_error_mv=0.0030132, output_mean=0.80059, integrator_release=0.32539, integrator_window=0.34075, loop_settle=0.35038
row lfp_function_typical, met on the schematic: 39.6437 dB (at least 39.3, at most 40.7) at fs_hot_low_rc_low vdc=-0.2; 2 values from 39.644 to 39.644
row lfp_function, met on the schematic: 39.6437 dB (at least 39.3, at most 40.7) at fs_hot_low_rc_low vdc=-0.2; 2 values from 39.644 to 39.644
row lfp_input_error, met on the schematic: 0.00301547 mV (at most 1) at fs_hot_low_rc_low vdc=-0.2; 2 values from 0.0030132 to 0.0030155
row lfp_power, met on the schematic: 43.5857 uW (at most 60) at fs_hot_low_rc_low vdc=-0.2; 2 values from 43.586 to 43.586
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_function/spec
```

## lfp_function at fs_hot_low_rc_high

```
$ signoff sim sweeps/lfp_crossings.toml lfp_function --corner fs_hot_low_rc_high
lfp_function fs_hot_low_rc_high vdc=-0.2: in_start=-0.19674, g_ss=0.002, g_sd=-1.3448e-14, g_dd=5.3333e-09, in_s=1e-06, in_c=-2.0019e-14, out_s=9.5928e-05, out_c=-1.9785e-06, out_d=-2.7386e-09, gain_db=39.641, mean_power=3.2334e-05, power_uw=32.334, input_error=-3.2169e-06, input_error_mv=0.0032169, output_mean=0.79937, integrator_release=0.31479, integrator_window=0.33198, loop_settle=0.35067
lfp_function fs_hot_low_rc_high vdc=0.2: in_start=0.17495, g_ss=0.002, g_sd=-2.9191e-14, g_dd=5.3333e-09, in_s=1e-06, in_c=-2.398e-14, out_s=9.5933e-05, out_c=-1.9724e-06, out_d=-2.7363e-09, gain_db=39.641, mean_power=3.2334e-05, power_uw=32.334, input_error=-3.219e-06, input_error_mv=0.003219, output_mean=0.79937, integrator_release=0.31479, integrator_window=0.33198, loop_settle=0.35067
row lfp_function_typical, met on the schematic: 39.6407 dB (at least 39.3, at most 40.7) at fs_hot_low_rc_high vdc=-0.2; 2 values from 39.641 to 39.641
row lfp_function, met on the schematic: 39.6407 dB (at least 39.3, at most 40.7) at fs_hot_low_rc_high vdc=-0.2; 2 values from 39.641 to 39.641
row lfp_input_error, met on the schematic: 0.00321896 mV (at most 1) at fs_hot_low_rc_high vdc=0.2; 2 values from 0.0032169 to 0.003219
row lfp_power, met on the schematic: 32.3343 uW (at most 60) at fs_hot_low_rc_high vdc=-0.2; 2 values from 32.334 to 32.334
Not a sign-off. Schematic of mudprobe_chopclk, mudprobe_clamp_lfp, mudprobe_chopamp; runs in build/signoff/lfp_crossings.sim.lfp_function/spec
```

Rows: 20 rows printed, every one met or measured.
