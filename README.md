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

RESULTS_TABLE

## Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. `signoff run` decides whether the design is signed off, and only its last line counts: SIGNOFF PASS is signed off, SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

```
make tb     # the whole receiver at transistor level for 700 ns (CORNER=tt TEMP=27 VDD=1.8 IF=10)
make test   # unit tests, logic tests, then signoff run on signoff/robin_quad.toml
```

`make tb CORNER=ss TEMP=-40 VDD=1.71 IF=10` runs the calibration at that corner, then the whole receiver with a 50 ohm port, a tone at LO + IF and the trim code held by the logic, and prints gain, sideband suppression, S11, power and the trim code. CORNER is the process (tt, ss or ff, with the passives of the matching corner of the configuration), VDD must lie in 1.71 to 1.89 V, TEMP in -40 to 85 C, and IF must be one of the 16 settings. `make cal CORNER=ff` runs the replica, comparator and logic through d_cosim and Verilator and prints the trim code, the time-constant error before and after calibration and the settling time. `make layout`, `make model` and `make sweep` are not built yet.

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
| q_outp, q_outn | out | differential Q baseband at VCM; i_out + j q_out rotates positively for a tone at LO + IF |
| vdd, vss | supply | 1.71 to 1.89 V |

cal_sar (`rtl/cal_sar.sv`) takes clk (32 MHz), rst_n, trim_load, trim_in[4:0] and cmp, and drives the replica, the strobe, trim[4:0] and cal_done. After reset release it waits 64 cycles, then runs five trials MSB first and raises cal_done 474 cycles after release (14.8 us). With trim_load high at reset release it holds trim_in, runs no search and leaves cal_done low. A stored code is valid only near the temperature at which it was found, since res_high_po moves the time constant by about 6% between -40 and 85 C.

## Repository

| Folder | Contents |
|---|---|
| cells | one block a file, hand-written SPICE; robin_quad.spice is the top level |
| rtl, mk | the calibration logic and its d_cosim build |
| benches | ngspice decks and the command benches (rx, blocker, cal, tb) |
| tools | the projection routine if_project.py and small helpers |
| tests | unit tests of the routines, logic benches |
| signoff | the sign-off configuration, the copy of the locked limits and the list of open items |
| doc | design notes, the design review table |
