# Design notes

These notes keep the decisions behind the first transistor-level cut of robin-quad, the failures met on the way with their causes and fixes, and what is still open. Every figure names its run. "sim" means `signoff sim signoff/robin_quad.toml BENCH --corner C` on the schematics. Block runs from the first design passes used scratch configurations with the same corners and are marked as such.

## Receiver

The first whole-receiver transient (tt, IF code 15, trim code 12 held, 700 ns, tone at LO + 10 MHz) put the wanted tone on +IF with 68 dB of suppression of the mirror, so the sign convention of the projection routine and the R_FI crossing agree. The Q amplifier's outputs are crossed at the pins (q_outp is the Q amplifier's outn), so that i_out + j q_out rotates positively for a tone above the LO. The projection routine forms z = I + jQ from the pins.

Top-level wiring, with x = (v0 - v2) - j(v1 - v3):

| Node | R_FR from | R_FI from |
|---|---|---|
| n0 | i_outp | q_outp |
| n1 | q_outn | i_outp |
| n2 | i_outn | q_outn |
| n3 | q_outp | i_outn |

The rx and blocker benches find the trim code in the calibration deck and then hold it in the receiver deck. In a mismatch sample the two decks draw their mismatch separately, so the replica's draw that set the code is not the one in the receiver deck. On silicon the node banks and the replica also mismatch independently, so the sample remains a fair one, but the replica inside the receiver deck plays no part in the result.

Waveforms of the final bench at tt (IF code 15, trim 12, a 420 ns run of the tb deck with the gates, nodes, rf_in and supply saved, outside signoff): the four gates are clean 25% pulses in order with short gaps, the nodes sit at 0.597 V with about 1 mV of baseband swing in four phases, rf_in stays at VCM with 15 mV dips at the switching edges, and the supply current swings from 5.6 to 11.1 mA at four times the LO rate around a mean of 7.1 mA.

Estimated wire loads sit on the nets between blocks in `cells/robin_quad.spice`: 300 fF on each node (star to four banks and an amplifier input), 150 fF on each amplifier output, 200 fF on each trim line and smaller loads elsewhere. The mixer core has none inside, since it will be drawn and extracted.

## Banks

All banks share two units, so that the replica tracks the nodes by count:

| Unit | Device | Value at tt |
|---|---|---|
| RU | res_high_po, w = 1.41, l = 45.6 | 10.78 kOhm |
| CU | cap_mim_m3_1, w = l = 21.4 | 0.929 pF |

- cl_bank: 304 CU fixed, bits of 10, 20, 40, 80 and 160 CU with bottom-plate NMOS switches (60 to 960 um, about 0.8 ohm on the MSB). With the amplifier's 14 CU of C_in the node spans 297 to 583 pF, 0.72 to 1.41 of the nominal 413 pF. Measured with a scratch .ac deck at tt (kit models, not through signoff): 284 pF at code 0 and 570 pF at code 31 without C_in.
- rfi_bank: 5 RU fixed plus bits of 1, 2, 4 and 8 RU, each bit's units on one NMOS switch of 16 um a unit on the amplifier side, under 1% of its branch at tt. 543 ohm with every bit on (539 ohm ideal), from an operating point in the same scratch deck.
- rfr_bank: 3.97 kOhm fixed plus bits of long units (143 kOhm each, 1, 2, 4 and 8 of them) that add conductance with the code. The slope absorbs B sin(phi) of the amplifier's lag, taken from the measured closed-loop phase at 10 MHz (6.4 deg at tt). The fixed part sets the node's real part, which trades S11 at ss_cold against image rejection at ff_hot (section S11 and image rejection).

## S11 and image rejection

The node's real part G_B spreads over the corners for three reasons that add up at ss_cold: the resistors are 14% high, the amplifier lags most (8.2 deg at 10 MHz against 5.1 deg at ff_hot, so B sin(phi) takes more damping away), and R_sw rises to 24 ohm. A lower fixed R_FR raises G_B at every corner, which helps S11 and widens the band, and so costs image rejection, most at ff_hot where G_B is highest. This is the main trade-off of the first cut, and both rows now hold with less than 1 dB to spare.

