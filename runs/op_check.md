# Operating-point check of the ac bench

Two runs of `signoff sim signoff/mudprobe.toml ac --corner tt` on copies of the project made outside the repository, schematic netlists.

| Copy | R_B current at the operating point | Result |
|---|---|---|
| start-up injector removed, nodesets pb = vdd and nb = 0 | 1.028 uA | gain_db 39.868 dB, f_high_hz 17537 Hz, judged; the operating point found the conducting state even so |
| start-up injector kept, R_B units three times as long | 0.342 uA | measure gain_db failed (out of interval), both rows not measured |

The first copy did not reach the dead state at tt, so it shows only that the nodesets do not decide the solution. The second shows that a bias more than half off voids the run instead of being judged.
