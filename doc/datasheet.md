# robin-quad datasheet

robin-quad is a 4-path mixer-first low-IF receiver front end for 0.8 to 1.0 GHz on SKY130 at 1.8 V. The antenna port drives an NMOS switch quad directly, and complex feedback between the I and Q baseband amplifiers places a 5 MHz wide passband at LO + IF, with the IF set from 2.5 to 10 MHz by a 4-bit code. An RC calibration at start-up trims the node capacitance so that IF, bandwidth and image rejection hold over process, supply and temperature.

All figures below are from transistor-level ngspice runs of the schematics with estimated wire loads. The layout is not drawn yet, so no figure is taken after extraction.

## Performance

Conditions: 50 ohm source with a 1 nF DC block and 0.5 pF of pad, tone of 2 mV open-circuit peak (about -50 dBm available), LO phases with 40 ps edges through 50 ohm, 1 pF and 100 kOhm on each output pin, IF code 15 (10 MHz), trim code found by the calibration at each corner and held by the logic. Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, resistors and capacitors high) and ff_hot (1.89 V, 85 C, low). Source: `signoff run signoff/robin_quad.toml` on a clean clone of commit 3f6130c.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Conversion gain, RF to differential I | at least 18 | 26.7 | 27.6 | 25.6 | dB |
| Image rejection, 10 MHz IF | at least 15 | 16.5 | 17.7 | 16.0 | dB |
| Image rejection, worst of 3 mismatch samples | at least 15 | 16.3 | 17.3 | 15.9 | dB |
| S11 at LO + IF | at most -8 | -13.0 | -8.8 | -14.8 | dB |
| Mirror suppression of the wanted tone (I + jQ at -IF) | at least 20 | 81.2 | 73.8 | 81.5 | dB |
| Rejection of a tone 40 MHz off the passband | at least 18, tt | 22.7 | 24.3 | 22.1 | dB |
| Supply power, 1 GHz LO | at most 14, tt | 12.8 | 9.3 | 17.7 | mW |
| Replica time constant error after calibration | at most 5 | 0.23 | 1.43 | 1.51 | % |
| Replica time constant error at the reset code | printed | +0.23 | +23.8 | -21.5 | % |
| Calibration settled after reset release | at most 25 | 14.8 | 14.8 | 14.8 | us |
| Amplifier loop phase margin in place | at least 50 | 57.4 | 59.9 | 55.2 | deg |
| Common-mode loop phase margin | at least 45 | 76.8 | 80.4 | 73.5 | deg |
| Bias and output common mode settled after the supply | at most 5 | 0.07 | 0.08 | 0.24 | us |
| Noise figure, estimate from .noise on the linear equivalent | 6 (stretch) | 23.1 | 24.3 | 21.8 | dB |

The blocker figures at ss_cold and ff_hot and the noise estimate at those corners come from `signoff sim` of the same benches at those corners on the same commit, since their rows are stated at tt only. The supply power at ss_cold and ff_hot is printed by the rx runs for information (the power row is stated at tt).

![Baseband outputs and the spectrum of I + jQ](rx_tt_if10.png)

The plot is from `make tb` at tt with the IF at 10 MHz on commit 3f6130c, drawn by `tools/plot_rx.py` from the run's waveform file. The outputs settle within 300 ns, Q lags I by a quarter period, and the tone sits at +10 MHz with its mirror about 81 dB lower.

## IF codes

IF = 0.5 MHz x (5 + code). The code switches R_FI (5 to 20 units) and the R_FR bank together.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IF (MHz) | 2.5 | 3.0 | 3.5 | 4.0 | 4.5 | 5.0 | 5.5 | 6.0 | 6.5 | 7.0 | 7.5 | 8.0 | 8.5 | 9.0 | 9.5 | 10.0 |

Only code 15 has been run on the whole receiver. The IF accuracy over all 16 codes is to be judged on the model, which is not built yet.

## Start-up and calibration

- The bias reference and the amplifiers' output common mode settle within 0.24 us of the supply at every corner, from 1 us and 1 ms ramps and from a start with both outputs at vdd.
- The amplifiers' inputs return to VCM through the DC resistors across C_f, with a time constant of about 42 us. After a start with the outputs at vdd they were still up to 0.38 V off 30 us later at ff_hot. Allow a few hundred microseconds after power-up before relying on the baseband outputs. This has not been run on the whole receiver.
- cal_sar waits 64 cycles of the 32 MHz clock after reset release, then runs five trials and raises cal_done 474 cycles after release. The trim code is held until the next reset.
- With trim_load high at reset release, trim_in is held and cal_done stays low. A stored code is valid only near the temperature at which it was found, because res_high_po moves the replica's time constant by about 6% between -40 and 85 C.

## Ports

The ports of the analog top level and of cal_sar are listed in the README.
