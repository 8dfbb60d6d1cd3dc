# Baseband amplifier and bias generator

## Topology

bb_amp is a fully differential two-stage OTA with a capacitive gain network inside the cell. C_in is 14 unit capacitors from each input pin to the OTA input, C_f is one unit from each feedback pin back to the same OTA input, and about 3 MOhm of res_high_po across each C_f sets the DC level (corner near 57 kHz). In the top level fbp and fbn are wired to outp and outn. The CMFB senses at the feedback pins, so a probe placed between outp and fbp sees the whole loop.

- First stage: pfet_01v8_lvt pair (W = 800, L = 0.5) folded into NMOS cascodes. A telescopic cascode does not fit, because the tail sits near 1.05 V at tt and the first-stage output must sit near 0.6 V. The short LVT input device has an Early voltage near 1 V at 0.25 V of Vsd, which capped the first-stage gain near 50 without the fold. The fold sinks set the first-stage common mode through a res_high_po sense (500 kOhm a side) with 0.1 pF across each sense resistor. Without the 0.1 pF the local common-mode loop rang near 20 MHz and the CMFB loop showed -44 deg of margin.
- Second stage: NMOS common source (nfet_01v8_lvt, L = 0.3) with PMOS current sources. Both output devices are AC-coupled from the first-stage output (1 pF to the NMOS gate, 2 pF to the PMOS gate) and DC-biased from mirrors of ibias through 2 MOhm and 1 MOhm. The PMOS side then adds its gm (class AB), which raised the second-stage gain into the 480 ohm load from 3.3 to about 6. The DC bias from mirrors also keeps the second stage conducting whether or not the input pair does. The NMOS driver gates also get the first-stage output at DC through 8 MOhm (eight legs of 1 MOhm) against the 2 MOhm mirror bias, about a fifth of it, which closes the differential DC loop. The PMOS side stays AC-coupled.
- Miller compensation: 0.17 pF MIM with about 4 kOhm of res_high_po in series (zero near 230 MHz), which bought the phase margin that mismatch samples take at code 0. With a second-stage gain near 6 the first-stage node capacitance counts nearly as much as Cc, so Cc is well below the planned 0.5 pF.
- CMFB: 5-transistor amplifier (LVT PMOS pair against vcm) driving an NMOS sink on each output, in parallel with the driver. The sinks carry about a quarter of the output current at each corner. A 3.3 kOhm and 2.4 pF series network on the CMFB node sets the loop.
- Bias: ibias is a diode-connected pfet_01v8 (W = 10, L = 0.5) from vdd. Tail 16x, second-stage PMOS 17.5x, fold tops 4x, CMFB tail 1x of the 40 uA reference.

bias_gen is an NMOS beta multiplier (W = 10 and 40, L = 1, 3.7 kOhm res_high_po) with a PMOS mirror. The start-up pulls the PMOS gate node low through a weak NMOS while a long PMOS holds its gate high. A sense NMOS on the core gate releases it once the core gate reaches its normal level. Two nfet_01v8 sinks give 40 uA each at tt. vcm is one third of vdd from three res_high_po sections (about 6 uA) with 1.8 pF of MIM.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| bb_amp | inp, inn | in | baseband nodes, through C_in |
| bb_amp | outp, outn | out | OTA outputs |
| bb_amp | fbp, fbn | in | feedback pins (C_f, DC resistor, CMFB sense), wired to outp and outn in the top level |
| bb_amp | vcm | in | common-mode reference, gate load only |
| bb_amp | ibias | in | the amplifier draws its 40 uA reference into this pin |
| bias_gen | ib_i, ib_q | out | NMOS sinks, 40 uA at tt, 28 uA at ss_cold, 56 uA at ff_hot |
| bias_gen | vcm | out | vdd / 3 |

## Results

The table below is from `signoff sim -j 2 signoff/robin_quad.toml amp_loop --corner C --samples 5` and `signoff sim -j 2 signoff/robin_quad.toml startup --corner tt,ss_cold,ff_hot` (C = tt, ss_cold, ff_hot), run on the cell with the differential DC path. Each entry is nominal, then the worst of the 5 mismatch samples.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| g1m, lowest of codes and amplifiers | 13.68 / 13.66 | 13.71 / 13.68 | 13.61 / 13.60 | |
| gain_error_pct at 1 MHz | 2.27 / 2.42 | 2.06 / 2.26 | 2.75 / 2.85 | max 3 |
| pm_deg | 55.8 / 51.8 | 58.3 / 52.9 | 53.7 / 50.8 | min 50 |
| cmfb_pm_deg | 74.1 / 72.8 | 77.8 / 76.5 | 70.7 / 69.5 | min 45 |
| phase_10m_deg | 6.38 / 7.09 | 8.19 / 9.24 | 5.11 / 5.57 | max 7 at ss_cold |
| supply_ma per amplifier | 2.46 / 2.78 | 1.71 / 1.99 | 3.45 / 3.81 | max 2.5 at tt |
| tail_headroom_mv | 538 / 517 | 339 / 319 | 708 / 687 | min 100 |
| output common-mode error, mV | 2.7 / 5.6 | 1.6 / 4.6 | 5.8 / 9.0 | |
| ugf_mhz | 85.7 | 68.4 | 104.9 | |
| settle_us, worst of 1 us, 1 ms, held at vdd | 0.067 | 0.078 | 0.234 | max 5 |

