# Calibration path

## Design

The replica charges C_rep through R_rep from vdd for 65 cycles of the 32 MHz clock. The StrongARM then compares vrep with 12/19 of vdd. R_rep is 4.5 RU (two parallel strings of nine), and C_rep is 32 CU fixed plus trim bits of 1, 2, 4, 8 and 16 CU. That is one tenth of the node bank in the same units, so τ_rep = 2.00 µs when the node sits at its nominal capacitance. The charge switch is a PMOS at vdd with its own gate inverter. chg falls on the same clock edge on which the strobe rises, so the comparator reads a held voltage. The d_cosim and bridge delays do not enter the charge time.

| Block | Part | Size | Reason |
|---|---|---|---|
| cal_replica | R_rep | 2 × 9 RU in parallel, 4.5 RU | τ = 2.00 µs at the node's nominal code, code 12 at tt |
| | charge PMOS | W 20 µm, L 0.15 µm | about 100 Ω, 0.2% of R_rep |
| | discharge NMOS | W 4 µm, L 0.15 µm | about 150 Ω against 59 pF, settled within 16 cycles |
| | bit switches | 1 µm of NMOS per CU | equal R_on·C over the bits |
| | vth divider | 19 units of two parallel RU, 12 below vth | 17.6 µA, 0.7 µs with its capacitor |
| | vth capacitor | 32 CU | close to the C_rep load, so comparator kickback is common mode |
| strongarm | input pair | W 64 µm (16 × 4 µm), L 2 µm | 128 µm² a side for offset (see the results) |
| | latch | NMOS and PMOS W 4 µm, L 0.5 µm | |
| | output | inverter buffers, then a NOR SR latch | equal loads on xp and xn whatever the latch state |
| cal_sar | | 26 flip-flops, 130 generic cells (Yosys synth) | |

Sequence of cal_sar, in edges after reset release: edge 1 decides between warm start and search. The MSB trial starts at edge 64. Each trial has 16 cycles with dis high, 65 with chg high, and 1 with strobe high. The decision is taken on the edge after the strobe, which also sets the next bit and raises dis again. A crossed replica (cmp = 1) keeps its bit. cal_done rises at edge 474 (14.79 µs). Reset values are trim = 12 (the tt result, so an untrimmed part sits at nominal), dis = 1, chg = 0, strobe = 0 and cal_done = 0. With trim_load high at edge 1, trim_in is loaded once and held, no search runs and cal_done stays low.

## Results

`signoff sim -j 2 signoff/dev_cal.toml cal --corner tt,ss_cold,ff_hot,ss_low_cold,ss_high_hot`, on the schematics. The last two corners are the trim range's far ends (ss at 1.71 V, low passives at -40 °C and high passives at 85 °C), defined in the scratch configuration only. CPU is child-process user plus system time: the cal deck alone, then the whole bench (cal deck and two replica checks).

| Corner | trim_code | tau_us | tau_error_pct | tau_error_untrimmed_pct | settle_us | CPU cal deck, bench (s) |
|---|---|---|---|---|---|---|
| tt | 12 | 2.0046 | 0.232 | +0.232 | 14.788 | 4.79, 5.58 |
| ss_cold | 4 | 2.0287 | 1.434 | +23.752 | 14.789 | 4.96, 5.67 |
| ff_hot | 25 | 2.0303 | 1.514 | -21.477 | 14.789 | 4.76, 5.51 |
| ss_low_cold | 29 | 2.0160 | 0.800 | -27.095 | 14.788 | 5.37, 6.20 |
| ss_high_hot | 1 | 1.9770 | 1.149 | +31.453 | 14.789 | 4.81, 5.62 |

Mismatch, 5 samples at each of these corners in the same run: tau_error_pct is 0.158 to 0.275 (tt), 1.355 to 1.477 (ss_cold), 1.442 to 1.556 (ff_hot), 0.725 to 0.842 (ss_low_cold) and 1.108 to 1.827 (ss_high_hot, code 1 or 2). The code held in all samples at the other corners.

