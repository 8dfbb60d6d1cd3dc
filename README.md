# robin-quad

robin-quad is a 4-path mixer-first low-IF receiver front end on SKY130 for the sub-GHz radio of a wireless microcontroller. An NMOS switch quad, driven by four 25% LO phases from 0.8 to 1.0 GHz, samples the 50 ohm antenna port onto four baseband nodes. Two fully differential amplifiers feed back to those nodes through own-path resistors R_FR and cross-coupled resistors R_FI. The quadrature current through R_FI moves the N-path passband from the LO to LO + IF, with the IF set from 2.5 to 10 MHz by a 4-bit code and a fixed 5 MHz bandwidth, so the radio stays clear of the DC offset and 1/f noise of a zero-IF receiver. Image rejection is the main figure. It is held at every corner by an RC calibration at start-up, in which a SystemVerilog successive-approximation search trims the node capacitance against a replica.

```
 lo[3:0] --> lo_buffer x4 --> g[3:0] -----------+
 (25% phases)  (non-overlap gating, taper)       |
                                                 v
 rf_in ---- pad ----------------------> switch_quad ---> n0 n1 n2 n3
 (50 ohm, AC-coupled)                                |   each node: cl_bank (C_L, 5-bit trim)
                                                     |            + C_in of its amplifier
                              +----------------------+
                              v                      v
                         bb_amp I                bb_amp Q ---> i_outp/n, q_outp/n
                              |   rfr_bank (own)     |
                              +--rfi_bank (cross)----+     if_code[3:0] sets both banks
 clk_cal, rst_n --> cal_sar (SystemVerilog) <-- strongarm <-- cal_replica (R_FI and C_L units)
                        |
                        +--> trim[4:0] to the four cl_banks and the replica, cal_done
```

## Results

