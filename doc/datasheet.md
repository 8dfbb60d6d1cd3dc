# robin-quad datasheet

robin-quad is a 4-path mixer-first low-IF receiver front end for the 0.8 to 1.0 GHz band on SKY130 at 1.8 V. The 50 ohm antenna port drives an NMOS switch quad directly, without an LNA. Four 25% LO phases sample the port onto four baseband nodes, and two fully differential amplifiers feed back to those nodes through own-path resistors (R_FR) and cross-coupled resistors (R_FI). The quadrature current through R_FI moves the N-path passband from the LO to LO + IF. The IF is set from 2.5 to 10 MHz by a 4-bit code with a bandwidth near 5 MHz, so the radio stays clear of DC offset and 1/f noise. An RC calibration at start-up trims the node capacitance against a replica, which holds the IF and the image rejection over process, supply and temperature.

All figures are from transistor-level ngspice runs unless marked as the model's. The receiver runs simulate the drawn mixer core (LO buffers and switch quad) from its capacitance-only extraction, with a package estimate on each supply and on rf_in (1 nH bond, 0.45 pF of pad and ESD). The other blocks are schematics with estimated wire loads.

## Block diagram

```
 lo0..lo3 --> lo_buffer x4 --> g0..g3 ------------+
 (25% phases)  (non-overlap gating, taper)        |
                                                  v
 rf_in ---- pad -----------------------> switch_quad ---> n0 n1 n2 n3
 (50 ohm, AC-coupled)                                 |   each node: cl_bank (C_L, 5-bit trim)
                                                      |            + C_in of its amplifier
                               +----------------------+
                               v                      v
                          bb_amp I                bb_amp Q ---> i_outp/n, q_outp/n
                               |   rfr_bank (own)     |
                               +--rfi_bank (cross)----+     if0..if3 set both banks
 clk, rst_n --> cal_sar (logic) <-- cal_cmp <-- strongarm <-- cal_replica (R_FI and C_L units)
                   |
                   +--> t0..t4 to the four cl_banks and the replica, cal_done
```

## Ports

Analog top level:

| Port | Direction | Description |
|---|---|---|
| rf_in | in | RF input, 50 ohm, AC-coupled off chip, DC at VCM |
| lo0 to lo3 | in | four 25% LO phases at 0, 90, 180 and 270 degrees, 0.8 to 1.0 GHz, CMOS levels |
| if0 to if3 | in | IF code, IF = 0.5 MHz x (5 + code) |
| t0 to t4 | in | trim code from cal_sar to the node banks and the replica |
| cal_chg, cal_dis, cal_strobe | in | replica charge, discharge and comparator strobe from cal_sar |
| amp_hold | in | amplifier input hold from cal_sar, high in reset and for one clock cycle after the synchronised release |
| cal_cmp | out | comparator decision to cal_sar, high when the replica has crossed 12/19 of vdd |
| i_outp, i_outn | out | differential I baseband at VCM, for a load of 1 pF and 100 kOhm a pin |
| q_outp, q_outn | out | differential Q baseband at VCM, wired so that i_out + j q_out rotates positively for a tone at LO + IF |
| vdd | supply | 1.71 to 1.89 V, amplifiers, bias and calibration |
| vdd_lo | supply | 1.71 to 1.89 V, the mixer core (LO buffers) |
| vss | supply | ground, the exposed pad |

Calibration logic (cal_sar):

| Port | Direction | Description |
|---|---|---|
| clk | in | 32 MHz calibration clock |
| rst_n | in | reset, active low; calibration starts at its release |
| trim_load | in | high at reset release: hold trim_in, run no search |
| trim_in[4:0] | in | stored trim code |
| cmp | in | from cal_cmp |
| chg, dis, strobe | out | to cal_chg, cal_dis and cal_strobe |
| trim[4:0] | out | to t0 to t4 |
| cal_done | out | high once the search has ended |
| amp_hold | out | to amp_hold; high in reset, falls on the first clock edge after the synchronised release |

## Operation