With the plan's R_FR (7.23 kOhm fixed) the first full run gave S11 = -6.8 dB at ss_cold. We then ran the rx bench (sim, nominal, IF code 15) for several fixed values. The first set used a 500 ns window and the bench whose rf_in floated in the operating point (see the failures below), the second the full 700 ns and the corrected bench:

| Fixed R_FR | bench | S11 ss_cold | S11 tt | S11 ff_hot | IR ss_cold | IR tt | IR ff_hot |
|---|---|---|---|---|---|---|---|
| 7.23 kOhm (l = 30.2) | 500 ns, first | -7.03 | | | 19.05 | | |
| 5.88 kOhm (l = 24.3) | 500 ns, first | -8.04 | | -13.46 | 18.46 | | 17.12 |
| 4.9 kOhm (l = 20) | 500 ns, first | -9.08 | -12.68 | -14.29 | 17.85 | 16.99 | 16.58 |
| 4.9 kOhm (l = 20) | 700 ns, corrected | -7.75 | -11.66 | -13.90 | 18.50 | 17.23 | 16.70 |
| 4.2 kOhm (l = 17) | 700 ns, corrected | -8.54 | | -14.59 | 17.89 | | 16.19 |
| 3.74 kOhm (l = 15) | 700 ns, corrected | -9.18 | | -15.04 | 17.39 | | 15.77 |

We took 3.97 kOhm (l = 16), between the last two, which leaves about 0.8 dB of S11 margin at ss_cold and about 1 dB of image-rejection margin at ff_hot. Three mismatch samples moved image rejection by up to 0.2 dB below nominal at a corner in the first full run. The ways to more margin are a lower R_sw (a wider switch, which costs LO power that the 14 mW row has little room for), less spread in the amplifier's lag, or an R_FR step that follows the trim code. None of them is built yet.

## LO path and switch quad

One lo_buffer channel is an input NAND2 of lo and nand_next, an inverter to the phase node, a two-high gating NAND2 of the phase and nand_prev that drives nand_out (the ring net to both neighbours), and three inverters to the switch gate. The gap is the fall delay of the next channel's gating NAND less the skew of the driver chain. The gating NAND alone gives about 55 ps at tt, so the chain is skewed the other way: the first inverter has a high threshold (n 2.4, p 4 um) and the second a weak pull-up (n 6, p 9 um). The first inverter's NMOS width is the gap trim, about 3 ps per 0.1 um. The last stage (n 12, p 40 um) makes 60 ps edges into about 120 fF at ss_cold.

The switches are nfet_01v8, W = 96 um (24 fingers), L = 0.15 um.

Bench lo (20 fF on each gate and ring net, 40 ps LO edges through 50 ohm, RF port through 50 ohm and 0.5 pF, 413 pF on each node), scratch configuration with the project's corners:

| Corner | LO | gap (ps) | pulse (ps) | edge (ps) | LO power (mW) | R_sw (ohm) |
|---|---|---|---|---|---|---|
| tt | 1.0 GHz | 21.1 | 228.9 | 53.2 | 4.37 | 17.1 |
| ss_cold | 1.0 GHz | 34.3 | 215.7 | 58.2 | 3.74 | 24.4 |
| ff_hot | 1.0 GHz | 15.4 | 234.6 | 53.0 | 5.07 | 14.1 |
| tt | 0.8 GHz | 20.6 | 291.9 | 53.2 | 3.51 | |
| ss_cold | 0.8 GHz | 32.2 | 280.3 | 58.3 | 3.03 | |
| ff_hot | 0.8 GHz | 15.3 | 297.2 | 53.0 | 4.06 | |