The table is the `spec/table.md` that `signoff run signoff/robin_quad.toml` left on a clean clone of commit c172b30 (`.ci/run`, 8 vCPUs, 1184 s, with two other simulations beside it). The receiver rows (rx and blocker) simulate the drawn mixer core from its capacitance-only extraction; every other block is its schematic with estimated wire loads, and signoff's status column says "on the schematic" for all of them. The lo rows judge the core's schematic children, and `signoff/mixer_core.toml` judges the drawn core alone (DRC, LVS and its gap row: SIGNOFF PASS in the same run). The run ended in SIGNOFF OPEN. The rows that are not measured (the model, its agreement with the transistors and the logic's OpenROAD flow) are not built yet and stand in `signoff/pending`. The noise figure is a stretch row, reported as missed. `doc/datasheet.md` gives the figures by corner.

<!-- begin results table -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wanted tone at LO + IF lands on +IF, mirror suppression (transistors, whole receiver with logic) | at least 20 | 71.53 | dB | tt | 71.53 | 71.53 | met on the schematic |
| wanted tone at LO + IF lands on +IF, mirror suppression (transistors, whole receiver with logic) | at least 20 | 62.884 | dB | ss_cold | 62.884 | 71.53 | met on the schematic |
| conversion gain, RF port to differential I output, IF 10 MHz, after trim (transistors) | at least 18 | 25.84 | dB | ff_hot | 25.84 | 28.468 | met on the schematic |
| image rejection at a 10 MHz IF, after trim (transistors) | at least 15 | 17.433 | dB | ff_hot | 17.433 | 19.275 | met on the schematic |
| image rejection at a 10 MHz IF, after trim, with mismatch (transistors) | at least 15 | 17.286 | dB | ff_hot sample 2 | 17.286 | 19.121 | met on the schematic |
| S11 at LO + IF, IF 10 MHz (transistors) | at most -8 | -9.148 | dB | ss_cold | -16.183 | -9.148 | met on the schematic |
| rejection of a tone 40 MHz off the passband, relative to in-band (transistors) | at least 18 | 24.532 | dB | tt | 24.532 | 24.532 | met on the schematic |
| supply power with a 1 GHz LO (transistors) | at most 14 | 13.761 | mW | tt | 13.761 | 13.761 | met on the schematic |
| replica time constant error after calibration (transistors and logic) | at most 5 | 0.748 | % | ss_cold | 0.147 | 0.748 | met on the schematic |
| replica time constant error after calibration, with mismatch (transistors and logic) | at most 5 | 0.853 | % | ss_cold sample 2 | 0.048 | 0.853 | met on the schematic |
| replica time constant error before calibration, at the reset code (transistors) | no limit | 0.367 | % | tt | -21.32 | 23.845 | measured on the schematic (stretch) |
| calibration settled after reset release (transistors and logic) | at most 25 | 14.789 | us | ff_hot | 14.788 | 14.789 | met on the schematic |
| calibrated IF against its setting, worst of the 16 codes (model) | at most 10 |  | % |  |  |  | not measured |
| model against transistors, conversion gain at three IF settings | at most 1 |  | dB |  |  |  | not measured |
| baseband amplifier loop phase margin in place (transistors) | at least 50 | 58.608 | deg | ff_hot | 58.608 | 63.536 | met on the schematic |
| common-mode feedback loop phase margin (transistors) | at least 45 | 75.46 | deg | ff_hot | 75.46 | 83.163 | met on the schematic |
| bias reference settled after the supply ramp (transistors) | at most 5 | 0.2292 | us | ss_cold | 0.070085 | 0.2292 | met on the schematic |
| noise figure, an estimate from .noise on the linear equivalent | at most 6 | 24.538 | dB | tt | 24.538 | 24.538 | missed on the schematic (stretch) |
| self-checking bench of the calibration logic, failed checks (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset test in Icarus, outputs unknown after reset (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| stock OpenROAD flow on the calibration logic, DRC and routing violations | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| least gap between adjacent switch gates at 50% (transistors, estimated wire loads) | at least 15 | 15.62 | ps | ff_hot flo=0.8g sample 2 | 15.62 | 27.05 | met on the schematic |
| largest gap between adjacent switch gates at 50% (transistors, estimated wire loads) | at most 35 | 31.92 | ps | ss_cold flo=1g sample 5 | 17.18 | 31.92 | met on the schematic |
| shortest switch gate pulse at 50% (transistors, estimated wire loads) | at least 200 | 213.82 | ps | ss_cold flo=1g sample 5 | 213.82 | 294.19 | met on the schematic |
| slowest 10-90% edge at the switch gates (transistors, estimated wire loads) | at most 60 | 53.774 | ps | ss_cold flo=0.8g sample 4 | 43.892 | 53.774 | met on the schematic |
| slowest 10-90% edge at the switch gates, ss at 1.71 V and 85 C (transistors, estimated wire loads) | at most 60 | 57.082 | ps | ss_cold flo=0.8g temp=85 sample 4 | 56.592 | 57.082 | met on the schematic |
| largest gap between adjacent switch gates at 50%, ss at 1.71 V and 85 C (transistors, estimated wire loads) | at most 35 | 32.75 | ps | ss_cold flo=1g temp=85 sample 5 | 26.66 | 32.75 | met on the schematic |
| closed-loop gain error against 14 at 1 MHz, worst of codes 0 and 15 (transistors, in place) | at most 3 | 1.7656 | % | ff_hot | 0.84757 | 1.7656 | met on the schematic |
| closed-loop gain error against 14 at 1 MHz, worst of codes 0 and 15, at 1.71 V (transistors, in place) | at most 3 | 2.073 | % | ff_hot vdd=1.71 | 2.073 | 2.073 | met on the schematic |
| Vds less Vdsat of the input pair's tail (transistors, in place) | at least 100 | 474.76 | mV | ss_cold | 474.76 | 854.79 | met on the schematic |
| bias and both amplifiers' output common mode settled, 1 us and 1 ms ramps, and from outputs held at vdd (transistors) | at most 5 | 2.3149 | us | ff_hot hold=1 ramp=1m | 0 | 2.3149 | met on the schematic |
<!-- end results table -->

## Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic and netgen, Python 3 with NumPy, pytest, matplotlib and the klayout module (the klayout program for the layout picture), OpenROAD, Yosys and the OpenROAD flow scripts in `$FLOW_HOME`, and `signoff`, the sign-off command installed on the machine. `signoff run` decides whether the design is signed off, and only its last line counts: SIGNOFF PASS is signed off, SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

```
make tb     # the whole receiver at transistor level, 300 ns of settling and at least 300 ns of whole IF cycles (CORNER=tt TEMP=27 VDD=1.8 IF=10)
make test   # unit tests, logic tests, then signoff run on signoff/robin_quad.toml
```

`make tb CORNER=ss TEMP=-40 VDD=1.71 IF=10` runs the calibration at that corner, then the whole receiver with a 50 ohm port, a tone at LO + IF and the trim code held by the logic, and prints gain, sideband suppression, S11, power and the trim code. CORNER is the process (tt, ss or ff, with the passives of the matching corner of the configuration), VDD must lie in 1.71 to 1.89 V, TEMP in -40 to 85 C, and IF must be one of the 16 settings. `make cal CORNER=ff` runs the replica, comparator and logic through d_cosim and Verilator and prints the trim code, the time-constant error before and after calibration and the settling time. `make layout` draws the mixer core (`layout/mixer_core.py`, klayout.db) and runs `signoff run signoff/mixer_core.toml`: Magic DRC, the kit's KLayout DRC, capacitance-only extraction, netgen LVS and the core's own gap row. `make crossings` runs the benches at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.md`. `make model CORNER=tt` checks the model's equations (tests/test_rx_model.py), then makes the block runs, the fit and the model's 16 codes at that corner through `signoff sim ... if_sweep`. `make sweep` runs if_sweep at the three corners and writes `doc/if_sweep.md`, `doc/if_sweep.png` and the model's data in `doc/data`, recording a failed corner too. `make logic_flow` runs the stock OpenROAD flow on cal_sar and prints its violations and slacks. `make docs RUN=build/signoff/robin_quad RUN_LABEL="..."` rewrites the results tables of README and datasheet from that signoff run and draws the plots from `doc/data`; `make docs-data` reruns the transistor runs behind them (passband at codes 0, 7 and 15, the calibration trace). `make tb`, `make test` and `make docs` install numpy, pytest and matplotlib where they are missing.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | in | RF input, 50 ohm, AC-coupled off chip, DC at VCM |
| lo0 to lo3 | in | four 25% LO phases at 0, 90, 180 and 270 degrees, 0.8 to 1.0 GHz, CMOS levels |
| if0 to if3 | in | IF code, IF = 0.5 MHz x (5 + code) |
| t0 to t4 | in | trim code from cal_sar to the node banks and the replica |
| cal_chg, cal_dis, cal_strobe | in | replica charge, discharge and comparator strobe from cal_sar |
| cal_cmp | out | comparator decision to cal_sar, high when the replica has crossed 12/19 of vdd |
| i_outp, i_outn | out | differential I baseband at VCM, for a load of 1 pF and 100 kOhm a pin |
| q_outp, q_outn | out | differential Q baseband at VCM, wired so that i_out + j q_out rotates positively for a tone at LO + IF |
| vdd | supply | 1.71 to 1.89 V, amplifiers, bias and calibration |
| vdd_lo | supply | 1.71 to 1.89 V, the mixer core (LO buffers) |
| vss | supply | ground, the exposed pad |

cal_sar (`rtl/cal_sar.sv`) takes clk (32 MHz), rst_n, trim_load, trim_in[4:0] and cmp, and drives the replica, the strobe, trim[4:0] and cal_done. rst_n asserts asynchronously and is released through a two-flop synchroniser. After release it waits 64 cycles, then runs five trials MSB first and raises cal_done 476 cycles after release (14.9 us). With trim_load high at reset release it holds trim_in, runs no search and leaves cal_done low. A stored code is valid only near the temperature at which it was found, since res_high_po moves the time constant by about 6% between -40 and 85 C.

## Repository

| Folder | Contents |
|---|---|
| cells | one block a file in hand-written SPICE, with robin_quad.spice as the top level and baseband.spice as the baseband in place |
| layout | the drawn mixer core and its picture |
| crossings | the configuration of the crossing corners for `make crossings` |
| rtl, mk | the calibration logic, its d_cosim build and the make fragments |
| model | the real-number SystemVerilog model (rx_model.sv), its fit and runner, and the replica model of the logic bench |
| flow | the stock OpenROAD flow on cal_sar (sky130hd, slow and fast corners, 5% derate) |
| benches | ngspice decks and the command benches (rx, blocker, cal, tb, passband, if_sweep, model_gain and the model's block runs) |
| tools | the projection routine if_project.py, the crossing and sweep tables, the results-table generator, the plots, the extraction's finger merge and small helpers |
| tests | unit tests of the routines, logic benches |
| signoff | the sign-off configurations (receiver and drawn core), the copy of the locked limits and the list of open items |
| doc | datasheet, design notes, the design review table, the IF sweep's table, small PNG plots and the data behind them (doc/data, each file naming its generator and run) |