**Start-up.** With both supplies up, the bias reference settles within 2.23 us at every corner, from 1 us and 1 ms ramps. On the startup bench, whose 240 ohm antenna equivalent holds the four baseband nodes near vdd/4, the amplifiers' output common mode settles within the same 2.23 us, also from a start with both outputs held at vdd (start-up rows, CI of 046821f). In the receiver the nodes have no DC path but the feedback banks, since rf_in is AC-coupled and the switches are open while the LO is stopped. There, at ss_cold from a 1 us ramp, the outputs burst differentially and do not settle within that time. While cal_sar holds amp_hold high (reset and one clock cycle after the synchronised release), each amplifier's inputs are tied to its feedback pins, which on the startup bench keeps the start from held outputs from bursting at ss, 1.71 V and -40 C with low passives (0.29 us). On the same bench the slowest held start at the crossings takes 3.85 us, at ff, 1.89 V and 85 C with high passives (both from `tools/crossings.py --bench startup` on 63bb81b, outside CI). The amplifiers' inputs return to VCM through the 2 MOhm resistors across C_f, with a time constant of about 28 us. That return has not been measured, so allow a few hundred microseconds after power-up before relying on the baseband outputs.

**Calibration.** cal_sar starts at reset release. It synchronises the release, waits 64 cycles of the 32 MHz clock with the reset code (13, the tt result) on the banks, then runs five trials MSB first. Each trial discharges the replica for 16 cycles, charges it through its R_FI units for 65 cycles, and strobes the StrongARM, which compares the replica voltage with 12/19 of vdd. A trial whose replica crossed keeps its bit. cal_done rises after the fifth trial, 14.8 to 14.9 us after release, and the code is held until the next reset. The replica is one eleventh of a node in the same R and C units, so the code that sets its time constant to 2 us sets every node's RC.

**IF code.** IF = 0.5 MHz x (5 + code). The code switches R_FI (4.5 to 19.5 units) and, inverted, the R_FR bank, so that the node's damping and with it the 5 MHz bandwidth stay the same at every code. A 0.29 pF capacitor across each R_FI unit cancels most of the drawn amplifier's phase lag in the cross current and follows it over process and temperature, and a share of R_FR follows the trim code, so that the antenna's share of the damping is partly made up where the trim moves the node capacitance. On the model the band holds 5 MHz within 10% at the three corners (-9.1% to +7.0% on the drawn amplifier, CI of 046821f), and within -10.3% and +10.8% at the crossings of the specification's ranges with the schematic amplifier and the 0.23 pF lead before it (section Model).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IF (MHz) | 2.5 | 3.0 | 3.5 | 4.0 | 4.5 | 5.0 | 5.5 | 6.0 | 6.5 | 7.0 | 7.5 | 8.0 | 8.5 | 9.0 | 9.5 | 10.0 |

**Stored trim code.** With trim_load high at reset release, cal_sar holds trim_in, runs no search and leaves cal_done low. A stored code is valid only near the temperature at which it was found, because res_high_po moves the replica's time constant by about 6% between -40 and 85 C.

## Results by corner

Conditions: 50 ohm source with a 1 nF DC block, a 1 nH bond wire and 0.45 pF of pad and ESD, a tone of 2 mV open-circuit peak (about -50 dBm available), LO phases at 1 GHz with 40 ps edges through 50 ohm, 1 pF and 100 kOhm on each output pin, IF code 15 (10 MHz), and the trim code found by the calibration at each corner and held by the logic. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, resistors and capacitors high) and ff_hot (1.89 V, 85 C, low). The mismatch rows take the configuration's fixed-seed samples at each corner. "On the schematic" is signoff's wording for every row of this configuration, although the receiver rows simulate the extracted core.