Two budgets of the plan are missed here, and we chose to keep them missed for now:
- R_sw is 17 ohm at tt against 8 to 12 ohm. This kit's nfet_01v8 gives about 1.64 kOhm um at the switch's bias, so 10 ohm needs about 164 um, and a chain sized for that drew 5.7 mW. With 17 ohm the receiver still meets s11 and conversion_gain at every corner, because R_FR is sized on the whole node, but the S11 margin at ss_cold is under 1 dB (section S11 and image rejection).
- The LO path takes 4.37 mW at tt against 3.5 mW. The switch gates alone take 0.31 mW a channel. The chip total stays under the 14 mW row (12.8 mW at tt).

The gap margin is thin at the corners: 0.4 ps at ff_hot and 0.7 ps at ss_cold. Mismatch and drawn wiring will part the four channels, which the identical channels of the bench do not show.

## Baseband amplifier and bias

bb_amp is a fully differential two-stage OTA with its capacitive gain network inside the cell: C_in = 14 CU from each input pin, C_f = 1 CU from each feedback pin, and about 3 MOhm of res_high_po across each C_f (corner near 57 kHz). In the top level fbp and fbn are wired to outp and outn. C_f, the DC resistor and the CMFB sense all sit on the feedback pins, so a probe between outp and fbp breaks every loop at once.

- First stage: pfet_01v8_lvt pair (W = 800, L = 0.5) folded into NMOS cascodes. A telescopic cascode does not fit between the 1.05 V tail and a first-stage output near 0.6 V. The fold sinks set the first-stage common mode through a 500 kOhm res_high_po sense with 0.1 pF across each resistor.
- Second stage: NMOS common source (nfet_01v8_lvt, L = 0.3) with PMOS sources. Both devices are AC-coupled from the first stage and biased from mirrors of ibias, and the PMOS side adds its gm (class AB), which raised the second-stage gain into the 480 ohm load of code 15 from 3.3 to about 6. The NMOS gates also take about a fifth of the first-stage output at DC, through 8 MOhm against the 2 MOhm mirror bias, which closes the differential DC loop.
- Miller compensation: 0.17 pF with about 4 kOhm in series. The amplifier is compensated for its noise gain of about 15, not for unity.
- CMFB: a five-transistor amplifier against vcm drives an NMOS sink on each output, carrying about a quarter of the output current. The sinks pull the outputs down from vdd whatever the input pair does.

bias_gen is an NMOS beta multiplier on a 3.7 kOhm res_high_po with a start-up that releases once the core gate reaches its working level. It sinks 40 uA for each amplifier at tt and makes vcm as one third of vdd.

Bench amp_loop runs both amplifiers in place (four cl_banks at trim code 12, both feedback banks, 240 ohm from each node to 0.6 V for 4(R_sw + R_A), the output loads) at codes 0 and 15, with Tian's probe between each output and its feedback pin. Sim with `--samples 5`, nominal and worst sample, run while the fixed R_FR was still 7.23 kOhm. With the final 3.97 kOhm the nominal sim gives pm_deg 57.4, 59.9 and 55.2, gain_error_pct 2.40, 2.17 and 2.90, and a lag of 6.54, 8.40 and 5.24 deg at tt, ss_cold and ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| closed-loop gain at 1 MHz, lowest | 13.68 / 13.66 | 13.71 / 13.68 | 13.61 / 13.60 |
| gain_error_pct | 2.27 / 2.42 | 2.06 / 2.26 | 2.75 / 2.85 |
| pm_deg | 55.8 / 51.8 | 58.3 / 52.9 | 53.7 / 50.8 |
| cmfb_pm_deg | 74.1 / 72.8 | 77.8 / 76.5 | 70.7 / 69.5 |
| phase lag at 10 MHz, code 15 (deg) | 6.38 / 7.09 | 8.19 / 9.24 | 5.11 / 5.57 |
| supply current an amplifier (mA) | 2.46 / 2.78 | 1.71 / 1.99 | 3.45 / 3.81 |
| tail_headroom_mv | 538 / 517 | 339 / 319 | 708 / 687 |