Comparator offset, signed, 20 mismatch samples a corner. A bisection on the charge time, in the calibration timing, with the replica's own vth and one strobe a charge, was run from a scratch deck outside the project (`signoff sim -j 2 signoff/dev_cal.toml offset --corner tt,ss_cold,ff_hot`):

| Corner | σ (mV) | range (mV) |
|---|---|---|
| tt | 0.92 | -2.62 to 0.74 |
| ss_cold | 0.67 | -1.84 to 0.43 |
| ff_hot | 1.23 | -3.28 to 1.15 |

Logic: `make -s -f mk/logic.mk logic` prints failures = 0 and `make -s -f mk/logic.mk logic_reset` prints unknown_outputs = 0 (also through `signoff sim -j 2 signoff/dev_cal.toml logic logic_reset`). tb_cal_sar runs all 32 target codes (the model's crossing moves with the target), the warm start at codes 0, 31 and 21 with trim_in changed after loading, and a reset in the middle of a search. It checks the cycle counts (64 to the first trial, 16, 65, 1, cal_done at edge 474), that chg and dis are never high together, that trim is steady while charging, and that the replica is parked discharged. On copies of the RTL, these slips were caught: reversed comparator polarity (33 failures), 64 charge cycles (232), 60 bias cycles (66), 15 discharge cycles (231), cal_done raised on a warm start (3), and a wrong reset code (37). tb_reset found a strobe with no reset value (3 unknown outputs).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| vlnggen made a file named `.so` | it names its output after the first `.v` argument, and the sources are `.sv` | the make rule moves it to cal_sar_cosim.so and checks that it exists, because ngspice exits 0 when Verilator fails |
| Verilator stopped on WIDTHEXPAND | `5'd12` given to an int parameter | plain 12 |
| meas lines voided the run | `{vdd}` is not read inside .control | the decks take vdd from the corner header |
| comparator flipped at the strobe with vrep 19 mV above vth | trapezoidal ringing in the latch with 1 to 2 ns steps | `.options method=gear reltol=1e-4` in the cal decks. The offset then came out as -0.27 mV at both 0.2 ns and 2 ns steps |
| vth dipped 9 mV at each strobe | 8 CU on a 47.7 kΩ divider against the pair's gate charge, with vrep on about 41 pF | 32 CU on vth, and units of two parallel RU so that it still settles in 0.7 µs |
| σ offset 2.5 mV (3σ 7.4 mV) | input pair of 16 µm² a side | 128 µm² a side, σ 0.67 to 1.23 mV over the corners |
| early offset figures of -15 to +10 mV that moved with the time step | the trapezoidal ringing above, and a ramp measure that could also catch the latch leaving its metastable operating point | the bisection bench above, with gear integration, which reads the latch after each strobe |
| the logic was never reset in d_cosim | Verilator sees no negedge on rst_n when it starts low | the bench's rst_n starts high and falls at 1 ns, after the operating point. trim reads 12 from 2.2 ns |
| CPU seconds read 0 | the CPU fallback in deck.run_ngspice times the Python process, and the batch log has no analysis-time line | cal_run takes the children's rusage |

## Open

- The offset figures come from a scratch deck, not from a project bench. They are 20 samples a corner, against a 5 mV (3σ) target.
- `make -f mk/logic.mk cosim_clean_clone` built the library from commit 035b396, which holds an earlier state of these files. It has not been run on the present state.
- The comparator's input pair loads vrep by about 0.5% of τ at code 12, which the main node does not see. It moved the crossing-corner codes by one (from 30 and 2 to 29 and 1).
- The vth divider draws 17.6 µA at all times. It is not switched off after calibration.
- Only the crossings named above were run. Process ss at 85 °C, ff at 1.71 V and ff with high passives at 85 °C were not.