<!-- begin results by corner -->
Generated by `tools/results_table.py` from the `spec/table.md`, `spec/values.csv` and `report.json` of the clean-clone CI run of commit 046821f (.ci/run, 5550 s, SIGNOFF PASS).
A cell is the worst value at that corner over the row's samples and settings; a row without a limit gives its range.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|
| wanted tone at LO + IF lands on +IF, mirror suppression (transistors, whole receiver with logic) | at least 20 | 57.23 | not run | not run | dB | met on the schematic |
| wanted tone at LO + IF lands on +IF, mirror suppression (transistors, whole receiver with logic) | at least 20 | 57.23 | 57.07 | 57.84 | dB | met on the schematic |
| conversion gain, RF port to differential I output, IF 10 MHz, after trim (transistors) | at least 18 | 27.11 | 27.77 | 26.31 | dB | met on the schematic |
| image rejection at a 10 MHz IF, after trim (transistors) | at least 15 | 18.29 | 18.89 | 17.99 | dB | met on the schematic |
| image rejection at a 10 MHz IF, after trim, with mismatch (transistors) | at least 15 | 17.96 | 18.36 | 17.81 | dB | met on the schematic |
| S11 at LO + IF, IF 10 MHz (transistors) | at most -8 | -13.86 | -10.61 | -17.39 | dB | met on the schematic |
| rejection of a tone 40 MHz off the passband, relative to in-band (transistors) | at least 18 | 23.55 | not run | not run | dB | met on the schematic |
| supply power with a 1 GHz LO (transistors) | at most 14 | 13.76 | not run | not run | mW | met on the schematic |
| replica time constant error after calibration (transistors and logic) | at most 5 | 0.367 | 0.748 | 0.147 | % | met on the schematic |
| replica time constant error after calibration, with mismatch (transistors and logic) | at most 5 | 0.433 | 0.85 | 2.119 | % | met on the schematic |
| replica time constant error before calibration, at the reset code (transistors) | no limit | 0.367 | 23.84 | -21.32 | % | measured on the schematic (stretch) |
| calibration settled after reset release (transistors and logic) | at most 25 | 14.85 | 14.85 | 14.85 | us | met on the schematic |
| calibrated IF against its setting, worst of the 16 codes (model) | at most 10 | 3.347 | 2.944 | 5.517 | % | met on the schematic |
| model against transistors, conversion gain at three IF settings | at most 1 | 0.15 | 0.176 | 0.084 | dB | met on the schematic |
| baseband amplifier loop phase margin in place (transistors) | at least 50 | 56.25 | 57.9 | 55.33 | deg | met on the schematic |
| common-mode feedback loop phase margin (transistors) | at least 45 | 63.53 | 67.41 | 60.87 | deg | met on the schematic |
| bias reference settled after the supply ramp (transistors) | at most 5 | 0.1105 | 0.2273 | 0.2141 | us | met on the schematic |
| noise figure, an estimate from .noise on the linear equivalent | at most 6 | 24.74 | not run | not run | dB | missed on the schematic (stretch) |
| self-checking bench of the calibration logic, failed checks (RTL) | at most 0 | 0 | not run | not run |  | met |
| reset test in Icarus, outputs unknown after reset (RTL) | at most 0 | 0 | not run | not run |  | met |
| stock OpenROAD flow on the calibration logic, DRC and routing violations | at most 0 | 0 | not run | not run |  | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 9.965 | not run | not run | ns | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.116 | not run | not run | ns | met |
| model against transistors, image at -IF at IF code 15 | at most 1 | 0.294 | 0.314 | 0.191 | dB | met on the schematic |
| -3 dB bandwidth against 5 MHz, worst of the 16 codes (model) | at most 10 | 6.04 | 9.07 | 6.99 | % | met on the schematic |
| calibrated IF against its setting, worst of the 16 codes, at a 0.8 GHz LO (model) | at most 10 | not run | 2.911 | not run | % | met on the schematic |
| -3 dB bandwidth against 5 MHz, worst of the 16 codes, at a 0.8 GHz LO (model) | at most 10 | not run | 6.99 | not run | % | met on the schematic |
| least gap between adjacent switch gates at 50% (transistors, estimated wire loads) | at least 15 | 17.09 | 23.75 | 15.62 | ps | met on the schematic |
| largest gap between adjacent switch gates at 50% (transistors, estimated wire loads) | at most 35 | 22.23 | 31.92 | 19.27 | ps | met on the schematic |
| shortest switch gate pulse at 50% (transistors, estimated wire loads) | at least 200 | 224.4 | 213.8 | 228.1 | ps | met on the schematic |
| slowest 10-90% edge at the switch gates (transistors, estimated wire loads) | at most 60 | 47.36 | 53.77 | 43.98 | ps | met on the schematic |
| slowest 10-90% edge at the switch gates, ss at 1.71 V and 85 C (transistors, estimated wire loads) | at most 60 | not run | 57.08 (temp=85) | not run | ps | met on the schematic |
| largest gap between adjacent switch gates at 50%, ss at 1.71 V and 85 C (transistors, estimated wire loads) | at most 35 | not run | 32.75 (temp=85) | not run | ps | met on the schematic |
| closed-loop gain error against 14 at 1 MHz, worst of codes 0 and 15 (transistors, in place) | at most 3 | 1.223 | 1.509 | 1.001 | % | met on the schematic |
| closed-loop gain error against 14 at 1 MHz, worst of codes 0 and 15, at 1.71 V (transistors, in place) | at most 3 | not run | not run | 1.29 (vdd=1.71) | % | met on the schematic |
| baseband amplifier loop phase margin in place, with mismatch, ff at -40 C (transistors) | at least 50 | not run | not run | 53.21 (temp=-40) | deg | met on the schematic |
| Vds less Vdsat of the input pair's tail (transistors, in place) | at least 100 | 678.8 | 474.8 | 854.8 | mV | met on the schematic |
| bias and both amplifiers' output common mode settled, 1 us and 1 ms ramps, and from outputs held at vdd (transistors) | at most 5 | 1.871 | 0.4534 | 2.226 | us | met on the schematic |
<!-- end results by corner -->