The lag at 10 MHz is 8.2 deg at ss_cold against the plan's 7 deg (closed-loop pole near 70 MHz against 85 MHz). The constant-gm reference gives 0.7 of the tt current there and the MIM Miller capacitor is 11.5% high, so the crossover falls by about 21%. Raising it costs code-0 phase margin at ff_hot, which has less than a degree to spare in the worst sample.

Start-up (bench startup, 1 us and 1 ms ramps, and a case that starts with both outputs and the OTA inputs at vdd) settles within 0.24 us at every corner. The OTA inputs then return through R_dc (C_in + C_f), about 42 us, and are still up to 0.38 V off vcm 30 us after the held case at ff_hot. settle_us does not cover this slow return.

## Calibration

The replica charges C_rep through R_rep from vdd for 65 cycles of the 32 MHz clock, then the StrongARM compares vrep with 12/19 of vdd. R_rep is 4.5 RU (two parallel strings of nine) and C_rep is 32 CU fixed plus bits of 1 to 16 CU, one tenth of the node bank in the same units. chg falls on the edge on which the strobe rises, so the comparator reads a held voltage. The vth divider is 19 units of two parallel RU with 32 CU on vth, which keeps the strobe's kickback common mode. The StrongARM input pair is 64 um by 2 um a side for offset, with inverter buffers into a NOR SR latch.

cal_sar waits 64 cycles, then runs five trials MSB first (16 cycles of discharge, 65 of charge, one strobe). A replica that crossed keeps its bit. cal_done rises 474 cycles after reset release. The reset code is 12, the tt result, so an untrimmed part sits at nominal.

Bench cal, scratch configuration with the project's corners plus the two far ends of the trim range:

| Corner | trim code | tau (us) | error after (%) | error untrimmed (%) | settle (us) |
|---|---|---|---|---|---|
| tt | 12 | 2.0046 | 0.23 | +0.23 | 14.79 |
| ss_cold | 4 | 2.0287 | 1.43 | +23.75 | 14.79 |
| ff_hot | 25 | 2.0303 | 1.51 | -21.48 | 14.79 |
| ss, low passives, -40 C | 29 | 2.0160 | 0.80 | -27.10 | 14.79 |
| ss, high passives, 85 C | 1 | 1.9770 | 1.15 | +31.45 | 14.79 |

With 5 mismatch samples a corner the worst error was 1.83% (ss, high passives, 85 C). Comparator offset from a scratch bisection deck, 20 samples a corner: sigma 0.92 mV at tt, 0.67 mV at ss_cold and 1.23 mV at ff_hot. That deck is not part of the project, so the offset figure has no row.

## Noise

Bench noise is an estimate from .noise on the linear equivalent. The switch quad is replaced by 4(R_A + R_sw) on each node, 200 ohm for the source and 40 ohm for the switch, so folding from the LO harmonics is left out. The noise figure is the whole output noise at 10 MHz over the part that the four source resistors give, found from a second run with those resistors noiseless. A lone res_high_po unit gave exactly its thermal noise in .noise (13.37 nV/rtHz for 10.78 kOhm at 27 C), so the kit's poly resistors do make noise there.

| Corner | NF estimate (dB) | output noise (nV/rtHz, I differential) |
|---|---|---|
| tt | 23.1 | 178 |
| ss_cold | 24.3 | 168 |
| ff_hot | 21.8 | 125 |

