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

The table is the `spec/table.md` that `signoff run signoff/robin_quad.toml` left on a clean clone of commit 3f6130c (`.ci/run`, 8 cores, 577 s). Every figure is from the schematics with estimated wire loads, since the layout is not drawn yet. The run ended in SIGNOFF OPEN. The rows that are not measured (the model, its agreement with the transistors and the logic's OpenROAD flow) are not built yet and stand in `signoff/pending`. The noise figure is a stretch row, reported as missed. `doc/datasheet.md` gives the figures by corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wanted tone at LO + IF lands on +IF, mirror suppression (transistors, whole receiver with logic) | at least 20 | 81.239 | dB | tt | 81.239 | 81.239 | met on the schematic |
| wanted tone at LO + IF lands on +IF, mirror suppression (transistors, whole receiver with logic) | at least 20 | 73.775 | dB | ss_cold | 73.775 | 81.512 | met on the schematic |
| conversion gain, RF port to differential I output, IF 10 MHz, after trim (transistors) | at least 18 | 25.607 | dB | ff_hot | 25.607 | 27.577 | met on the schematic |
| image rejection at a 10 MHz IF, after trim (transistors) | at least 15 | 15.995 | dB | ff_hot | 15.995 | 17.658 | met on the schematic |
| image rejection at a 10 MHz IF, after trim, with mismatch (transistors) | at least 15 | 15.884 | dB | ff_hot sample 3 | 15.884 | 18.028 | met on the schematic |
| S11 at LO + IF, IF 10 MHz (transistors) | at most -8 | -8.831 | dB | ss_cold | -14.842 | -8.831 | met on the schematic |
| rejection of a tone 40 MHz off the passband, relative to in-band (transistors) | at least 18 | 22.706 | dB | tt | 22.706 | 22.706 | met on the schematic |
| supply power with a 1 GHz LO (transistors) | at most 14 | 12.821 | mW | tt | 12.821 | 12.821 | met on the schematic |
| replica time constant error after calibration (transistors and logic) | at most 5 | 1.514 | % | ff_hot | 0.232 | 1.514 | met on the schematic |
| replica time constant error after calibration, with mismatch (transistors and logic) | at most 5 | 1.556 | % | ff_hot sample 3 | 0.158 | 1.556 | met on the schematic |
| replica time constant error before calibration, at the reset code (transistors) | no limit | 0.232 | % | tt | -21.477 | 23.752 | measured on the schematic (stretch) |
| calibration settled after reset release (transistors and logic) | at most 25 | 14.789 | us | ss_cold | 14.788 | 14.789 | met on the schematic |
| calibrated IF against its setting, worst of the 16 codes (model) | at most 10 |  | % |  |  |  | not measured |
| model against transistors, conversion gain at three IF settings | at most 1 |  | dB |  |  |  | not measured |
| baseband amplifier loop phase margin in place (transistors) | at least 50 | 55.222 | deg | ff_hot | 55.222 | 59.947 | met on the schematic |
| common-mode feedback loop phase margin (transistors) | at least 45 | 73.526 | deg | ff_hot | 73.526 | 80.405 | met on the schematic |
| bias reference settled after the supply ramp (transistors) | at most 5 | 0.063812 | us | tt | 0 | 0.063812 | met on the schematic |
| noise figure, an estimate from .noise on the linear equivalent | at most 6 | 23.076 | dB | tt | 23.076 | 23.076 | missed on the schematic (stretch) |
| self-checking bench of the calibration logic, failed checks (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset test in Icarus, outputs unknown after reset (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| stock OpenROAD flow on the calibration logic, DRC and routing violations | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| least gap between adjacent switch gates at 50% (transistors, estimated wire loads) | at least 15 | 15.28 | ps | ff_hot flo=0.8g | 15.28 | 34.32 | met on the schematic |
| largest gap between adjacent switch gates at 50% (transistors, estimated wire loads) | at most 35 | 34.32 | ps | ss_cold flo=1g | 15.28 | 34.32 | met on the schematic |
| shortest switch gate pulse at 50% (transistors, estimated wire loads) | at least 200 | 215.68 | ps | ss_cold flo=1g | 215.68 | 297.22 | met on the schematic |
| slowest 10-90% edge at the switch gates (transistors, estimated wire loads) | at most 60 | 58.328 | ps | ss_cold flo=0.8g | 52.991 | 58.328 | met on the schematic |
| closed-loop gain error against 14 at 1 MHz, worst of codes 0 and 15 (transistors, in place) | at most 3 | 2.8974 | % | ff_hot | 2.1726 | 2.8974 | met on the schematic |
| Vds less Vdsat of the input pair's tail (transistors, in place) | at least 100 | 339.48 | mV | ss_cold | 339.48 | 707.68 | met on the schematic |
| bias and both amplifiers' output common mode settled, 1 us and 1 ms ramps, and from outputs held at vdd (transistors) | at most 5 | 0.23872 | us | ff_hot hold=1 ramp=1u | 0 | 0.23872 | met on the schematic |

## Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic and netgen, Python 3 with NumPy, pytest and the klayout module (and matplotlib for `tools/plot_rx.py`, the klayout program for the layout picture), and `signoff`, the sign-off command installed on the machine. `signoff run` decides whether the design is signed off, and only its last line counts: SIGNOFF PASS is signed off, SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

```
make tb     # the whole receiver at transistor level, 300 ns of settling and at least 300 ns of whole IF cycles (CORNER=tt TEMP=27 VDD=1.8 IF=10)
make test   # unit tests, logic tests, then signoff run on signoff/robin_quad.toml
```

`make tb CORNER=ss TEMP=-40 VDD=1.71 IF=10` runs the calibration at that corner, then the whole receiver with a 50 ohm port, a tone at LO + IF and the trim code held by the logic, and prints gain, sideband suppression, S11, power and the trim code. CORNER is the process (tt, ss or ff, with the passives of the matching corner of the configuration), VDD must lie in 1.71 to 1.89 V, TEMP in -40 to 85 C, and IF must be one of the 16 settings. `make cal CORNER=ff` runs the replica, comparator and logic through d_cosim and Verilator and prints the trim code, the time-constant error before and after calibration and the settling time. `make layout` draws the mixer core (`layout/mixer_core.py`, klayout.db) and runs `signoff run signoff/mixer_core.toml`: Magic DRC, the kit's KLayout DRC, capacitance-only extraction, netgen LVS and the core's own gap row. `make crossings` runs the benches at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.md`. `make model` and `make sweep` are not built yet.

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

cal_sar (`rtl/cal_sar.sv`) takes clk (32 MHz), rst_n, trim_load, trim_in[4:0] and cmp, and drives the replica, the strobe, trim[4:0] and cal_done. After reset release it waits 64 cycles, then runs five trials MSB first and raises cal_done 474 cycles after release (14.8 us). With trim_load high at reset release it holds trim_in, runs no search and leaves cal_done low. A stored code is valid only near the temperature at which it was found, since res_high_po moves the time constant by about 6% between -40 and 85 C.

## Repository

| Folder | Contents |
|---|---|
| cells | one block a file in hand-written SPICE, with robin_quad.spice as the top level and baseband.spice as the baseband in place |
| layout | the drawn mixer core and its picture |
| crossings | the configuration of the crossing corners for `make crossings` |
| rtl, mk | the calibration logic and its d_cosim build |
| benches | ngspice decks and the command benches (rx, blocker, cal, tb) |
| tools | the projection routine if_project.py, the crossing table, the extraction's finger merge and small helpers |
| tests | unit tests of the routines, logic benches |
| signoff | the sign-off configurations (receiver and drawn core), the copy of the locked limits and the list of open items |
| doc | design notes, the design review table |