Rows marked "not run" at a corner are stated by the specification at tt only (mirror suppression alone, blocker, power, noise), run with no analog corner (logic), or are crossings kept as rows at one corner. The rx runs at ss_cold and ff_hot draw 10.09 and 18.66 mW (sim rx, design notes, section Baseband amplifier); the power row is stated at tt. On this cut the receiver runs at the crossings outside CI (`make crossings` on 3367259, doc/crossings.md), with the locked three samples at the two crossings where image rejection is lowest: image rejection 16.91 to 18.57 dB and S11 -9.95 to -15.78 dB over all of them, the worst at ff 1.89 V 85 C high passives (trim code 3, sample 3) and at ss 1.71 V 85 C high passives (sample 1). The power row is stated at tt; at the crossings the receiver draws 12.1 to 15.7 mW. The second cut's crossings are in the design notes, section Crossings.

## Passband and S11 on transistors

Bench passband calibrates, then runs the whole receiver twice side by side, with the tones above the LO in one transient and those below in the other, 0.5 mV each and 0.4 MHz apart over a 2.5 us window, and reads each tone at the outputs and at the port. Runs: `make docs-passband-CORNER-N` (`signoff sim signoff/robin_quad.toml passband --corner CORNER --at if_code=N`) on 03c9769, at tt for codes 0, 7 and 15 and at ss_cold and ff_hot for codes 0 and 15 (trim code 13 at tt, 5 at ss_cold, 24 at ff_hot). The model beside them is `make sweep` on the same commit, at the same corner and a 1 GHz LO.

| Corner, IF code | IF setting (MHz) | centre (MHz) | centre error | -3 dB edges (MHz) | bandwidth (MHz) | model: centre, edges, bandwidth (MHz) | peak gain (dB) | S11 at LO + IF (dB) | worst S11 in LO + IF +-2.5 MHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | 2.5 | 2.629 | +5.17% | 0.377 to 4.882 | 4.505 | 2.574, 0.226 to 4.922, 4.695 | 26.93 | -13.45 at 2.4 MHz | -8.74 at 4.8 MHz |
| tt, 7 | 6.0 | 5.838 | -2.69% | 3.270 to 8.407 | 5.136 | 5.846, 3.250 to 8.442, 5.192 | 26.85 | -14.92 | -9.02 at 8.4 MHz |
| tt, 15 | 10.0 | 9.851 | -1.49% | 7.361 to 12.342 | 4.981 | 9.866, 7.390 to 12.343, 4.953 | 27.21 | -14.44 | -8.82 at 12.4 MHz |
| ss_cold, 0 | 2.5 | 2.578 | +3.11% | 0.377 to 4.778 | 4.401 | 2.528, 0.249 to 4.806, 4.557 | 27.47 | -10.51 at 2.4 MHz | -9.11 at 4.4 MHz |
| ss_cold, 15 | 10.0 | 9.999 | -0.01% | 7.650 to 12.348 | 4.698 | 9.995, 7.704 to 12.286, 4.583 | 27.88 | -10.51 | -9.13 at 11.2 MHz |
| ff_hot, 0 | 2.5 | 2.695 | +7.81% | 0.368 to 5.022 | 4.654 | 2.640, 0.221 to 5.059, 4.838 | 25.87 | -15.48 at 2.4 MHz | -8.28 at 4.8 MHz |
| ff_hot, 15 | 10.0 | 9.846 | -1.54% | 7.251 to 12.441 | 5.190 | 9.861, 7.286 to 12.436, 5.151 | 26.18 | -17.81 | -8.46 at 12.4 MHz |

