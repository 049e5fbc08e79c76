# Noise by block

The noise-share bench (`make blocks`, potis/noise_bench.py) calibrates the channel,
then runs .noise with the mixer's resistor noiseless and splits the integrated input-referred
noise power from 10 kHz to 10 MHz by block. ngspice integrates the density its own way, so
its total reads a few percent above the filter bench's in_rms_na.

## Before the mends

From the noise_shares bench at tt and at ss_hot, on commit c4a4e8a, where its configuration was sweeps/noise.toml
(schematic, threshold-difference bias, first OTA).

| block | tt | ss_hot |
|---|---|---|
| calibrated code | 13 | 5 |
| total, ngspice's integral | 31.2 nA | 34.5 nA |
| buffer (potis_cgbuf) | 30.0% | 34.6% |
| OTA (potis_ota) | 31.7% | 31.4% |
| T-network resistors | 29.3% | 26.4% |
| Ri | 8.8% | 7.6% |
| bank switches | 0.1% | 0.1% |
| bias, replica and the rest | under 0.01% | under 0.01% |

The largest single devices were the OTA's first-stage NMOS loads M8 and M9 (11.5% each at
tt, 11.4% at ss_hot), the buffer's boosters M3p and M3n (5.1% and 7.8%), and the OTA's input
pair M2 and M3 (3.1% and 3.2%). The buffer's tail and load resistors followed at 1.5 to 1.8%
each.