Sim noise at each corner, on commit 3f6130c. The plan expected about 13 dB at this power. We have not yet split the output noise by its sources, so the share of each amplifier's noise carried into the other path's node through R_FI (the plan's reading of the gap) is not measured.

## Simulation cost

The lock implies 34 whole-receiver transients a CI run, so each 700 ns transient must take at most 3.5 CPU minutes. The LO edges set the time step. We compared the settings twice, one thread a run.

First, one wanted-tone transient at tt (IF code 15, trim 12), on the bench whose rf_in still floated in the operating point and with the amplifier before its DC-path fix:

| Settings | Points | CPU (s) | gain (dB) | S11 (dB) | sideband (dB) | power (mW) |
|---|---|---|---|---|---|---|
| gear, reltol 5e-4, max step 3 ps (reference) | 269,786 | 256 | 28.841 | -9.894 | 66.66 | 12.850 |
| gear, reltol 1e-3, chgtol 1e-15, max step 10 ps | 301,060 | about 360 | 28.841 | -9.903 | 66.92 | 12.852 |
| gear, reltol 1e-3, max step 10 ps | 170,935 | 224 | 28.842 | -9.883 | 66.12 | 12.852 |
| trap, reltol 1e-3, max step 10 ps | 128,898 | 161 | 28.840 | -9.890 | 66.58 | 12.851 |
| trap, reltol 2e-3, max step 10 ps | 105,305 | 124 | 28.836 | -9.908 | 65.84 | 12.851 |

Tighter runs (gear or trap at reltol 2e-4 to 3e-4 with a 1 to 2 ps step ceiling) stopped with "Timestep too small" at an LO edge near 480 ns, so the gear run at reltol 5e-4 is the reference.

Then the whole rx bench at tt (wanted and image transients) on the final design and bench. The trap runs at reltol 1e-3 are from the CI rehearsal on commit 164c714, the others from sim with three runs sharing the machine:

| Settings | CPU a transient (s) | gain (dB) | image rejection (dB) | S11 (dB) | power (mW) |
|---|---|---|---|---|---|
| gear, reltol 5e-4, max step 3 ps (reference) | 275 and 302 | 26.660 | 16.480 | -12.967 | 12.821 |
| trap, reltol 1e-3, max step 10 ps | about 205 (8 runs sharing 8 cores) | 26.659 | 16.477 | -12.970 | 12.822 |
| trap, reltol 2e-3, max step 10 ps (used) | 146 and 150 | 26.657 | 16.490 | -12.977 | 12.821 |

At ss_cold the used setting gave 27.577 dB, 17.658 dB and -8.831 dB against 27.574, 17.652 and -8.834 at reltol 1e-3. The benches use trap at reltol 2e-3 with a 10 ps step ceiling, within 0.013 dB of the reference. The rx bench saves only the four outputs, the port and the supply current.

## Design failures

| Block | Failure | Cause | Fix |
|---|---|---|---|
| lo_buffer | channels 1 and 3 never fired | a NAND3 on the ring net was too slow, and the ring rose 150 to 220 ps after the phase fell | input NAND2 with nand_next, then a two-high gating NAND2 with a strong phase pull-up |
| lo_buffer | gap of 55 ps at tt and 64 ps at ss_cold | the gap equals the fall delay of the gating NAND with a balanced chain | skewed first and second inverters, gap 21 ps |
| lo_buffer | overlap of 31 ps at every corner | only the first inverter was skewed | trim the first inverter together with the second one's pull-up |
| bb_amp | closed-loop gain 0.93 | mult on the kit MIM scales only its mismatch term | separate unit instances, or m= with mult= |
| bb_amp | first-stage gain near 8 | pfet_01v8_lvt at L = 0.35 has an Early voltage near 1 V | longer input devices, then a folded first stage |
| bb_amp | telescopic cascode put the input pair in triode | tail near 1.05 V, first-stage output near 0.6 V | folded cascode |
| bb_amp | CMFB margin -44 deg | the first-stage common-mode loop rang near 20 MHz | 0.1 pF across each first-stage sense resistor |
| bb_amp | CMFB margin 36 deg at code 0 | CMFB zero too high for the 1.67 kOhm load of code 0 | 3.3 kOhm and 2.4 pF on the CMFB node |
| bb_amp | second-stage current 55% of the PMOS current at ss_cold | driver gate taken from the first stage, which follows the fold sinks | drivers AC-coupled and biased from a mirror |
| bb_amp | held outputs took 12.6 us to return | first-stage drift reached the drivers through the coupling capacitors with a 15% sink share | narrower drivers, sinks near 25% of the current |
| bb_amp | output common mode 0.37 V at ff_hot | the CMFB amplifier's W/L = 1 mirror lost its input range | mirror W = 8, L = 2 |
| bb_amp | receiver gain down 5 dB and amplifier gain 10 instead of 14 in mismatch samples | with both output devices AC-coupled the differential DC loop was open, so the output offset reached the OTA inputs through R_dc and pinned the first stage | a fifth of the first-stage output to the NMOS drivers at DC, with the Miller resistor raised to 4 kOhm and the first-stage sense to 500 kOhm for the margin and gain error this exposed |
| bias_gen | core resting near 1 uA after a 1 us ramp at ss_cold, read as settled | the start-up released too early and the measure compared only with the final value | weaker sense device, and the bench fails a final current under 10 uA |
| cal_sar | the d_cosim build wrote a file named `.so` | vlnggen names its output after the first `.v` argument | the make rule renames it and checks that it exists |
| cal_sar | never reset in d_cosim | Verilator sees no negedge on rst_n when it starts low | the bench's rst_n starts high and falls at 1 ns |
| strongarm | flipped at the strobe with vrep 19 mV above vth | trapezoidal ringing in the latch at 1 to 2 ns steps | gear integration at reltol 1e-4 in the calibration decks |
| cal_replica | vth dipped 9 mV at each strobe | 8 CU on a 47.7 kOhm divider | 32 CU on vth, divider units of two parallel RU |
| strongarm | offset sigma 2.5 mV | 16 um^2 input devices | 128 um^2 a side, sigma 0.67 to 1.23 mV |
| noise bench | no figure | each ngspice noise run opens a plot of its own, so the first result was lost | carry the first result in a variable |
| rx bench | S11 -6.8 dB at ss_cold | the node's real part falls at ss_cold with high resistors, the amplifier's larger lag and a higher R_sw | fixed R_FR from 7.23 to 3.97 kOhm (section S11 and image rejection) |
| rx bench | output common mode drifted from 0.546 to 0.626 V through the measurement window | every LO phase started low, so no switch conducted in the operating point, rf_in floated behind the 1 nF DC block, and the block recharged through the nodes for about 600 ns | phase 0 is centred on t = 0, so switch 0 conducts in the operating point. The common mode is then flat at 0.597 V from the start, and at tt gain moved from 27.63 to 27.43 dB and S11 from -12.3 to -11.7 dB |
| rx bench | two runs stopped with "time is not increasing" | wrdata printed 9 digits, and ngspice took steps finer than that near 700 ns | 15 digits, and the reader keeps the last row of a repeated printed time while still failing on time that goes backwards |

## Open

- The plan's budgets for R_sw and LO power are missed (section LO path and switch quad).
- The amplifier's lag at 10 MHz is 8.2 deg at ss_cold against 7 deg.
- The OTA inputs need about 150 us to return after a start with the outputs at vdd. No row covers it yet.
- The vth divider draws 17.6 uA at all times. It is not switched off after calibration.
- The comparator's input gate loads vrep by about 0.5% of tau at code 12, a load that the main nodes do not have.
- The comparator offset (sigma 0.67 to 1.23 mV) comes from a scratch deck with 20 samples a corner. The project has no offset bench or row yet.
- S11 at ss_cold and image rejection at ff_hot both hold with less than 1 dB to spare.
- The crossing corners of the plan (ss at 85 C, ff at 1.71 V, ff with high passives at 85 C, ss with low passives at -40 C, a 0.8 GHz LO on the receiver) were run only for the calibration path. They have not been run for the other blocks.