At code 15 the model's centre lies within 0.15% of the transistors' at all three corners, and its bandwidth within 0.6% at tt, 0.8% at ff_hot and 2.4% narrow at ss_cold. At code 0 the high edges agree within 0.04 MHz; the low edge is where they part (next paragraph), so the transistors' centre errors at code 0 are not the IF that the rows judge. Each passband run took 2900 to 3600 CPU seconds for its two transients. KLU ran through all fourteen transients, including ss_cold at code 15, which it had stopped late on an earlier cut (design notes, section Simulation cost).

At code 0 the first tone above the LO, at 0.4 MHz, lies inside the band, so the bench's low edge is extrapolated toward zero at DC and sits higher than the model's fine reading (0.226 MHz at tt). Tone by tone at tt, transistors and model agree within 0.09 dB inside the band at codes 7 and 15, and within 0.19 dB at code 0 but for the tone at -0.4 MHz, next to the DC null, 0.40 dB above the model (the runs of the table and `make sweep` on 03c9769). The rows take the IF and the bandwidth from the model.

![S11 against the offset from the LO](s11_tt.png)

S11 against the RF offset from the LO at tt from the three runs above, and at ss_cold at code 15, drawn by `tools/plots.py s11` from `doc/data/passband_tt_code{0,7,15}.csv` and `doc/data/passband_ss_cold_code15.csv`. The match is best 1.2 to 2.4 MHz below LO + IF, so S11 is worst at the upper end of the channel: -8.82 dB at tt, -9.13 dB at ss_cold and -8.28 dB at ff_hot (code 0, 4.8 MHz, table above), within the specification's -8 dB over the whole channel. A shunt inductor of about 68 nH on the board, on the 50 ohm side of the DC block, would centre the notch on LO + IF at a 1 GHz LO (an estimate by hand, design notes section Port; no bench simulates it).

The model's passband with these transistor points, and the IF against the code at every corner, are in section Model.

**How the IF and the bandwidth are read.** Tones above the LO land on +f in z = I + jQ and their images on -f, so the tones on each side of DC run in separate transients and none lands on another's image. Each tone's level is taken by a joint least-squares fit of all the tones of a run, a constant and the slow mode near DC that the amplifiers' high-pass leaves in the node loop (6 to 40 us on the model), so no settling is waited out. The band is the contiguous run of tones within 3 dB of the peak, DC ends it, and each edge is interpolated in dB between the tones on either side of it. The IF is the middle of the two edges, and the bandwidth their distance. The model reads in two passes, 0.5 MHz steps over a 2 us window, then 0.1 MHz steps near DC and 0.5 MHz around each edge over a 10 us window. The transistor runs read 0.4 MHz steps over a 2.5 us window, which on the model moves the edges by up to 0.044 MHz (`benches/passband.py`).

## Calibration trace

![Calibration at tt](cal_trace_tt.png)

Replica voltage, strobes with their decisions, and the trim code through one calibration at tt, drawn by `tools/plots.py cal` from `doc/data/cal_trace_tt.csv`. The trace is the calibration deck of the cal bench with its waveforms written (`tools/cal_trace.py`, on the corner files of `signoff sim signoff/robin_quad.toml cal --corner tt`, `make docs-cal-trace` on 03c9769). The search tries 16, 8, 12, 14 and 13 and keeps 13, and cal_done rises at 14.9 us.