The supply current in the samples moves with the mismatch of the ibias diode and of bias_gen's sinks. The limit applies to the nominal figure.

The older table and the closed-loop table below are from the cell before the DC path (Rz about 420 ohm, Cc 0.18 pF, 150 kOhm sense). They were not run again on the present cell.

All figures below are from the schematic, run with `signoff sim signoff/dev_amp.toml amp_loop --corner C` and `signoff sim signoff/dev_amp.toml startup --corner C` (C = tt, ss_cold, ff_hot). The amp_loop deck runs both amplifiers in place: four cl_bank cells at trim 01100, rfr_bank and rfi_bank as in the top level, 240 ohm from each node to 0.6 V, 300 fF of wire on each node, and 150 fF, 1 pF and 100 kOhm on each output. It runs codes 15 and 0 and prints the worst. Loop gain is Tian's probe in two copies of the circuit (voltage and current injection in one analysis), broken at one amplifier with the other closed. All three corners were run again after the last edit to the cells (comments only) and gave the same figures.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| pm_deg (differential, worst of codes, both amplifiers) | 52.7 | 55.0 | 50.7 | min 50 |
| cmfb_pm_deg | 65.6 | 69.7 | 61.5 | min 45 |
| gain_error_pct at 1 MHz | 2.66 | 2.42 | 3.18 | max 3 |
| tail_headroom_mv | 538 | 340 | 707 | min 100 |
| ugf_mhz (code 15, the lowest) | 80.1 | 64.9 | 97.5 | |
| phase_10m_deg (code 15, the worst) | 6.48 | 8.18 | 5.25 | max 7 at ss_cold |
| supply_ma per amplifier | 2.46 | 1.71 | 3.45 | max 2.5 at tt |
| output common-mode error, mV | 2.5 | 1.7 | 5.1 | |
| bias_power_mw (bias_gen with both sinks) | 0.218 | 0.149 | 0.313 | max 0.3 |
| settle_us (worst of 1 us, 1 ms, held at vdd) | 0.05 | 0.08 | 0.12 | max 5 |

Differential phase margin is lowest at code 0, where the lighter load raises the crossover (110 MHz at tt, 134 MHz at ff_hot). At code 15 it is 62 to 64 deg. The in-place loop gain passes near -178 deg around 6 MHz with 29 dB of gain, which comes from the complex feedback around the nodes. The margin is taken at the last 0 dB crossing.

Closed-loop gain |v(out)/v(in)| and phase lag in place (I amplifier, Q amplifier):

| Corner | Code | 2.5 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|
| tt | 15 | 13.69 / 0.36 deg, 13.66 / 0.52 deg | 13.70 / 2.71 deg, 13.70 / 2.89 deg | 13.73 / 6.47 deg, 13.75 / 6.48 deg |
| tt | 0 | 13.86 / -0.12 deg, 13.87 / -0.11 deg | 13.87 / 1.73 deg, 13.88 / 1.70 deg | 13.89 / 4.46 deg, 13.90 / 4.37 deg |
| ss_cold | 15 | 13.72 / 0.99 deg, 13.70 / 1.16 deg | 13.73 / 3.64 deg, 13.74 / 3.78 deg | 13.75 / 8.18 deg, 13.78 / 8.08 deg |
| ss_cold | 0 | 13.88 / 0.38 deg, 13.89 / 0.38 deg | 13.89 / 2.41 deg, 13.90 / 2.37 deg | 13.91 / 5.66 deg, 13.92 / 5.56 deg |
| ff_hot | 15 | 13.63 / -0.26 deg, 13.60 / -0.12 deg | 13.64 / 1.94 deg, 13.63 / 2.14 deg | 13.66 / 5.14 deg, 13.68 / 5.25 deg |
| ff_hot | 0 | 13.83 / -0.66 deg, 13.84 / -0.63 deg | 13.84 / 1.13 deg, 13.85 / 1.12 deg | 13.86 / 3.49 deg, 13.87 / 3.43 deg |

