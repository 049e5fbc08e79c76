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

## After the mends

From `signoff sim sweeps/blocks.toml noise_shares` at tt and at ss_hot, on commit ef78bd7
(the OTA drawn and extracted, degenerated OTA loads, the leaner buffer with 5 pF Cin).

| block | tt | ss_hot |
|---|---|---|
| calibrated code | 13 | 5 |
| total, ngspice's integral | 26.5 nA | 28.5 nA |
| buffer (potis_cgbuf) | 32.1% | 33.9% |
| OTA (potis_ota) | 14.9% | 16.1% |
| T-network resistors | 40.7% | 38.9% |
| Ri | 12.2% | 11.1% |
| bank switches | 0.07% | 0.06% |
| bias, replica and the rest | under 0.01% | under 0.01% |

The OTA's share fell by half, and the T-network is now the largest block. Its share falls
only with another choice of a1, which sets R against Ri. The largest single devices are the
buffer's boosters M3p and M3n (3.3% each at tt, 4.9% at ss_hot), its tail and load resistors
R2 and R5 (2.2 to 2.5% each) and tails M2 (1.9 to 2.1%), and the heads of the T-network's
resistor units (1.6 to 1.7% each).

Under mismatch the bias core adds noise that the nominal run does not show: bias noise is
common mode in a matched channel, and mismatch turns part of it differential. In one sample
of the tt mismatch run, read again with the device listing, the bias core's NMOS mirror
carried 16% of the power. This is open and listed in signoff/pending.