## Noise

The noise figure is an estimate from .noise on the linear equivalent of the receiver, not a measurement of the switching circuit. The switch quad is replaced by 4 (R_A + R_sw) on each node (200 ohm for the source and 40 ohm for the switch), so noise folded from the LO harmonics is left out. The figure is the whole output noise at 10 MHz over the part that the four source resistors give.

Run: `signoff sim signoff/robin_quad.toml noise --corner tt` on 03c9769 with the post script's block for the R_FR code inverters (committed after it; the CI of 42245f3 measured no figure, design notes, section Design failures), IF code 15, trim code 13, with the breakdown by block that the bench's post script prints. Shares are of the output noise power, I differential at 10 MHz.

| Source | nV/rtHz at the output | share |
|---|---|---|
| fold sinks of the amplifiers' first stage | 174.7 | 66.19% |
| input pairs | 100.1 | 21.72% |
| rest of the amplifiers | 72.7 | 11.45% |
| antenna source (the reference) | 12.6 | 0.35% |
| R_FR, R_FI and C_L banks and the code inverters | 10.1 | 0.22% |
| switches | 5.7 | 0.07% |
| bias and output loads | under 0.1 | 0 |
| total | 214.7 | 100% |

NF estimate: 24.6 dB against the 6 dB stretch limit. The amplifiers give 99.4% of the output noise, two thirds of it from the fold sinks, whose overdrive is fixed by the first stage's output common mode (design notes, section Noise).

## Layout

![Mixer core layout](mixer_core_layout.png)

The drawn mixer core, four LO buffer channels around the switch quad, 45.15 x 50.15 um (2264.3 um^2), drawn by `make layout-png` (`layout/png.py`) and committed with 16b6844.

![Baseband amplifier layout](bb_amp_layout.png)

The drawn baseband amplifier, 330.0 x 281.95 um (93043.5 um^2, one of the two in the receiver), drawn by `make layout-png` on b13c21f: from the top the capacitor arrays, the output stages and CMFB, the input stage and the resistor rows, with the routing channels between them and the pins on the bottom edge (design notes, section Baseband amplifier layout).

## Model

`model/rx_model.sv` is a real-number SystemVerilog model of the receiver from the antenna port to the baseband pins, for records too long for the transistors (all 16 IF codes at every corner). It is stepped at a fixed step of 1/64 of the LO period (15.6 ps at 1 GHz) and reads its parameters from the file that `model/fit.py` writes. Each step:

    c_rf dv_rf/dt = i_bond + sum_k g_k(t) (v_k - v_rf)                             rf_in and the bond current,
    L_bond di_bond/dt = v_oc - v_rf - (R_S + R_bond) i_bond                       solved exactly over the step
    C_T dv_k/dt   = g_k(t) (v_rf - v_k) + Y_FR (v_own - v_k) + Y_FI (v_cross - v_k) - G_x v_k    each node k, Y = G + s C
    y             = -A_0 (v_p - v_n) / (1 + w_hp / (s (1 + s / w_l))) / (1 + s / w_p)    each amplifier, outp - outn
    g_k(t)        = w_k(t) / R_sw

v_own and v_cross are the output pins that R_FR and R_FI connect to node k (n0: i_outp and q_outp, n1: q_outn and i_outp, n2: i_outn and q_outn, n3: q_outp and i_outn), and the Q amplifier's outputs are crossed at the pins. The node's real part G_B = G_FR (1 + Re A) + G_FI (1 + Im A) + G_x and the cross term -j A G_FI follow from these, with A = A_0 / (1 + w_hp / (s (1 + s / w_l))) / (1 + s / w_p) at the code: w_hp is R_f across C_f, and w_l the pole of R_f's current along its poly line.

Every parameter comes from block runs that the bench makes at the same corner and LO (`benches/model_blocks.py`): R_S, the bond and the pad from the receiver bench's port, R_sw from the switch bench's deck, w_k(t) from a transient of the extracted core with the receiver's LO sources, the rf_in capacitance of the extracted core, the admittance G + j w C of each bank at each code's IF, A_0 and w_p at each code and w_hp and w_l over every code from the baseband in place at the trim code, and C_T and G_x from the node admittance of the same in-place runs. The design notes, section Model, give the runs and the fit's checks.

