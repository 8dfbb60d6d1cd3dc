# robin-quad datasheet

robin-quad is a 4-path mixer-first low-IF receiver front end for 0.8 to 1.0 GHz on SKY130 at 1.8 V. The antenna port drives an NMOS switch quad directly, and complex feedback between the I and Q baseband amplifiers places a 5 MHz wide passband at LO + IF, with the IF set from 2.5 to 10 MHz by a 4-bit code. An RC calibration at start-up trims the node capacitance so that IF, bandwidth and image rejection hold over process, supply and temperature.

All figures below are from transistor-level ngspice runs. The receiver figures simulate the drawn mixer core (LO buffers and switch quad) from its capacitance-only extraction, with a package estimate on each supply; the other blocks are schematics with estimated wire loads.

## Performance

Conditions: 50 ohm source with a 1 nF DC block and 0.5 pF of pad, tone of 2 mV open-circuit peak (about -50 dBm available), LO phases with 40 ps edges through 50 ohm, 1 pF and 100 kOhm on each output pin, IF code 15 (10 MHz), trim code found by the calibration at each corner and held by the logic. Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, resistors and capacitors high) and ff_hot (1.89 V, 85 C, low). Source: `signoff run signoff/robin_quad.toml` on a clean clone of commit 3f6130c.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Conversion gain, RF to differential I | at least 18 | 27.2 | 28.5 | 25.8 | dB |
| Image rejection, 10 MHz IF | at least 15 | 18.0 | 19.3 | 17.4 | dB |
| Image rejection, worst of 3 mismatch samples | at least 15 | 17.8 | 18.8 | 17.3 | dB |
| S11 at LO + IF | at most -8 | -13.2 | -9.1 | -16.2 | dB |
| Mirror suppression of the wanted tone (I + jQ at -IF) | at least 20 | 71.5 | 62.9 | 65.7 | dB |
| Rejection of a tone 40 MHz off the passband | at least 18, tt | 24.5 | not run | not run | dB |
| Supply power, 1 GHz LO | at most 14, tt | 13.76 | 10.09 | 18.66 | mW |
| Replica time constant error after calibration | at most 5 | 0.37 | 0.75 | 0.15 | % |
| Replica time constant error at the reset code | printed | +0.37 | +23.8 | -21.3 | % |
| Calibration settled after reset release | at most 25 | 14.8 | 14.8 | 14.8 | us |
| Amplifier loop phase margin in place | at least 50 | 60.8 | 63.5 | 58.6 | deg |
| Common-mode loop phase margin | at least 45 | 79.0 | 83.2 | 75.5 | deg |
| Amplifier closed-loop gain error, codes 0 and 15 | at most 3 | 1.12 | 0.85 | 1.77 | % |
| Bias and output common mode settled after the supply | at most 5 | 0.38 | 0.23 | 2.31 | us |
| Noise figure, estimate from .noise on the linear equivalent | 6 (stretch) | 24.5 | not run | not run | dB |

The figures are from the clean-clone CI run of commit c172b30 (README, section Results), which judges each row at its own corners. The supply power at ss_cold and ff_hot is printed by the rx runs for information (the power row is stated at tt). The per-corner values of rows whose table gives only a worst figure (phase margins, gain error, start-up) come from `signoff sim` of amp_loop and startup on the same circuit. The blocker and the noise estimate were not run at ss_cold and ff_hot on this design, since their rows are stated at tt. At the crossings of the supply, temperature and passive ranges, image rejection stays between 17.9 and 19.1 dB and S11 between -8.6 and -15.5 dB, with a 0.8 GHz LO included (design notes, section Crossings).

![Baseband outputs and the spectrum of I + jQ](rx_tt_if10.png)

The plot is from `make tb` at tt with the IF at 10 MHz on commit 3f6130c, the first cut on schematics only, drawn by `tools/plot_rx.py` from the run's waveform file. The outputs settle within 300 ns, Q lags I by a quarter period, and the tone sits at +10 MHz with its mirror about 81 dB lower.

## IF codes

IF = 0.5 MHz x (5 + code). The code switches R_FI (5 to 20 units) and the R_FR bank together.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IF (MHz) | 2.5 | 3.0 | 3.5 | 4.0 | 4.5 | 5.0 | 5.5 | 6.0 | 6.5 | 7.0 | 7.5 | 8.0 | 8.5 | 9.0 | 9.5 | 10.0 |

Only codes 0 and 15 have been run on the whole receiver. Passband at tt, a 21-tone run over 2 us on commit c172b30 (bench passband):

| Code | IF setting (MHz) | centre (MHz) | centre error | -3 dB edges (MHz) | bandwidth (MHz) | peak gain (dB) |
|---|---|---|---|---|---|---|
| 0 | 2.5 | 2.470 | -1.19% | -0.219 to 5.159 | 5.38 | 27.2 |
| 15 | 10.0 | 10.335 | +3.35% | 7.822 to 12.849 | 5.03 | 27.2 |

The IF accuracy and the bandwidth over all 16 codes and the corners are to be judged on the model, which is not built yet.

## Start-up and calibration

- The bias reference and the amplifiers' output common mode settle within 2.4 us of the supply at the three corners, and within 4 us at the crossings, from 1 us and 1 ms ramps and from a start with both outputs at vdd.
- The amplifiers' inputs return to VCM through the 2 MOhm resistors across C_f, with a time constant of about 28 us. That return has not been measured on this design. Allow a few hundred microseconds after power-up before relying on the baseband outputs. This has not been run on the whole receiver.
- cal_sar waits 64 cycles of the 32 MHz clock after reset release, then runs five trials and raises cal_done 474 cycles after release. The trim code is held until the next reset.
- With trim_load high at reset release, trim_in is held and cal_done stays low. A stored code is valid only near the temperature at which it was found, because res_high_po moves the replica's time constant by about 6% between -40 and 85 C.

## Ports

The ports of the analog top level and of cal_sar are listed in the README.