The negative lags at 2.5 MHz are the lead of the DC resistor across C_f.

## Start-up

The startup deck runs bias_gen with both amplifiers in place at code 15 and prints the time from the end of the supply ramp until both bias currents are within 1% of their final value and both output common modes are within 30 mV of vcm. A final output error above 30 mV, or a final bias current under 10 uA, prints the window length plus 1000 us, so a stuck amplifier or reference fails the row. The held case starts with vdd up and .ic at vdd on all four outputs and on the four OTA inputs. Its row carries `at = {ramp = ["1u", "1m"], hold = [0, 1]}`.

In the held case the outputs reach vcm within 0.13 us at every corner. The OTA inputs then return through the DC resistors with a time constant of R_dc (C_in + C_f), about 42 us. A 400 us run of the held case at ss_cold (outside signoff, the same deck with a longer window) put the input common mode within 50 mV of vcm after 146 us and within 20 mV after 190 us. Until then the input pair is partly off. The figure settle_us does not cover this. After a 1 us ramp the input common mode is still 0.22 to 0.24 V below vcm 30 us later, for the same reason.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| closed-loop gain 0.93 instead of 14 | `mult=14` on the kit MIM scales only its mismatch term, not its value | 14 separate unit instances (m= does scale, checked with a 10-unit test) |
| first-stage gain near 8 | pfet_01v8_lvt at L = 0.35 has an Early voltage near 1 V at Vsd 0.4 V | longer input devices, then a folded cascode |
| telescopic cascode left the input pair in triode | tail at vcm + Vsg near 1.05 V, first-stage output near 0.6 V | folded cascode, input drains near 0.26 V |
| CMFB margin -44 deg | first-stage common-mode loop (sense resistors into 1.7 pF of sink gates) rang near 20 MHz | 0.1 pF across each first-stage sense resistor |
| CMFB margin 36 deg at code 0 | CMFB zero at 140 MHz, too high for the 1.67 kOhm load of code 0 | 3.3 kOhm and 1.6 pF, later 2.4 pF |
| second-stage current 55% of the PMOS current at ss_cold | driver gate taken from the first-stage output, so its current followed the L = 1 sinks, not a mirror | drivers AC-coupled and biased from an NMOS mirror of ibias |
| held outputs returned only after 12.6 us | the first-stage common mode drifts as the input pair recovers and reaches the drivers through the coupling caps, and a 15% sink share ran out of range | drivers narrowed to W = 125, sinks near 25% of the current |
| output common mode 0.37 V at ff_hot | the 5-transistor CMFB amplifier with a W/L = 1 NMOS mirror lost its input range | mirror W = 8, L = 2 |
| closed-loop gain 10.0 instead of 13.7 in a mismatch sample at tt, receiver 5 dB low and 80 mV of differential offset at the I outputs | both output devices AC-coupled, so the differential DC loop was open. Driver and source mismatch set an output offset, the DC resistor carried it to the OTA inputs, and the first stage sat at its differential limit (0.25 V and 1.0 V) | 8 MOhm from each first-stage output to its driver gate, in a divider with the 2 MOhm mirror bias. Then Rz 420 ohm to 4 kOhm and Cc 0.18 to 0.17 pF for margin in the samples, and the first-stage sense 150 to 500 kOhm for gain error at ff_hot |
| bias core resting near 1 uA at ss_cold after a 1 us ramp, measured as settled | the start-up sense released at a low core gate voltage, and the measure compared with the final value only | weaker sense (W = 4, L = 1), kick to vss, and the deck fails a final current under 10 uA |

## Open

- phase_10m_deg is 8.19 deg at ss_cold against 7 deg (8.18 before the DC path), and 9.24 deg in the worst mismatch sample (closed-loop pole near 70 MHz against 85 MHz). The constant-gm reference lowers the current to 0.7 of tt at ss_cold, and the MIM Cc is 11.5% high there, so the loop crossover falls by 21%. Raising the crossover costs code 0 margin at ff_hot, which is 50.8 deg in the worst mismatch sample.
- bias_gen with both sinks takes 0.313 mW at ff_hot against 0.3 mW (0.218 mW at tt). The 40 uA sinks are counted in this figure although the current flows through the amplifiers' diodes.
- Each amplifier takes 2.46 mA at tt (limit 2.5 mA) and 3.45 mA at ff_hot. Mismatch samples reach 2.78 mA at tt.
- The OTA inputs need about 150 us to return after the held-at-vdd case (section Start-up). No row covers this.
- Not run: the crossing corners of the architecture plan, .noise, startup with mismatch, the receiver benches on the present cell. Mismatch samples were run for amp_loop only, 5 a corner.