Run: `make sweep` (tools/sweep_table.py) on commit 03c9769, read as in section Passband and S11 on transistors.

| LO | corner | trim code | worst IF error, 16 codes | -3 dB bandwidth over the codes |
|---|---|---|---|---|
| 1 GHz | tt | 13 | 3.39% (code 3) | 4.695 to 5.192 MHz |
| 1 GHz | ss_cold | 5 | 2.91% (code 2) | 4.557 to 4.936 MHz |
| 1 GHz | ff_hot | 24 | 5.59% (code 0) | 4.838 to 5.401 MHz |
| 0.8 GHz | tt | 13 | 3.61% (code 0) | 4.746 to 5.281 MHz |
| 0.8 GHz | ss_cold | 5 | 2.84% (code 2) | 4.654 to 5.092 MHz |
| 0.8 GHz | ff_hot | 24 | 6.13% (code 0) | 4.876 to 5.471 MHz |

The IF row (10%) and the project's bandwidth row (5 MHz +-10%) hold at every corner and both LO ends. The crossings' aim of 5% for the IF is missed at code 0 at ff_hot, 5.59% at 1 GHz and 6.13% at 0.8 GHz (signoff/pending). The agreement with the transistors' gain, and with their image at -IF at code 15, is in section Results by corner (rows model_agreement and model_image_agreement). The full table is `doc/if_sweep.md`.

![IF and bandwidth against the code, model](if_sweep.png)

Passband centre and -3 dB bandwidth against the IF code at each corner, on the model, drawn by `make sweep` (`tools/sweep_table.py`).

![Passband at codes 0, 7 and 15](passband_tt.png)

The model's passband at tt (lines, `make sweep`) with the transistor points of the passband runs above, drawn by `tools/plots.py passband`. At code 7 the model's centre is 5.846 MHz against the transistors' 5.838, at code 15 9.866 against 9.851, and its bandwidth 1.1% wide at code 7 and 0.6% narrow at code 15 (runs on 03c9769).

## Not done yet

- Linearity has not been measured. No compression, IIP3 or desensitisation figure exists. The blocker run uses two equal small tones, so it gives only the linear rejection 40 MHz off the passband, at tt.
- The noise figure estimate is 24.5 dB against the 6 dB stretch limit, and noise folding from the LO harmonics is not in it.
- The blocker and the noise estimate have not been run at ss_cold and ff_hot.
- The bandwidth at the crossings spans 4.49 to 5.54 MHz on the model, past the 5 MHz +-10% aim at the two crossings with high passives at 85 C (ss at code 0, ff at codes 10 to 15).
- The input hold does not bring the amplifiers' inputs to vcm before it releases. Its later release leaves more of the start transient in the rx bench's window, which the mirror suppression reads: 58.8 dB at tt against 77.7 dB with the hold tied low (20 dB row; design notes, section Calibration logic).
- The IF is within 5% at every code and corner but code 0 at ff_hot, 5.59% at a 1 GHz LO and 6.13% at 0.8 GHz on the model (the specification's row is 10%).
- Power is within 14 mW at tt only, where the row is stated (13.76 mW). At ff_hot the receiver draws 18.66 mW.
- The return of the amplifiers' inputs after a start with the outputs at vdd (about 28 us) has not been measured, and no row covers it.
- The vth divider of the replica draws current at all times. It is not switched off after calibration.
- The comparator's offset comes from a scratch deck with 20 samples a corner. There is no offset bench or row.
- The LO gap holds about 2.9 sd at each end of its window on the schematic and less on the extracted core, against a 3 sd aim.
- The benches drive the trim lines through two-inverter buffers on the chip's rails, which stand in for the logic's output drivers; the calibration bench's replica still takes its trim from the logic's bridge.
- A 600 ns receiver transient takes 269 to 354 CPU seconds in the clean-clone CI of 92d56d8 (223 to 287 in that of 42245f3, on the same decks), over the aim of 3 CPU minutes for 700 ns.
