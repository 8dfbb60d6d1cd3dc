# Design notes

These notes keep the decisions behind the transistor-level cuts of robin-quad, the failures met on the way with their causes and fixes, and what is still open. Every figure names its run. "sim" means `signoff sim signoff/robin_quad.toml BENCH --corner C` on the schematics, and "crossing" the same on `crossings/robin_quad_crossings.toml`, which adds the crossing corners. Block runs from the design passes used scratch configurations or scratch copies of a deck with the same corners and are marked as such. The second cut (lower common mode, larger node, centred trim range, re-sized LO buffer and amplifier couplings, core supply pin, drawn core) is described beside the first in each section.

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

Estimated wire loads sit on the nets between blocks: 300 fF on each node (star to four banks and an amplifier input) and 150 fF on each amplifier output in `cells/baseband.spice`, 200 fF on each trim line and smaller loads elsewhere in `cells/robin_quad.spice`. The mixer core has none, since the receiver benches simulate its extraction. The baseband in place (both amplifiers, the four cl_banks and the eight feedback banks) is one subcircuit, `cells/baseband.spice`, used by the top level and by the amp_loop, startup and noise benches. Its outputs and feedback nets are separate pins, so amp_loop can break the loops between them.

## Supply

The mixer core has its own supply pin, vdd_lo, so that the LO buffers' current at four times the LO rate (5.6 to 11.1 mA in the first cut) stays off the amplifiers' vdd. Each supply has 120 MIM units of 21.4 um as decoupling on chip, about 110 pF. The receiver benches feed vdd and vdd_lo each through 0.2 ohm and 1 nH (a bond wire) and vss through 0.05 ohm and 0.1 nH (the exposed pad with several down-bonds), so the rows are judged with the coupling simulated. The resonance of 1 nH with the decoupling sits near 0.48 GHz, below the LO. The power row adds both supplies.

vss takes the exposed pad's estimate rather than a bond wire, because the RF current returns through the node capacitors to vss, and 1 nH there (6 ohm at 1 GHz) would sit in series with the 50 ohm port.

A 150 ns run of the receiver deck at tt took the same CPU time with and without the package network (147 s against 155 s, run side by side). The on-chip ripple was not printed by a bench.

Waveforms of the receiver on the extracted core, outside signoff: the rx wanted deck at tt from the CI run of c60cf37, rerun for 600 ns with the gates, nodes, rf_in and both on-chip supplies saved, and a 6 ns part of it with the trim and calibration lines. From 300 ns on, the four gates are clean 25% pulses in order, the nodes sit at 0.449 V with 6.4 mV peak to peak at the LO rate, rf_in at 0.446 V with 48 mV peak to peak, both outputs' common mode at 0.448 V, and I and Q swing 46 mV peak to peak differential with Q a quarter period behind I. vdd ripples by 4.5 mV and vdd_lo by 5.7 mV peak to peak, against the hand estimate of about 2 mV; the board currents are 4.8 mA on vdd and 2.9 mA on vdd_lo.

At 1.5 to 2 ns, when the logic's reset loads the trim code (13, from 0 in the operating point), the on-chip rails, the nodes and the outputs all jump by about 0.2 V together and ring for about 3 ns: vdd 1.39 to 2.13 V, vdd_lo 1.40 to 2.14 V, n0 0.06 to 0.78 V, board currents -10 to 18 mA. They move together, so it is vss that moves. The likely path, not isolated by a run: the deck drives the trim lines from the d_cosim bridge, referenced to board ground with 0.1 ns edges, into the bank switch gates, and their charge returns through the 0.1 nH ground estimate. Everything settled within 0.01 V by 5 ns, 295 ns before the measurement window, so no row figure carried it. The receiver decks now drive the trim lines through buffers on the chip's rails, which removes the step (section Port).

### Damping sized on the rail

A third of each supply's 120 units (40) now sits behind about 9 ohm, and 80 sit straight on the rail. The third cut had half behind a res_generic_po of w = 16, l = 1, which the kit models as its sheet alone, 3.0 ohm. Drawn with a row of 47 licons and 44 mcons at each end, its contacts add 6.6 ohm at tt (the kit's rcp1 = 145.28 ohm a licon on poly and rcl1 = 9.3 ohm a mcon, 61.28 and 3.91 ohm at low resistors, 213.88 and 18.61 ohm at high), so it was really 9.6 ohm. The new resistor is res_generic_po w = 32, l = 4 (6.0 ohm of sheet), with a second piece of w = 32, l = 2.2 in series for its drawn contacts (94 licons and 89 mcons an end, 3.3 ohm at tt), 9.36 ohm in all. That piece follows the poly sheet's corner, not the contacts' own (8.6 against 7.0 ohm drawn at ff_hot, 10.2 against 11.0 ohm at ss_cold).

Above about 1/(w C) of the damped group, the rail at four times the LO is set by the undamped units alone, so the damped share trades the resonance's peak against the ripple. Scratch AC decks of the package network as the receiver decks have it (both supplies through 0.2 ohm and 1 nH, vss through 0.05 ohm and 0.1 nH, the contacts as the kit's mrcp1 and mrcl1), at tt, peak / impedance at 3.2 GHz / at 4 GHz in ohm:

| damped share | 3 ohm | 6 ohm | 10 ohm |
|---|---|---|---|
| none | 27.2 / 0.46 / 0.36 | | |
| 1/4 | 17.2 / 0.56 / 0.45 | 14.3 / 0.59 / 0.47 | 13.2 / 0.60 / 0.48 |
| 1/3 (kept, 9.4 ohm) | 14.3 / 0.63 / 0.51 | 11.8 / 0.67 / 0.54 | 11.5 / 0.68 / 0.54 |
| 1/2 (third cut, 3.0 ohm modelled, 9.6 drawn) | 10.2 / 0.83 / 0.68 | 8.6 / 0.90 / 0.72 | 9.8 / 0.92 / 0.73 |
| 2/3 | 7.3 / 1.20 / 0.99 | 7.0 / 1.35 / 1.08 | 9.5 / 1.40 / 1.10 |

With half damped the least peak falls near 6 ohm, as the review estimated, but the rail at 4 GHz stays near 0.7 ohm. A third damped keeps the peak near the third cut's (11.4 against 10.2 ohm) and takes the rail at 4 GHz from 0.68 to 0.54 ohm, and its peak stays within 4% of its least from 6 to 12 ohm, so the contacts' spread over the corners does little. At ff_hot and ss_cold the kept split gives 12.5 / 0.76 / 0.61 and 11.0 / 0.61 / 0.48 ohm.

The rx wanted deck at tt (trim 13, from sim rx on the tree of this cut before the input hold), rerun for 400 ns with ngspice outside signoff and the rails saved, read from 300 to 400 ns:

| Decoupling | vdd_lo - vss pp | at 4 x LO | vdd_lo pp | vss pp |
|---|---|---|---|---|
| half behind 3.0 ohm (third cut, as modelled) | 3.20 mV | 1.44 mV | 8.60 mV | 6.85 mV |
| half behind 9.6 ohm (third cut, as drawn) | 3.40 mV | 1.54 mV | 8.74 mV | 6.86 mV |
| a third behind 9.4 ohm (kept) | 2.53 mV | 1.15 mV | 8.18 mV | 6.95 mV |

The ripple at 4 x LO follows the rail's impedance at 4 GHz. vss against board ground rings at the exposed pad and does not change.

The lo bench once on the package (a scratch copy of benches/lo.sp whose vdd comes through the bond onto the kept decoupling, vss ideal, sim lo at ff_hot with the five locked samples at 0.8 and 1 GHz) gives a least gap of 15.55 ps (0.8 GHz, sample 2) against 15.62 ps with the ideal vdd on the same tree, a largest gap of 19.27 ps in both, a shortest pulse of 228.11 against 228.09 ps and a slowest edge of 44.17 against 43.98 ps. Sample by sample the package moves the gaps by -0.07 to 0 ps. The lo rows keep their ideal vdd.

## Port

The receiver benches drive rf_in from a 50 ohm source through the board's 1 nF DC block and a bond wire of 1 nH and 0.2 ohm, the same estimate as each supply pin's. Behind the bond, the pad and its ESD put 0.45 pF from rf_in to vss. The earlier benches had 0.5 pF from rf_in to board ground and no bond wire. The pad capacitance is estimated by hand at the pin's bias of 0.45 V:

| Part | Assumed | Capacitance |
|---|---|---|
| pad | 75 um square, full metal stack, met1 at 25.8 aF/um2 to substrate plus fringe | 0.16 pF |
| ESD diode to vss | n+ in pwell, 150 um2 and 320 um of edge (2 kV HBM), 0.45 V reverse | 0.18 pF |
| ESD diode to vdd | p+ in nwell, same size, 1.35 V reverse | 0.10 pF |
| total | | 0.44 pF, taken as 0.45 pF |

All of it sits on the chip's vss in the benches. vdd is decoupled to vss on chip, so at RF the diode to vdd acts the same way.

Seen from rf_in, the N-path is a parallel resonance centred near LO + IF. Below the centre it is inductive and above it capacitive. The shunt capacitance on rf_in (0.81 pF before this change, pad plus drawn core) is cancelled where the N-path's inductive susceptance equals w C. The passband runs at tt put that point, the notch of S11, about 1.5 MHz below LO + IF at every code (section S11 and image rejection). For a hand model we take the N-path admittance as Y = G_p + j (f - f_LO - IF)/k, with G_p and k fitted to the tt passband run at code 15 (S11 of -13.2 dB at LO + IF, -8 dB at 1.75 MHz above it): G_p = 14.4 mS (69 ohm) and k = 0.21 MHz/mS. With the same k, the -9.09 dB of the ss_cold CI run gives G_p = 10.4 mS (96 ohm). The model then places the notch 1.06 MHz below LO + IF, against about 1.5 MHz in the runs, whose tones are 0.5 MHz apart. So its offsets are rough, but the direction and size of each change are usable.

The bond wire in series with the chip cancels about half of the shunt susceptance near 1 GHz, so the notch moves toward LO + IF:

| Port (hand model, LO 1 GHz) | S11 at LO + IF tt | notch tt | below -8 dB tt | S11 at LO + IF ss_cold | below -8 dB ss_cold |
|---|---|---|---|---|---|
| no bond, 0.81 pF (before) | -13.2 dB | -1.06 MHz | -3.9 to +1.75 MHz | -9.09 dB | -2.75 to +0.62 MHz |
| 1 nH bond, 0.81 pF | -15.2 dB | -0.54 MHz | -3.4 to +2.3 MHz | -9.95 dB | -2.3 to +1.2 MHz |
| 1 nH bond, 0.76 pF (the benches now) | -15.4 dB | -0.48 MHz | -3.3 to +2.35 MHz | -10.0 dB | -2.2 to +1.3 MHz |
| the same with a 68 nH board shunt | -16.9 dB | -0.02 MHz | -2.85 to +2.8 MHz | -10.6 dB | -1.8 to +1.8 MHz |

The bond alone is worth about 0.9 dB at ss_cold and 2 dB at tt by hand. The 0.05 pF less of pad is worth under 0.1 dB. The rx runs with the port changes land 0.4 dB short of the estimate at tt and 0.3 dB short at ss_cold (table below). A board shunt inductor cancels the susceptance that remains behind the bond, so it centres the notch on LO + IF. About 68 nH does this at a 1 GHz LO. At 0.8 GHz the same part leaves the notch 0.2 MHz above LO + IF, since w C falls and 1/(w L) rises. It must sit on the 50 ohm side of the DC block, because rf_in carries VCM and a shunt to ground on the chip side would pull it to 0 V. It gains 1.5 dB at tt and 0.6 dB at ss_cold by hand, and it makes the -8 dB range symmetric about LO + IF. At ss_cold that range stays narrower than the 5 MHz channel (+-1.8 MHz against +-2.5 MHz), because the limit there is the N-path's real part (96 ohm), not the reactance. No bench simulates the shunt, and the passband runs of the third cut (section Passband) read S11 at each tone.

The trim lines t0 to t4 are driven by two-inverter buffers on the chip's vdd and vss (cells/trim_driver.spice, last stage 1/2 um), between the logic's bridge and the pins. They stand in for the logic's output drivers. Driven straight from the bridge against board ground with 0.1 ns edges, the banks' switch gates returned their charge through the exposed pad when the trim loaded. In the third cut half of each supply's decoupling sat behind 3 ohm (res_generic_po, w = 16, l = 1), about sqrt(L/C) of the bond and the decoupling, which takes the 0.48 GHz resonance from a Q of about 15 to about 4 by hand. It also raised the rail's impedance at four times the LO from 0.37 to 0.69 ohm, and the resistor's contacts were missing from it (section Supply, Damping sized on the rail). Scratch copies of the rx wanted deck at tt (trim 13) on dcdfc81 with the port changes, run with ngspice outside signoff, with the rails saved:

| Deck | vss when the trim loads (16.3 ns) | exposed pad current | vss beyond 10 mV | vdd_lo ripple after 300 ns | vdd_lo - vss ripple |
|---|---|---|---|---|---|
| before (bridge on the pins, undamped, no rf bond) | -0.386 to +0.332 V | -110 to +148 mA | 16.3 to 18.9 ns | 5.7 mV pp | 1.7 mV pp |
| damping only (60 ns) | -0.384 to +0.332 V | -109 to +148 mA | 16.3 to 18.9 ns | | |
| trim buffers only (60 ns) | no step, 15.7 mV pp of steady ripple | 6 to 11 mA | never | | |
| trim buffers and damping (60 ns) | no step, 15.7 mV pp of steady ripple | 6 to 10 mA | never | | |
| port changes (60 ns and 400 ns) | no step, 7.4 mV pp of steady ripple | 7 to 10 mA | never | 8.8 mV pp | 3.2 mV pp |

The bounce is gone, and the buffers alone remove it. The damping leaves it as it was, since the bounce rings at the exposed pad's inductance and not at the 0.48 GHz resonance. The buffers take 3 to 18 ns (10 to 90%) to load the large bits, well inside the 300 ns of settling. The steady ground ripple is larger without the bridge, because the bridge held the banks' gate capacitance to board ground (about 10 pF by hand, mostly overlap), and that had bypassed the exposed pad. Without it, vss rings at about 8 GHz. That matches the pad's 0.1 nH against the 4 pF of output loads to board ground (8.0 GHz). The rf bond and the pad on vss halve that ring again. The damping does not (60 ns runs). After 300 ns (400 ns runs), the ripple between vdd_lo and vss at four times the LO grows from 0.78 to 1.44 mV in amplitude, close to the 1.9 times of the damped rail's impedance. vss and vdd now carry 1.7 to 2 mV at 8 and 12 GHz, against 0.3 to 0.8 mV before. The gates of the extracted core in place are unchanged: gaps of 18.0 to 19.6 ps before and 18.2 to 19.6 ps after, and the shortest pulse is 230 ps in both (the 400 ns runs, 330 to 400 ns). The lo rows cannot see any of this. Their bench drives the schematic LO path from an ideal vdd, with no package and no decoupling.

sim rx with the port changes alone, on dcdfc81 before the third cut's banks, against the same tree without them (tt, nominal) and the CI run of e5dc2b6 (ss_cold):

| Corner | run | trim | gain (dB) | sideband (dB) | image rejection (dB) | S11 (dB) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | before, sim | 13 | 27.148 | 66.086 | 18.027 | -13.175 | 13.761 |
| tt | port changes | 13 | 27.160 | 65.647 | 18.413 / 17.829 to 18.587 | -14.978 / -16.822 to -14.687 | 13.762 |
| ss_cold | before, CI of e5dc2b6 | 5 | 28.474 | 58.537 | 19.27 | -9.087 | |
| ss_cold | port changes | 5 | 28.521 | 58.772 | 19.680 / 18.559 to 20.059 | -9.736 / -11.820 to -9.143 | 10.088 |

Each cell gives the nominal figure, then the range of the three locked mismatch samples. The sample ranges do not compare one for one with earlier runs. The trim buffers, the split decoupling and its resistors add devices, so each sample draws differently. S11 gains 1.8 dB at tt and 0.65 dB at ss_cold, where it now meets the -9.5 dB target in the nominal run. One ss_cold sample misses that target (-9.143 dB), while all meet the -8 dB row. Image rejection gains 0.4 dB at both corners. Gain and power move by less than 0.05 dB and 0.01 mW. Sideband suppression falls by 0.44 dB at tt and rises by 0.24 dB at ss_cold. ff_hot was not run. All eight transients ran on KLU, whereas the tt wanted deck before this change needed Sparse. The calibration decks are unchanged, since the cal bench's replica sits on an ideal supply with the bridge on its trim lines, so the cal rows keep their figures (same trim code and done time at tt).

## Banks

All banks share two units, so that the replica tracks the nodes by count. The second cut scales the node capacitance and the R_FI conductance both by k = 1.19, which holds the IF and narrows the band by 1/k, so both units changed size and every count stays a count:

| Unit | Device | Value at tt | first cut |
|---|---|---|---|
| RU (R_FI, replica, R_FR bits) | res_high_po, w = 1.41, l = 38 | 9.03 kOhm | l = 45.6, 10.78 kOhm |
| CU (cl_bank, replica) | cap_mim_m3_1, w = l = 23.3 | 1.100 pF | w = l = 21.4, 0.929 pF |
| C_in, C_f | cap_mim_m3_1, w = l = 21.4, 14 and 1 units | 0.929 pF | same |

- cl_bank: 289 CU fixed, bits of 11, 22, 44, 88 and 176 CU with bottom-plate NMOS switches of 6 um a unit (0.72 ohm on the MSB). With the amplifier's C_in and the wire load the node spans 332 to 707 pF, 0.68 to 1.45 of the 487 pF nominal, in steps of 12.1 pF (2.49%). In the first cut it was 304 CU with bits of 10 to 160 CU, 0.72 to 1.41 of 413 pF.
- rfi_bank: 4.5 RU fixed (four units and two in series) plus bits of 1, 2, 4 and 8 RU, each bit's units on one NMOS switch of 16 um a unit on the amplifier side (72 ohm against a 9.03 kOhm unit at vdd/4, 0.8%). Each unit has a 0.29 pF MIM capacitor (w = l = 11.8 um) across it as a phase lead (section Model, third cut; 0.23 pF until the amplifier was drawn, section Baseband amplifier layout, Model on the drawn amplifier), and units that share both nodes share one MIM instance with m and mult at their count. Until the third cut the fixed part was 5 RU and there was no lead.
- rfr_bank: a base of l = 47.5 plus bits of long units (129 kOhm, l = 553) switched by the inverted IF code, so that G_FR falls as the code rises (third cut, section Model), and a trim share of 3.3 uS an LSB switched by the trim code (fourth cut), together 7.7 kOhm at code 15 and trim 13. The four code inverters sit once in the baseband for all four banks (the third cut had a set in each bank). In the second cut the bank was 4.2 kOhm fixed plus 120 kOhm units switched by the code itself, re-solved from (1 + A) G_FR = G_B - G_FI + B sin(phi) with G_FI and B both scaled by k, and the first cut had 3.97 kOhm and 143 kOhm units.

R_rep is 5 RU where the exact ratio would be 4.94 RU, so the IF sat about 1.2% high at every code. In the third cut the half unit of rfi_bank's fixed part moves every code down by 0.25 MHz, which takes this and the port's offset out together (section Model).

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

### Second cut

Targets: S11 of -9.5 dB or lower and image rejection of 16 dB or higher, with the three locked mismatch samples, at every corner and crossing, within the 14 mW power row. The levers were taken in the expected order: the lower common mode, then the node scaling with R_FR re-solved. The fixed R_FR goes from 3.97 kOhm (l = 16) to 4.2 kOhm (l = 17), and the code bits' unit from 143 kOhm to 120 kOhm (l = 518, the first cut's conductance times k), following (1 + A) G_FR = G_B - G_FI + B sin(phi) with G_FI and B both scaled by k. The trim-driven R_FR step at high codes was not built: both targets hold with more than 1 dB to spare without it.

Attempt 1 has the scaled node and R_FR above, with the S2 amplifier (rx, corners by sim, crossings on the crossings file, both through the patience configuration):

| Corner | trim | gain (dB) | image rejection (dB) | S11 (dB) | power (mW) |
|---|---|---|---|---|---|
| tt | 13 | 27.456 | 17.786 | -15.219 | 13.271 |
| ss_cold | 5 | 28.891 | 18.761 | -11.189 | 9.663 |
| ff_hot | 24 | 26.165 | 17.290 | -17.188 | 18.170 |
| ss_hot_high | 3 | 28.490 | 18.424 | -10.618 | 12.113 |
| ff_lowv_hot_low | 24 | 26.163 | 17.764 | -16.264 | 15.353 |
| ss_cold_low | 28 | 25.575 | 17.951 | -16.687 | 12.278 |
| ff_hot_high | 3 | 28.934 | 17.652 | -12.818 | 14.191 |

The final design has the same node with the final amplifier (first cut's first stage, larger couplings, C_in/C_f = 14.22):

| Corner | trim | gain (dB) | sideband (dB) | image rejection (dB) | S11 (dB) | power (mW) |
|---|---|---|---|---|---|---|
| tt | 13 | 27.487 | 72.415 | 17.772 | -16.060 | 13.251 |
| ss_cold | 5 | 28.920 | 67.191 | 18.744 | -11.647 | 9.608 |
| ff_hot | 24 | 26.158 | 73.778 | 17.282 | -18.196 | 18.217 |
| ss_hot_high | 3 | 28.498 | 68.970 | 18.385 | -11.010 | 12.105 |
| ff_lowv_hot_low | 24 | 26.142 | 72.197 | 17.706 | -17.120 | 15.396 |
| ss_cold_low | 28 | 25.627 | 70.623 | 17.967 | -17.505 | 12.119 |
| ff_hot_high | 3 | 28.899 | 71.377 | 17.573 | -13.633 | 14.311 |

Power is a row at tt only (13.251 mW against 14). The mixer core files changed between these runs (another owner's LO buffer re-size), which is the likely cause of the 0.8 to 1 dB S11 moves at tt and ff_hot between the two tables.

### On the extracted core

The drawn core puts 82.3 fF on rf_in (section Mixer core layout) and loads the gate nets, and the receiver benches also gained the package network and decoupling of section Supply. Each cell gives the nominal figure, then the range of the three locked mismatch samples:

| Corner | run | trim | gain (dB) | image rejection (dB) | S11 (dB) | power (mW) |
|---|---|---|---|---|---|---|
| tt | schematic core (table above) | 13 | 27.487 | 17.772 | -16.060 | 13.251 |
| tt | extracted, CI rehearsal of 16b6844 | 13 | 27.27 | 18.14 / 17.85 to 18.09 | -12.98 | 14.198 |
| tt | extracted, sim of this change | 13 | 27.153 | 18.016 / 17.761 to 17.963 | -13.197 / -13.511 to -13.361 | 13.761 |
| ss_cold | schematic core | 5 | 28.920 | 18.744 | -11.647 | 9.608 |
| ss_cold | extracted, CI rehearsal of 16b6844 | 5 | 28.58 | 19.39 / from 18.92 | -8.975 / -9.78 to -9.18 | |
| ss_cold | extracted, sim of this change | 5 | 28.468 | 19.275 / 18.803 to 19.121 | -9.148 / -9.937 to -9.313 | 10.089 |
| ff_hot | schematic core | 24 | 26.158 | 17.282 | -18.196 | 18.217 |
| ff_hot | extracted, CI rehearsal of 16b6844 | 24 | 25.97 | 17.57 / from 17.42 | -16.14 | 19.3 |
| ff_hot | extracted, sim of this change | 24 | 25.840 | 17.433 / 17.286 to 17.425 | -16.183 / -16.309 to -15.966 | 18.662 |

"This change" is the bb_amp change of section Baseband amplifier (PMOS sources and the resistor across C_f) with the 600 ns run of section Simulation cost. The extraction costs S11 about 3 dB at tt and 2.5 dB at ss_cold, and leaves image rejection within 0.4 dB. Image rejection holds its 16 dB target everywhere; S11 misses its -9.5 dB target at ss_cold by 0.35 dB in the nominal run, while every sample meets it. A lower fixed R_FR would buy S11 at the cost of image rejection at ff_hot and of bandwidth (section Passband), which is why it was not taken after the extraction: 3.74 kOhm against 4.2 kOhm gave 0.64 dB of S11 at ss_cold and cost 0.42 dB of image rejection at ff_hot in the first cut's sweep above.

Image rejection with 20 mismatch samples at ff_hot, its worst corner (`signoff sim signoff/robin_quad.toml rx --corner ff_hot --samples 20`, extracted core, this change, outside CI): 17.167 to 17.746 dB, mean 17.42 dB, sd 0.157 dB, trim code 24 or 25. The worst sample sits 2.2 dB above the 15 dB row and 1.2 dB above the 16 dB target. The locked three samples a corner in CI stay as they are.

### S11 across the band

The passband runs at tt print S11 at each of their tones (sim passband at codes 0, 7 and 15, with the release synchroniser uncommitted; `doc/s11_tt.png`). At every code the match is best about 1.5 MHz below LO + IF, so LO + IF sits on the upper flank of the notch (-13.18 dB at code 15, -14.38 dB at code 7), and S11 rises above -8 dB from 1.5 to 2 MHz above LO + IF. Centring the notch on LO + IF is a lever for the -9.5 dB target at ss_cold that was not tried.

## LO path and switch quad

One lo_buffer channel is an input NAND2 of lo and nand_next, an inverter to the phase node, a two-high gating NAND2 of the phase and nand_prev that drives nand_out (the ring net to both neighbours), and three inverters to the switch gate. The gap is the gating NAND's fall in the next channel plus the rise path of its chain (stage-1 rise, stage-2 fall, stage-3 rise) less the fall path of this channel's chain, all counted from the ring net's rise. Each path is 130 to 190 ps long, so the 15 to 35 ps window is a small difference of two long delays. PMOS-driven transitions slow by 1.5 to 1.8 times from ff_hot to ss_cold and NMOS-driven ones by 1.15 to 1.3 times, and the rise path holds one PMOS transition more than the fall path, so the first cut's gap spread 2.2 to 1 over the corners.

The second cut keeps the topology and re-sizes for the least spread with the edge at ss, 85 C under 60 ps: a stronger stage-1 pull-up, a stage-2 pull-up that stays weak against its pull-down, and a larger last stage. The first inverter's NMOS stays the gap trim (+0.1 um moves the gap by +2.0 ps at ff_hot, +2.7 ps at ss_cold and +3.1 ps at ss, 85 C).

| Device | W (um) | nf | first cut |
|---|---|---|---|
| enable_na, enable_nb, enable_pa | 1 | 1 | same |
| enable_pb, gate_pa | 0.42 | 1 | same |
| phase_n / phase_p | 1.5 / 3.5 | 1 | same |
| gate_na, gate_nb | 4.95 | 1 | 5 |
| gate_pb | 6 | 2 | same |
| drive1_n (gap trim) | 2.185 | 1 | 2.4 |
| drive1_p | 6 | 1 | 4 |
| drive2_n | 6.3 | 2 | 6 |
| drive2_p | 12.45 | 3 | 9 |
| drive3_n | 16.5 | 3 | 12 |
| drive3_p | 47.5 | 10 | 40 |
| switch | 96 | 24 | same, L = 0.15 |

All lengths are 0.15 um. The kit's model depends on the finger width, so nf is part of the size (drive2_p with nf = 2 in place of 3 moved the gap by 4.6 ps). Junction areas follow the shared-diffusion rule of the kit's symbols, int((nf+1)/2) drain and int((nf+2)/2) source regions of W/nf by 0.29 um. The switch has rf on its 12 inner drains (ad 13.92 against 27.84 um² before).

With the common mode at vdd/4 and the shared junctions the first cut's sizes gave 14.12 ps at ff_hot, under the 15 ps row, and a 65.9 ps edge at ss, 85 C. Attempts (1 GHz, gap at ff_hot / ss_cold / ss 85 C, scratch runs of the lo deck):

| Attempt | gap (ps) | edge ss, 85 C (ps) | LO power (mW) |
|---|---|---|---|
| first cut, 0.6 V, per-finger junctions | 15.4 / 34.3 / 34.07 | 65.9 | 4.37 tt |
| first cut, vdd/4, shared junctions | 14.12 / 31.04 / 30.47 | 65.1 | 4.31 tt |
| linear step on eight widths | 16.23 / 29.21 / 29.49 | 71.5 | 4.98 ff_hot |
| weak stage-2 pull-up | 7.69 / 6.85 / 14.18 | 65.5 | 5.04 ff_hot |
| skew in stage 1 | 18.41 / 34.10 / 38.73 | 62.1 | 5.08 ff_hot |
| search over six widths, drive1_n 2.2 | 18.01 / 28.64 / 29.70 | 56.6 | 4.73 tt |
| second cut, drive1_n 2.185 | 17.69 / 28.22 / 29.23 | 56.6 | 4.73 tt |

The weak stage-2 pull-up nearly removes the spread, but its slow rise makes the edge too slow at ss, 85 C, and every way of raising its gap brought the spread back.

Bench lo (sim lo at each corner and both LO frequencies, 5 mismatch samples a row as CI runs them). Each cell gives the nominal figure and then the worst sample:

| Corner | LO | gap min (ps) | gap max (ps) | pulse (ps) | edge (ps) | LO power (mW) |
|---|---|---|---|---|---|---|
| tt | 0.8 GHz | 19.79 / 17.09 | 19.79 / 21.98 | 292.7 / 287.2 | 47.2 / 47.3 | 3.79 |
| tt | 1 GHz | 20.03 / 17.31 | 20.03 / 22.23 | 230.0 / 224.4 | 47.2 / 47.4 | 4.73 |
| ss_cold | 0.8 GHz | 27.93 / 23.75 | 27.94 / 31.32 | 284.6 / 276.8 | 53.5 / 53.8 | 3.28 |
| ss_cold | 1 GHz | 28.22 / 24.25 | 28.22 / 31.92 | 221.8 / 213.8 | 53.4 / 53.6 | 4.07 |
| ff_hot | 0.8 GHz | 17.65 / 15.62 | 17.65 / 19.23 | 294.9 / 290.6 | 43.9 / 44.0 | 4.40 |
| ff_hot | 1 GHz | 17.69 / 15.65 | 17.69 / 19.27 | 232.3 / 228.1 | 43.8 / 44.0 | 5.50 |
| ss, 85 C | 0.8 GHz | 27.82 / 24.08 | 27.82 / 30.83 | 284.7 / 276.9 | 56.9 / 57.1 | 3.42 |
| ss, 85 C | 1 GHz | 29.23 / 25.53 | 29.23 / 32.75 | 220.8 / 212.6 | 56.6 / 56.8 | 4.23 |

The ss, 85 C case is kept as the rows lo_edge_hot and lo_gap_max_hot (corner ss_cold at 85 C). Its least gap is 24.08 ps, so the gap minimum has no row there. At ff, 1.71 V, 85 C the gap is 22.4 to 22.6 ps and the edge 47.9 ps.

Ten samples at the window's two ends (sim lo --samples 10; each sample's figure is the worst of its four channels):

| Corner | LO | gap min mean, sd, worst (ps) | gap max mean, sd, worst (ps) | margin |
|---|---|---|---|---|
| ff_hot | 0.8 GHz | 16.43, 0.50, 15.62 | 18.32, 0.62, 19.23 | 2.9 sd to 15 ps |
| ff_hot | 1 GHz | 16.47, 0.50, 15.65 | 18.36, 0.62, 19.27 | 2.9 sd to 15 ps |
| ss_cold | 1 GHz | 25.62, 1.15, 23.75 | 29.91, 1.28, 31.92 | 4.0 sd to 35 ps |
| ss, 85 C | 1 GHz | 26.73, 1.10, 24.90 | 30.83, 1.37, 32.75 | 3.0 sd to 35 ps |

drive1_n at 2.2 um gave 3.6 sd at ff_hot and 2.7 sd at ss, 85 C, so 2.185 um balances the two ends at about 2.9 sd. The 3 sd aim is missed by a little on the schematic, and more on the extraction (section Mixer core layout). Sizing has reached its limit here, since the gap stays a difference of two chain delays. A skewed last stage (slow rise, fast fall), which makes the gap one delay, is the next step and changes the drawn core.

R_sw from bench switch at vdd/4: 12.55 ohm at tt, 13.44 ohm at ss_cold and 11.79 ohm at ff_hot (17.1, 24.4 and 14.1 ohm at 0.6 V). LO power is 4.73 mW at tt and 1 GHz, 0.36 mW over the first cut and 1.23 mW over the plan's 3.5 mW, which buys the edge at ss, 85 C and the centring.

## Mixer core layout

`layout/mixer_core.py` draws the core with klayout.db from the kit's layers, with the device sizes in a table at its top. One channel (LO buffer, switch and the gate wire between them) is drawn once and placed four times as mirror images, so the four gate wires are equal by construction. The switches sit at the centre, each 24 fingers of 4 um with a dummy finger at each end and rf on the inner drains. The rf straps meet on a met2 bar at the centre, where rf is labelled. Each buffer is an NMOS row on a vss rail with a p-tap strip, a PMOS row in an n-well under a vdd rail, and five met2 lanes between them. The ring nets run as met3 stubs to four met4 spines at the centre, 2 um apart, which loads them within 0.44 fF of each other. A p-tap ring on li and met1 surrounds the core as vss.

![Mixer core layout](mixer_core_layout.png)

The dummy fingers have their gate tied to the outer diffusion, so gate, source and drain all sit on the node and LVS drops them as shorted. With the gates on vss LVS kept them and failed the device count. The core is 45.15 x 50.15 um (mixer_core.area_um2 = 2264.3).

`make layout` writes build/gds/mixer_core.gds and runs `signoff run signoff/mixer_core.toml` (kind analog): Magic's full DRC and the kit's KLayout deck, netgen LVS, capacitance-only extraction and the row core_gap on the core alone. The planted fault lo_wire_crossed takes channel 1's nand_prev from ring2 instead of ring0 in a patched copy of the script, and LVS fails on it. Signoff run of mixer_core.toml on commit be2534a (clean clone under `.ci/run`): SIGNOFF PASS, with DRC clean, LVS matched, the fault caught and core_gap 15.87 ps at ff_hot and 0.8 GHz.

Extraction of the drawn core (signoff extract, capacitance only, 315 capacitors), each net's capacitance summed over its capacitors to every other net:

| Net | fF |
|---|---|
| rf | 82.3 (18.2 to each node, 1.8 to each gate, 1.5 to vss) |
| g0 to g3 | 23.2 each |
| ring0 to ring3 | 17.3 to 17.8 |
| n0 to n3 | 23.8 each |

The lo bench's estimates were 20 fF on each gate and ring net. Most of rf's capacitance is the coupling of the switch's interleaved drain and source lines to the nodes. A scratch layout with 0.40 um in place of 0.30 um between the switch gates gave 16.6 fF a node for 33% more junction area, so 0.30 um stays.

Gap, pulse and edge on the extracted core (bench core, no mismatch):

| Corner | LO | gap min / max (ps) | pulse (ps) | edge (ps) |
|---|---|---|---|---|
| ff_hot | 0.8 GHz | 15.87 / 17.08 | 295.2 | 46.3 |
| ff_hot | 1 GHz | 16.00 / 17.19 | 232.6 | 46.3 |
| ss_cold | 0.8 GHz | 25.27 / 26.38 | 285.6 | 55.1 |
| ss_cold | 1 GHz | 27.46 / 28.55 | 220.7 | 55.0 |
| ss, 85 C | 1 GHz | 29.67 / 31.15 | 218.0 | 58.9 |

The extracted gaps span 15.9 to 31.2 ps, 3.7 ps wider than on the schematic, and the ring nets, which are not mirrored, part the channels by about 1.2 ps. With the sample spreads of the schematic this leaves less than 2 sd at ff_hot, and the core row runs no mismatch sample. A first draft with heavier ring wiring (21 fF a ring net) met the gap at ff_hot with 16.2 ps but missed pulse, largest gap and edge at ss_cold (198.7, 50.8 and 60.9 ps), so the layout has no spare load to trade.

The receiver benches simulate this extraction. Magic writes each finger as its own device (228 in all), which cost 22% more CPU in a 100 ns receiver run (73 s against 60 s on the schematic, the three decks run side by side). `tools/lean_netlist.py` merges the parallel fingers of each device back into one multi-finger device with the summed junctions and drops the shorted dummies (68 devices, every capacitor kept). The same run on the merged netlist took 61 s. The models configuration points its extracted key at that netlist (`make layout-extract`).

## Baseband amplifier layout

`layout/bb_amp.py` draws bb_amp with klayout.db as four regions stacked with a routing channel between each pair, and writes one flat cell. Each region is a short script of its own that draws one flat cell with met2 port pads on the edge that faces its channel and no met3, so the top's wires pass over it. The a side (ga, fbp, d1, gdn, pgn, za, outn) is the left half of every region and the b side its mirror image.

| Region | Script | Size (um) | Holds | Matching |
|---|---|---|---|---|
| capacitors | layout/bb_amp_caps.py | 312.6 x 99.4 | every MIM | on each side one ga plate with a 4 x 4 array of 21.4 um units: 14 C_in, the C_f unit in the bottom row among them, and the 10 um fifteenth part in one slot; C_ab (3 units) and C_drv (2 units) in columns with their tops joined, the Miller capacitor above C_drv and a C_cmc unit above C_ab; at the centre the C_cm pair on one cm1 plate between the two C_s pieces |
| output | layout/bb_amp_output.py | 86.90 x 26.85 | output stages, CMFB amplifier, nbias | the n side drawn once and mirrored; the CMFB pair as dummy, s s, r r r r, s s, dummy in its own n-well tied to cmt; the CMFB diode and mirror as A B, nbias diode, B A |
| input | layout/bb_amp_input.py | 137.17 x 29.40 | input pair, tail, fold sinks and cascodes, top sources, bias, hold switches | the pair as 160 fingers of 10 um in units of two, ABBA x 20, both centroids on the centre line, two dummies on tail at each end, its own n-well with a tail n-tap ring inside a vss p-tap ring; the sinks interleaved abba in one NMOS row with the cascodes mirrored at its ends; the top sources in two mirrored PMOS rows beside the tail fingers |
| resistors | layout/bb_amp_res.py | 265.16 x 70.10 | every res_high_po | 115 units of 0.35 x 250 um (108 and 7 dummies on vss) at a 0.56 um pitch under one rpm, each pair's units interleaved a b b a in its own group (R_f, R_dc, the mirror bias, class AB, the first-stage sense), the chains snaking so that both ends sit at one side; a short row with R_z, R_s, R_cmc, R_s, R_z mirrored |

The channels carry met2 lanes, one a net with the a and b partners on one lane, and met3 stubs from each pad to its lane. The inputs and the supplies have met3 spines at the block's edges. Every other net has its spine at the free x nearest the middle of its ports, over the transistor and resistor regions, with the b net's spine at the mirror of its partner's and 2 um between spines. In every channel ga and gb have only their input and a quiet net (cm1) beside them. The pins are labelled on met3 at the bottom edge, which the banks will meet: inp, vss and vdd at the left corner, inn at the right, and fbp, outn, vcm, ibias, hold, outp and fbn near the centre.

![Baseband amplifier layout](bb_amp_layout.png)

The amplifier is 330.0 x 281.95 um (bb_amp.area_um2 = 93043.5), 41 times the mixer core. The capacitor and resistor regions take 53% of it, the transistor regions 7%, and the channels and spines the rest. `make layout` draws both blocks and runs `signoff run signoff/bb_amp.toml` (kind analog): Magic's full DRC and the kit's KLayout deck, netgen LVS, capacitance-only extraction (bb_amp.wiring_fF = 4407.4), the row amp_alone_pm on the amplifier alone and the planted slip cf_bridged, a patch that gives each C_f unit the vertical bridge of the C_in units beside it, so that fbp joins inp, and which LVS catches. SIGNOFF PASS on b13c21f (working tree).

### Extraction

Capacitance of the key nets, summed over the capacitors of `build/extracted/bb_amp.spice` on b13c21f (714 capacitors):

| Net | a side (fF) | b side (fF) | Of which |
|---|---|---|---|
| ga, gb | 892.3 | 909.5 | 592.5 to the input, 46.7 to fbp (with C_f's own 4.4%), 144.3 to vss |
| inp, inn | 631.6 | 631.6 | |
| d1, d2 | 322.3 | 321.4 | 130.6 to pgn and 93.3 to gdn beside C_ab and C_drv |
| fa, fb | 219.7 | 225.3 | the pair's drain strips beside its sources |
| gdn, gdp | 157.2 | 157.3 | |
| pgn, pgp | 212.8 | 213.1 | |
| outn, outp | 111.7 | 112.9 | |
| fbp, fbn | 106.5 | 106.4 | |
| za, zb | 45.7 | 45.7 | |
| tail | 496.2 | | the pair's sources beside its drains and the ring |
| cms, cmfb, cmz | 42.4, 44.0, 163.0 | | |

Magic puts about 4.5% of a MIM unit beside it as a capacitor between its plates: 9.48 fF beside 200 fF for a 10 um unit drawn by Magic's own generator (signoff extract on a scratch cell). Whether the kit's MIM model, which has its own perimeter term, already holds that share was not settled. C_in and C_f carry it alike, so the closed-loop gain barely moves.

The receiver benches simulate `build/extracted/bb_amp_lean.spice` (make layout-extract). Besides merging parallel fingers, tools/lean_netlist.py names each merged MOS after the schematic device with the same terminals, so that probes such as amp_loop's tail headroom reach it, merges MIM units on the same two nets into one instance with m and mult (as the schematic writes them), and joins resistor units in series into pieces of at most 1000 um, with the capacitors of the nodes inside a piece split between its ends. The kit's res_high_po puts half of an instance's poly capacitance at each end: merged into whole resistors, R_dc's 8000 um put half of its poly on d1, and the loop margin at ff_hot fell from 54.97 to 52.26 deg and the gain error rose from 1.05 to 1.90%; pieces of 1000 um, the schematic's R_dc legs, give 54.01 deg and 1.00%. Magic gives a shorted dummy finger the whole diffusion of its net, which the other fingers already carry (a tail dummy had as = 279 um^2), so the dummies are dropped with their junctions. rx at tt took 849 CPU s for its two transients with every unit kept (inside a whole signoff run, eight runs at once), 653 s with whole resistors (alone) and 726 s with pieces (beside one amp_loop run); the loads differ, so these are not a measured saving.

### Amplifier alone

Bench amp_alone (signoff/bb_amp.toml) holds bb_amp alone: 40 uA into ibias and vcm at vdd/4, the bias generator's values at tt, 60 ohm from each input to a source at vdd/4, and at each feedback pin 480 ohm to vdd/4 (the banks at code 15) and 4 pF (the R_FI leads at a corner), with Tian's probe between each output and its feedback pin.

| Figure | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pm_deg | schematic | 86.04 | 90.02 | 81.44 |
| | first wiring | 84.66 | 87.77 | 81.00 |
| | as drawn | 84.03 | 87.54 | 80.15 |
| cmfb_pm_deg | schematic | 89.84 | 94.32 | 87.06 |
| | first wiring | 69.41 | 78.24 | 62.94 |
| | as drawn | 84.57 | 88.19 | 83.03 |
| closed-loop gain at 1 MHz | schematic | 13.929 | 14.001 | 13.833 |
| | first wiring | 13.685 | 13.815 | 13.523 |
| | as drawn | 14.059 | 14.149 | 13.941 |

Schematic: `signoff sim signoff/bb_amp.toml amp_alone --schematic` on feeae10's parent; first wiring: `signoff run signoff/bb_amp.toml` on a working tree before feeae10, every unit kept; as drawn: the same on b13c21f. The first wiring ran every spine at the block's edges with the a side's nets in one order beside each other, so fbp ran beside ga in every channel and zone: fbp to ga was 68.2 fF, 28 fF of it wiring, and the common nets ran out to the left edge and back (cms 91.4 fF). The gain as drawn is 0.9% above the schematic's, while the plates' ratio, with the extracted capacitance, is 0.5% below it; the difference was not traced.

### In place, before and after

amp_loop on the receiver's baseband, before on the schematic (CI of 92d56d8, and `signoff sim crossings/robin_quad_crossings.toml amp_loop --samples 5` on c5b4f86 for the sampled cases), after on the drawn amplifier (the same commands on b13c21f), and with the 0.29 pF R_FI lead and the 0.24 pF Miller capacitor of section Model on the drawn amplifier (the same commands on the cells of 046821f, make layout-extract; CI of 046821f for the rows):

| Figure | before | after | lead 0.29 pF, Miller 0.24 pF |
|---|---|---|---|
| pm_deg, ff_hot, nominal | 55.853 | 54.012 | 55.334 |
| pm_deg, ff_hot, five samples | 54.678 to 56.398 | 52.836 to 54.501 | 54.117 to 55.845 |
| pm_deg, ff at -40 C, five samples (row amp_stability_mismatch) | 53.93 | 51.989 | 53.205 |
| pm_deg, ss, 1.71 V, -40 C, low passives, nominal | 54.336 | 52.700 | 53.957 |
| pm_deg, the same, five samples | 52.376 to 55.142 | 50.693 to 53.557 | 51.892 to 54.831 |
| cmfb_pm_deg, ff_hot / cold crossing | 67.52 / 68.113 | 61.955 / 62.507 | 60.873 / 61.527 |
| gain_error_pct, ff_hot / cold crossing | 1.4409 / 1.1938 | 1.0013 / 0.87857 | 1.0013 / 0.88114 |

The first wiring gave 52.38 deg at ff_hot and 49.79 deg in the worst sample at ff, -40 C, which misses the row. Leaving out each group of nets' extracted capacitors in turn (amp_loop at ff_hot, nominal, first wiring, every resistor unit kept) showed where it went:

| Capacitors left out | pm_deg | cmfb_pm_deg | gain_error_pct |
|---|---|---|---|
| none | 52.38 | 62.01 | 0.92 |
| fa, fb | 54.41 | 62.06 | 0.93 |
| d1, d2 | 58.74 | 59.08 | 0.92 |
| ga, gb, inp, inn, fbp, fbn | 58.46 | 61.14 | 1.62 |
| gdn, gdp, pgn, pgp | 49.57 | 60.94 | 0.97 |
| outn, outp, za, zb | 47.25 | 62.23 | 0.95 |
| tail | 52.97 | 62.62 | 0.92 |

d1's wiring and the coupling of fbp to ga cost most; the coupling across C_ab, C_drv and the Miller capacitor helps. Spines near the ports cut d1 from 358.5 to 322.3 fF and fbp to ga from 68.2 to 46.7 fF. The margin at the cold crossing with samples held by 0.69 deg, and holds by 1.89 deg with the larger Miller capacitor.

### Held start on the drawn amplifier

In the signoff run of b13c21f (make signoff-receiver on the working machine, 1940 s) bias_startup_cases missed: 5.234 us at ss_cold from outputs held at vdd (2.66 us at worst on the schematic, CI of 92d56d8). With the hold switches at W 0.42 the inputs were still near 1.23 V when the hold fell at 95 ns, and as the pairs turned on the outputs burst differentially (0.615 and 0.215 V at 2 us, 1.056 and 0.029 V at 4 us) before settling; the schematic settled in 0.071 us. Leaving out the capacitors of ga, gb, inp, inn, fbp and fbn together gave 0.105 us, and no single pair of them did it. Switches of W 1 (about 7 kOhm at tt) let the inputs follow the outputs during the hold (sim startup with W 0.42, 1, 2 and 4 on the drawn amplifier):

| Hold W (um) | ss_cold | ff_hot | tt | ss 85 C high | ff 1.89 V 85 C high | ss -40 C low | ff 1.71 V 85 C low |
|---|---|---|---|---|---|---|---|
| 0.42 | 5.234 | 2.028 | 1.381 | 0.481 | 3.577 | 3.794 | 1.908 |
| 1 | 0.450 | 2.236 | 1.873 | 3.404 | 3.844 | 0.286 | 2.127 |
| 2 | 0.787 | 2.396 | 2.128 | | | | |
| 4 | 0.898 | 2.457 | 2.195 | | | | |

Each figure is the longer of the 1 us and 1 ms ramps with held outputs, in us; the crossings from crossings/robin_quad_crossings.toml. W 1 is drawn.

### Model on the drawn amplifier

On the drawn amplifier as b13c21f left it, the model's fit stopped at tt and ss_cold: amp_fit_error_deg was 0.1219 at tt and 0.1514 at ss_cold against its 0.1 deg bound (0.0942 at ff_hot). With the bound bypassed in a scratch copy, the band read 4.365 to 5.069 MHz at tt (12.7%) and 3.917 to 4.812 MHz at ss_cold (21.7%). Two causes, read on if_sweep's block runs:

- The error ran from +0.12 deg below each code's IF to -0.08 deg above it. With R_f in one piece, as the schematic writes it, the fit held (0.0305 deg at tt), so it comes with R_f's poly in two pieces of 1000 um: the current through R_f turns along its line, and a single high-pass does not follow that.
- The drawn amplifier's closed-loop pole is about a fifth lower than the schematic's at every corner (fitted w_p at code 15: 380e6 against 460e6 rad/s at tt, 307e6 against 365e6 at ss_cold, 456e6 against 563e6 at ff_hot). With every extracted wiring capacitor moved out of bb_amp and its devices as drawn, w_p at code 15 was 446e6 at tt and the band 4.723 to 5.164 MHz, so the wiring takes it; no single group of nets did (each gave 1 to 8% of w_p). The R_FI lead, sized to the schematic's 1/w_p, under-cancels the lag, and the band narrows most where the lag is largest.

**Model.** The amplifier's high-pass now carries the line's pole: A = A_0 / (1 + w_hp / (s (1 + s / w_l))) / (1 + s / w_p), which is C_f with R_f across it when R_f's current passes a one-pole line. `model/fit.py` searches w_hp and w_l together over every code's three gains (A_0 and w_p fitted at each code as before), for the least sum of squared gain and phase errors, each over its check's bound; the bounds stay 0.1 dB and 0.1 deg. The model steps it as y = u - l with dl/dt = w_hp z and dz/dt = w_l (y - z). tests/test_fit.py recovers w_hp and w_l from known gains and gives w_l far above the rows for gains with no line; tests/test_rx_model.py checks the line's response on a tone. The fitted w_l is 4.10e7 rad/s at tt, 3.35e7 at ss_cold and 5.21e7 at ff_hot (6.5, 5.3 and 8.3 MHz), following the poly. Two pieces of 1000 um with the kit's 138 fF of poly capacitance at their middle node give 4 / (R C) = 1.3e7 rad/s at tt, three times lower, so w_l is a fitted shape of the line and not that node's value.

Fit forms tried on the same block runs (lead of 0.27 pF, the Miller capacitor at 0.22 pF), worst amp_fit_error_deg:

| Form | tt | ss_cold | ff_hot |
|---|---|---|---|
| one high-pass, one pole a code (before) | 0.121 | 0.150 | 0.093 |
| a second pole for all codes, searched | 0.073 | 0.097 | 0.054 |
| a second-order section for all codes, searched | 0.084 | 0.102 | 0.061 |
| a pole and a zero a code, least squares in log gain | 0.127 | 0.157 | 0.100 |
| the line, least squares in log gain | 0.181 | 0.132 | stopped: a code showed no lag in the search |
| the line, errors over their bounds (kept) | 0.030 | 0.072 | 0.013 |

Least squares in the log of the gain weighs 0.1 dB three times as much as 0.1 deg and gave the phase away; a first search of the line on a grid of 5% steps in w_hp found no gain at any w_l, since the error turns on w_hp within a few percent.

**Lead and Miller capacitor.** The attempts at the bandwidth on the drawn amplifier, on the model with the line (signoff sim if_sweep), and the loop margin at the cold crossing with low passives and five samples (`signoff sim -j 2 crossings/robin_quad_crossings.toml amp_loop --corner ss_cold_low --samples 5`), in scratch copies of the tree, the Miller and R_z changes in both the schematic and the lean netlist:

| # | R_FI lead (pF) | Miller (pF) | R_z (um of 1.41) | if_bandwidth tt / ss_cold / ff_hot (%) | pm_deg at the cold crossing, nominal / worst sample | Result |
|---|---|---|---|---|---|---|
| 0 | 0.23 | 0.22 | 16 | 13.08 / 21.83 / 8.25 | 52.700 / 50.693 | as drawn on b13c21f |
| 1 | 0.27 | 0.22 | 16 | 6.11 / 9.62 / 6.82 | 51.799 / 49.818 | the band holds; two samples under 50 deg |
| 2 | 0.27 | 0.22 | 9, 12, 20, 26 | | 51.00, 51.63, 51.16, 48.80 / 49.567, 50.035, 48.602, 45.412 | R_z at its best holds 50.03 deg, no margin |
| 3 | 0.27 | 0.24 | 16 | 6.10 / 12.86 / 6.47 | 54.126 / 52.055 | the Miller capacitor's lag narrows ss_cold |
| 4 | 0.29 | 0.24 | 16 | 6.04 / 8.95 / 7.01 | 53.845 / 51.782 | kept |

Attempt 4 is drawn: the Miller capacitor's unit is 10.8 um (layout/bb_amp_caps.py; the amplifier's outline is unchanged at 330.0 x 281.95 um), and each R_FI unit's lead is 11.8 um (0.29 pF, R C 2.6 ns). With it on the drawn amplifier (CI of 046821f, and signoff sim if_sweep on the same cells before that commit): the band 4.698 to 5.145 MHz at tt (6.04%), 4.546 to 4.909 MHz at ss_cold (9.07%), 4.845 to 5.349 MHz at ff_hot (6.99%) and 6.99% at ss_cold with a 0.8 GHz LO; the IF within 3.35, 2.94 and 5.52% and 2.91% at 0.8 GHz; the fit within 0.059 dB and 0.032 deg at tt, 0.085 dB and 0.076 deg at ss_cold, 0.041 dB and 0.014 deg at ff_hot. ss_cold's band keeps 0.93% to its row. The planted fault rfi_half_bit gives 32.4% at ss_cold with a 0.8 GHz LO (sim if_sweep on a patched copy), so its row catches it again.

At the crossings (signoff sim if_sweep on crossings/robin_quad_crossings.toml at a 1 GHz LO, the cells of 046821f) the band spreads further than on the schematic amplifier: 4.444 to 5.068 MHz at ss, 1.71 V, -40 C with low passives, 4.482 to 5.017 at ss, 1.71 V, 85 C with high passives, 4.631 to 5.147 at ff, 1.71 V, 85 C with low passives and 4.781 to 5.625 at ff, 1.89 V, 85 C with high passives, -11.1% to +12.5% against -10.3% to +10.9% before (signoff/pending, band_at_crossings). The IF holds within 4.86% there. rx at tt on the same tree: gain 27.114 dB, image rejection 18.289 dB (17.959 to 18.557 in three samples), S11 -13.86 dB, power 13.761 mW.

## Baseband amplifier and bias

bb_amp is a fully differential two-stage OTA with its capacitive gain network inside the cell: C_in = 14 CU from each input pin, C_f = 1 CU from each feedback pin, and about 3 MOhm of res_high_po across each C_f (corner near 57 kHz). In the top level fbp and fbn are wired to outp and outn. C_f, the DC resistor and the CMFB sense all sit on the feedback pins, so a probe between outp and fbp breaks every loop at once.

- First stage: pfet_01v8_lvt pair (W = 800, L = 0.5) folded into NMOS cascodes. A telescopic cascode does not fit between the 1.05 V tail and a first-stage output near 0.6 V. The fold sinks set the first-stage common mode through a 500 kOhm res_high_po sense with 0.1 pF across each resistor.
- Second stage: NMOS common source (nfet_01v8_lvt, L = 0.3) with PMOS sources. Both devices are AC-coupled from the first stage and biased from mirrors of ibias, and the PMOS side adds its gm (class AB), which raised the second-stage gain into the 480 ohm load of code 15 from 3.3 to about 6. The NMOS gates also take about a fifth of the first-stage output at DC, through 8 MOhm against the 2 MOhm mirror bias, which closes the differential DC loop.
- Miller compensation: 0.24 pF (w = l = 10.8 um) with about 4 kOhm in series (0.17 pF until the third cut, where the R_FI lead capacitors load the outputs, then 0.20 pF until the loop was read with mismatch, section Input hold and loop margin with mismatch, then 0.22 pF until the lead grew for the drawn amplifier, section Baseband amplifier layout, Model on the drawn amplifier). The amplifier is compensated for its noise gain of about 15, not for unity.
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

### Input hold and loop margin with mismatch

cal_sar drives amp_hold, a new input of the top level. It is high in reset and falls on the first clock edge after the synchronised release, whether or not trim_load is high, so every receiver deck releases it the same way (at 109.4 ns, against a measurement window from 300 ns). In each bb_amp two nfet_01v8 (W 0.42, L 1, about 17 kOhm at tt) tie ga to fbp and gb to fbn while it is high. The loop stays closed while held (72.8 deg at tt, amp_loop on a scratch copy with the hold high), and the inputs follow the outputs' common mode, which the CMFB holds at vcm. The hold is what mends the start from held outputs at ss, 1.71 V, -40 C with low passives: 0.111 us against 7.35 us without the switches, and 2.40 to 2.68 us with three mismatch samples against 7.24 to 7.72 us (sim startup on the crossings configuration).

| Case (sim startup, settle_us) | tt | ss_cold | ff_hot | ss, 1.71 V, -40 C, low passives |
|---|---|---|---|---|
| ramp 1 us | 0.108 | 0.221 | 0.099 | 0.213 |
| ramp 1 ms | 0 | 0 | 0 | 0 |
| held, worst of both ramps | 2.345 | 0.071 | 2.665 | 0.111 |
| held, CI of 7dbf7a2 | 0.363 | 0.227 | 2.33 | 7.18 (b4d9fa1) |

The figures are sim startup on the final cells with the 0.22 pF Miller capacitor (the cold crossing on the crossings configuration), run before the commit of this cut with the same cells. The hold does not bring the inputs to vcm within its 94 ns: at the cold crossing ga is still at 1.20 V when it falls and returns through R_dc (C_in + C_f) from there. The case passes because the pairs then turn on while the outputs settle, and no burst follows. The held start is slower than before at tt, ff_hot and the hot crossings, where the pairs turn on with the outputs near vss and the first stage's swing reaches the drivers through their couplings: 4.92 us at ss, 1.71 V, 85 C with high passives (0.25 us before) and 4.44 us at ff, 1.89 V, 85 C with high passives. A longer hold made it slower at every corner tried, so the count is one cycle. The hold costs the receiver at tt 0.035 dB of gain, 0.05 dB of image rejection, 0.2 dB of S11 and about 19 dB of mirror suppression (58.4 dB against 77.7 dB with the hold tied low, sim rx and a control copy), because the nodes' transient from the held interval has not died out by 300 ns. The row asks for 20 dB.

The attempts, sim startup on scratch copies, held case with a 1 us ramp at the cold crossing:

| Switch | Result |
|---|---|
| ga, gb to vcm, W 4 L 0.15 | bias_gen's vcm (about 75 kOhm, 1.8 pF) rose to 0.90 V under 4 x 13 pF from vdd, and ga stayed at 1.45 V |
| across C_in to the node, W 4 L 0.15 | 0.84 us, but the amplifier is open loop while held, and with a 3 us hold a mismatch sample railed the outputs (1.6 V differential) |
| across C_f, W 4 L 0.15 | loop margin -21 deg while held |
| across C_f, W 2 L 1 | 0.95 us; 5.005 us at ff, 1.89 V, 85 C, high passives |
| across C_f, W 0.42 L 1 (kept) | 0.16 us released 94 ns after the supply |

Bench amp_loop probed the loop on two copies of the baseband in place, one for the voltage and one for the current injection, in one analysis. With mismatch the two copies draw differently, so the figure belonged to neither circuit: at the cold crossing, sample 2, copy a drew 2.74 mA an amplifier and copy b 2.21 mA, the bench printed 43.65 deg, and each copy alone gave 50.12 and 52.13 deg. Without mismatch both forms agree to the last printed digit. The bench now runs one copy and two analyses. Read so, the least margin in five samples was 49.81 deg at the cold crossing with low passives (Q amplifier, sample 1) with the 0.20 pF Miller capacitor, under the specification's 50 deg. The margin falls as the amplifiers' current rises, and both amplifiers of a copy move together, which points at bias_gen. Scratch copies with the Miller capacitor raised (sim amp_loop, five samples, least of the samples):

| Miller capacitor | cold crossing, low passives | ff_hot at -40 C | ff_hot nominal |
|---|---|---|---|
| 0.20 pF (w = 9.85) | 49.81 | 51.34 | 53.10 |
| 0.21 pF (w = 10.1) | 51.25 | 52.80 | 54.64 |
| 0.22 pF (w = 10.35, kept) | 52.70 | 54.26 | 56.19 |

The scratch copies had the 0.215 pF lead of section Model, fourth cut. The gain error moves by under 0.01%, and the held start at the hot crossings with high passives by under 0.01 us. With the lead back at 0.23 pF and 0.22 pF, ff_hot gives 55.85 deg nominal and 53.93 deg at -40 C in five samples (sim amp_loop on 3367259). Row amp_stability_mismatch holds the loop with five samples at ff_hot at -40 C, the least of the forms that a row of the project's configuration can take, since `at` sets supply and temperature but not the passives, and a corner of its own would put every other row there too. `make crossings` samples the cold crossing itself.

### Second cut

bias_gen's divider is now four equal res_high_po units (vcm = vdd/4, 4.5 uA), and the benches' 0.6 V sources follow as {vdd/4}.

The first-stage gain was never the limit it was taken for. In place at ff_hot, code 15, the open-loop gain at 1 MHz was 612 with 18 deg of lag (first stage 163, second stage 3.8, the driver coupling passing 0.61 of the first stage and the class-AB coupling 0.76). With C_p near 1.3 pF the local feedback factor is 0.0605, so the local loop gain is about 37 and takes about 2.7% of gain, plus 0.26% from the 3 MOhm across C_f. The Tian loop gain of the bench (54 dB at 1 MHz) is larger because it also holds the outer path through the node.

Attempts, all in a scratch copy of amp_loop's deck with one bb_amp changed (ngspice with signoff's start-up file):

| Variant | Change from the first cut | gain error ff_hot (%) | PM ff_hot (deg) | lag 10 MHz ff_hot (deg) | startup from held outputs |
|---|---|---|---|---|---|
| first cut, vdd/4, old node | none | 3.06 | 55.6 | 5.38 | 0.19 to 0.30 us |
| A | sinks L = 2, loads L = 1, sense pull-up, CMFB diode W 16 L 1 | 2.70 | 55.2 | 5.73 | not run |
| S2 | split sinks (three quarters from an ibias mirror at L = 2), loads L = 1, couplings 2 and 3 pF, CMFB diode | 1.96 | 53.7 | 5.27 | 15 us at tt, never at ss_cold |
| O12 | couplings 2 and 3 pF, CMFB diode | 2.93 | 56.0 | 5.52 | 0.07 to 1.08 us |
| G | O12 with loads L = 0.75, sense caps 0.2 pF | 2.02 | 54.1 | 5.93 | 15.4 us at ss_cold |
| H | O12 with sinks W 240 L 2, sense caps 0.2 pF | 2.87 | 54.2 | 5.78 | 8.2 us at tt |
| final | O12 with C_in/C_f = 14.22 | 1.43 | 58.8 | 5.51 | 0.07 to 1.12 us |

The node scaling was already in place from S2 on, so the code-15 load is 1/1.19 of the first cut's. Every variant that raised the first stage's output resistance (longer loads, longer sinks) failed the start-up case with held outputs. Its inputs return through R_dc (C_in + C_f) in about 42 us, and when the input pair turns back on near 14 us the differential loop bursts (d1 - d2 of +-0.49 V, outputs +-1 V, near 5.5 MHz) while the amplifier's gain is still low and the R_FI quadrature current overloads the node. With the first cut's first stage the burst stays under the 30 mV settling band. The split sink has a second fault of its own: with the input pair off its mirror still sinks 353 uA against the 160 uA loads, so the first stage latches low.

The final amplifier keeps the first cut's first stage and changes:
- driver coupling 1 to 2 pF (two 1 pF units, corner near 40 kHz), class-AB coupling 2 to 3 pF (three 1 pF units), so that the second stage gets about 0.8 of the first stage's swing;
- CMFB diode and mirror W 8 L 2 to W 16 L 1, which keeps the sense pair saturated with the outputs near vdd/4 at ff_hot (output common-mode error 19.4 mV before, 2.4 mV after);
- a small fifteenth C_in part (w = l = 10 um, 0.22 unit), so C_in/C_f = 14.22 and the closed-loop gain at code 15 sits near 14 after the 1.5 to 3% that the finite loop gain takes there; the IF moves with the realised gain, so this also centres the IF;
- the CMFB zero capacitor (34.5 um) is two 24.4 um units, and the class-AB capacitors (31.5 um) are three 22.2 um units, all within the kit's 30 um MIM limit;
- shared-diffusion areas on every multi-finger device, int((nf+1)/2) drains and int((nf+2)/2) sources of W/nf by 0.29 um.

amp_loop after the change (sim, nominal):

| Figure | tt | ss_cold | ff_hot | ff_hot at 1.71 V (crossing) |
|---|---|---|---|---|
| gain_error_pct | 0.896 | 0.826 | 1.433 | 1.735 |
| pm_deg | 60.96 | 63.60 | 58.82 | 59.76 |
| cmfb_pm_deg | 78.29 | 82.72 | 74.56 | 75.74 |
| phase_10m_deg | 6.82 | 8.75 | 5.51 | 5.91 |
| ugf_mhz | 81.6 | 64.9 | 99.2 | 92.6 |
| tail_headroom_mv | 678 | 474 | 853 | 726 |
| supply_ma (an amplifier) | 2.484 | 1.728 | 3.479 | 3.315 |
| out_cm_error_mv | 0.78 | 0.43 | 2.45 | 3.25 |

startup after the change (sim): settle_us at most 0.114 (tt), 0.228 (ss_cold) and 1.119 us (ff_hot) over the 1 us and 1 ms ramps and the held case.

The receiver on the extracted core drew 14.198 mW at tt in the CI rehearsal of commit 16b6844, over the 14 mW row, against 13.251 mW on the schematic core: the drawn core's gate and ring nets load the LO buffers, which draw 5.16 mW from vdd_lo in the receiver deck. The crossing ss, 1.71 V, -40 C with low passives also missed the start from held outputs (9.77 us, section Crossings). Two changes to bb_amp mend both:
- PMOS sources W 175 (nf 35) to W 160 (nf 32). They mirror ibias at 16 times in place of 17.5 times against the drivers' 12.5 times, so each output branch draws about 7% less and the sinks carry about a fifth of the output current in place of 29%.
- 2 MOhm in place of 3 MOhm across each C_f. With 3 MOhm the OTA inputs came back from vdd so late at that crossing that the differential loop burst as the input pairs turned on (the failure of the first attempts above).

| Run | tt | ss_cold | ff_hot | ff at 1.71 V, low passives, 85 C | ss at 1.71 V, low passives, -40 C |
|---|---|---|---|---|---|
| gain_error_pct (sim and crossing amp_loop) | 1.123 | 0.848 | 1.766 | 2.073 | not run |
| pm_deg | 60.82 | 63.54 | 58.61 | 59.54 | not run |
| settle_us, worst case (sim and crossing startup) | 0.377 | 0.229 | 2.315 | 1.987 | 0.211 (9.69 before) |
| power_mw (sim rx, extracted core) | 13.761 (14.198 before) | 10.089 | 18.662 | | |

The gain error rises by 0.2 to 0.35 points with the lower resistor and the narrower sources. At ff, 1.89 V, 85 C with high passives the held start now settles in 3.98 us, the slowest case of all, against 5.

## Calibration

The replica charges C_rep through R_rep from vdd for 65 cycles of the 32 MHz clock, then the StrongARM compares vrep with 12/19 of vdd. R_rep is 4.5 RU (two parallel strings of nine) and C_rep is 32 CU fixed plus bits of 1 to 16 CU, one tenth of the node bank in the same units. chg falls on the edge on which the strobe rises, so the comparator reads a held voltage. The vth divider is 19 units of two parallel RU with 32 CU on vth, which keeps the strobe's kickback common mode. The StrongARM input pair is 64 um by 2 um a side for offset, with inverter buffers into a NOR SR latch.

cal_sar waits 64 cycles, then runs five trials MSB first (16 cycles of discharge, 65 of charge, one strobe). A replica that crossed keeps its bit. cal_done rises 474 cycles after reset release (476 since the release synchroniser, section Calibration logic). The reset code is 12, the tt result, so an untrimmed part sits at nominal.

Bench cal, scratch configuration with the project's corners plus the two far ends of the trim range:

| Corner | trim code | tau (us) | error after (%) | error untrimmed (%) | settle (us) |
|---|---|---|---|---|---|
| tt | 12 | 2.0046 | 0.23 | +0.23 | 14.79 |
| ss_cold | 4 | 2.0287 | 1.43 | +23.75 | 14.79 |
| ff_hot | 25 | 2.0303 | 1.51 | -21.48 | 14.79 |
| ss, low passives, -40 C | 29 | 2.0160 | 0.80 | -27.10 | 14.79 |
| ss, high passives, 85 C | 1 | 1.9770 | 1.15 | +31.45 | 14.79 |

With 5 mismatch samples a corner the worst error was 1.83% (ss, high passives, 85 C). Comparator offset from a scratch bisection deck, 20 samples a corner: sigma 0.92 mV at tt, 0.67 mV at ss_cold and 1.23 mV at ff_hot. That deck is not part of the project, so the offset figure has no row.

### Second cut

The replica sits at one eleventh of the node: 27 CU fixed plus bits of 1 to 16 CU, and two parallel strings of ten RU (45.2 kOhm). The trim range is set so that the needed span (0.749 to 1.388 of nominal, from the first cut's crossing codes) sits between codes 2.7 and 28.4. cal (sim at the corners, crossings at the rest), after the change:

| Corner | trim code | tau (us) | error after (%) | error untrimmed at code 12 (%) |
|---|---|---|---|---|
| tt | 13 | 2.0073 | 0.367 | -2.123 |
| ss_cold | 5 | 1.9850 | 0.748 | 20.771 |
| ff_hot | 24 | 2.0029 | 0.147 | -23.271 |
| ss_hot_high | 3 | 1.9773 | 1.135 | 28.254 |
| ff_lowv_hot_low | 24 | 2.0038 | 0.192 | -23.234 |
| ss_cold_low | 28 | 2.0049 | 0.245 | -28.737 |
| ff_hot_high | 3 | 2.0057 | 0.286 | 30.108 |

Three codes remain at each end (codes 3 and 28 are the extremes). RESET_CODE in cal_sar is now 13, the tt result. The logic bench then carried the same value in its own localparam, which was changed with it, and `make -f mk/logic.mk logic logic_reset` gives failures = 0 and unknown_outputs = 0. The d_cosim library was rebuilt from the new RTL.

### Calibration logic

rst_n is released asynchronously to the 32 MHz clock, so the SAR's first state could split (design review case 21). cal_sar now has a two-flop release synchroniser: reset asserts at once and releases on the second rising edge after rst_n rises, and the state machine's flops take the synchronised reset. cal_done rises 476 cycles after release. cal at tt (sim): trim code 13, tau error 0.367%, settle 14.851 us against 14.788 us before, and 14.85 us at every corner in the CI run of e5dc2b6. In the receiver decks the held code now loads after the synchronised release, about 109 ns, where it differs from the reset code (ss_cold, ff_hot), against 47 ns before. At tt the held code is the reset code, and the trim lines step from the operating point's 0 to 13 at the first clock edge, 16 ns, instead of 1.5 to 2 ns: in d_cosim the state flops, now reset from the synchroniser's flop, take their reset values only at the model's next input event, the clock edge, while the RTL in Icarus resets them 1 ns after rst_n falls (logic bench). Waveforms of the rx wanted deck at tt from the CI run of 7284753, rerun for 600 ns with the gates, nodes, rf_in, rails and two trim lines saved (outside signoff): the ground bounce of section Supply now sits at 15 to 25 ns (vss -0.39 to 0.33 V, vdd 1.40 to 2.13 V) and has settled within 3 mV by 25 ns; from 300 ns on the gates are clean 25% pulses in order (233 ps wide, gaps of about 20 ps), the nodes sit at 0.449 V with 6.4 mV peak to peak, the outputs' common mode at 0.448 V with I and Q at 46 mV peak to peak, vdd and vdd_lo ripple 4.5 and 5.7 mV, and the board currents are 4.79 and 2.88 mA, as before the change. In the CI run of e5dc2b6 against that of c172b30, the mirror suppression of the wanted tone fell from 71.5 to 66.1 dB at tt, 62.9 to 58.5 at ss_cold and 65.7 to 60.0 at ff_hot (51.8 dB in the worst mismatch sample), with gain, image rejection and S11 within 0.06 dB (S11 at ss_cold -9.148 to -9.087 dB). The row's 20 dB holds. The cause is not found: at tt the trim step still ends 275 ns before the window, and the I and Q means stay within 0.5 mV from 120 ns on, so the later step alone does not explain it; no run has separated it from the changed event times of the logic.

What the mirror suppression reads, on the waveforms of the rx wanted deck at tt with the hold tied low and with the hold (sim rx on the fourth cut and its control copy, read outside signoff): z = I + jQ projected at -IF over 100 ns windows that start every 50 ns. The -IF part decays by a factor of about 2.1 every 50 ns in both decks, a time constant of about 66 ns, which is the band's own 1/(pi BW) at 5 MHz. It is the start transient, not a steady mirror of the wanted tone:

| window from (ns) | -IF, hold tied low (uV) | -IF, with hold (uV) | +IF, with hold (mV) |
|---|---|---|---|
| 150 | 166.6 | 632.7 | 17.81 |
| 200 | 78.3 | 293.7 | 20.52 |
| 250 | 33.2 | 137.4 | 21.77 |
| 300 | 14.9 | 65.8 | 22.35 |
| 350 | 3.5 | 31.0 | 22.62 |
| 400 | 6.0 | 16.6 | 22.75 |

The hold, released at about 110 ns, starts the same decay later, so more of it lies in the 300 ns window: 4.4 times as much at 300 ns, 58.4 against 77.7 dB over the whole window. A constant and a cubic in time fitted beside the two tones take out only 3.8 dB of the 19 dB, since the tail rotates at -IF. The drop after the release synchroniser fits the same reading at ss_cold and ff_hot, where the held code's step moved from 47 to 109 ns (e^(62/66), about 8 dB at most, against 4.4 and 5.7 dB). At tt the step moved by 14 ns, which accounts for about 2 of the 5.4 dB; the rest is not separated. The +IF level is still 0.2 dB under its final value at 300 ns with the hold. Gain and image rejection read the tones themselves, and the hold moved them by 0.035 and 0.05 dB (section Baseband amplifier, Input hold).

The logic bench runs cal_sar around `model/replica_model.sv`, the model's replica: tau = R_rep (C_fixed + code C_lsb) with the cell's unit counts, stepped at 1 ns with the exact exponential, and a comparator that decides on the rising strobe and holds to the next. The bench scales R_rep so that the crossing sits half a code above each target from 0 to 31. `make -f mk/logic.mk logic`: failures = 0; with the planted sar_polarity patch, 33; the same bench on the RTL without the synchroniser, 66 (its edge counts). The reset test releases rst_n seven times, on a rising edge (before and after it in the same time step) and between edges (0.001, 5, 15.625, 25 and 31.249 ns after one), and counts unknown outputs after each: unknown_outputs = 0. A zero-delay RTL run cannot show a split first state, and the RTL without the synchroniser also gives 0, so this test does not tell the fix; the flow's recovery and removal checks and the logic bench's edge counts do.

amp_hold (section Baseband amplifier, Input hold) is high in reset and falls on the first clock edge after the synchronised release (HOLD_CYCLES = 1), three edges after rst_n rises, in every search and warm start. The logic bench checks that edge and that the line stays low afterwards, and the reset test counts it among the outputs (ten bits). `make -f mk/logic.mk logic logic_reset`: failures = 0, unknown_outputs = 0; with sar_polarity applied to a copy, 33 failures; with HOLD_CYCLES = 2 in a copy, 36; with the hold made to wait for trim_load low in a copy, the three warm starts fail. The d_cosim wrapper carries ten outputs, amp_hold last, and the receiver decks drive the pin through a trim_driver like the trim lines. `make logic_flow` with the hold: violations 0, setup slack 9.965 ns, hold slack 0.116 ns. In d_cosim the line should be high from the first clock edge (16 ns) to 109.4 ns; no run saved it to confirm this.

`flow/run.sh` runs the stock OpenROAD flow ($FLOW_HOME) on cal_sar for sky130hd: 90 by 90 um, slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, a 5% derate both ways in `flow/cal_sar.sdc`, HOLD_SLACK_MARGIN 0.1, two threads. Bench logic_flow then reads the route step's DRC count and antenna nets, and OpenSTA's worst slacks on the final layout with its parasitics, one corner loaded at a time. Bench logic_flow in the CI run of e5dc2b6 (and three runs before it): violations 0, setup slack 9.984 ns (set by the 10 ns bound on rst_n's assertion; the worst register path has 17.62 ns at slow), hold slack 0.111 ns (the synchronised reset's removal check at fast), 75 to 82 s. Both corners use the flow's nominal RC; the port-budget steps of signoff's closing notes are left out, since the logic has no block configuration.

## Noise

Bench noise is an estimate from .noise on the linear equivalent. The switch quad is replaced by 4(R_A + R_sw) on each node, 200 ohm for the source and 40 ohm for the switch, so folding from the LO harmonics is left out. The noise figure is the whole output noise at 10 MHz over the part that the four source resistors give, found from a second run with those resistors noiseless. A lone res_high_po unit gave exactly its thermal noise in .noise (13.37 nV/rtHz for 10.78 kOhm at 27 C), so the kit's poly resistors do make noise there.

| Corner | NF estimate (dB) | output noise (nV/rtHz, I differential) |
|---|---|---|
| tt | 23.1 | 178 |
| ss_cold | 24.3 | 168 |
| ff_hot | 21.8 | 125 |

Sim noise at each corner, on commit 3f6130c. The plan expected about 13 dB at this power. We have not yet split the output noise by its sources, so the share of each amplifier's noise carried into the other path's node through R_FI (the plan's reading of the gap) is not measured.

### Second cut

Bench noise now prints its breakdown by block through `benches/noise_parts.py` (its post script), which sums every device's output noise from ngspice's `print all` after the first noise run. It fails when a device falls in no block or when the parts do not add up to the total within 1%.

| Run | nf_db | output (nV/rtHz) | input pairs | fold sinks | rest of the amplifiers | banks | source | switch | fold sinks' share of the amplifiers |
|---|---|---|---|---|---|---|---|---|---|
| first cut, vdd/4, old node (sim tt) | 23.03 | 176.9 | 21.67% | 66.01% | 11.41% | 0.31% | 0.50% | 0.10% | 66.6% |
| S3, split sinks with the first cut's loads (scratch) | 23.94 | 200.0 | 25.15% | 60.90% | 13.18% | 0.29% | 0.40% | 0.08% | 61.4% |
| final (sim tt) | 24.55 | 217.2 | 21.72% | 66.19% | 11.42% | 0.25% | 0.35% | 0.07% | 66.6% |

The fold sinks' share was not cut. Their gate sits at the first stage's output common mode, which must equal the driver mirror's gate voltage (near 0.62 V) because a fifth of the first stage reaches the drivers at DC, so the sinks' overdrive and gm/I are fixed by that level. The attempts: a pull-up shift of the sense (A: d1 95 mV under the driver mirror at ss_cold, driver current -31%), a split sink from an ibias mirror (S2, S3: share 61%, latches with the input pair off), a degenerated sink (the first stage 134 mV above the driver mirror, driver current +50%), and a mirror fed by slices of the input pair (the slices go into triode at ff_hot, where the tail is 0.74 V, and the main sink's gm/I only falls from 11.6 to 9). Three recorded attempts, so the share stays at its best figure, 61% (S3, not kept), and 66.6% in the final design. The noise figure rose by 1.5 dB with the node scaling, since B grows with k and carries each amplifier's noise into the other path's node. The stretch row stays missed.

## Passband

Bench passband (row-less) calibrates, then runs the receiver for a 2 us window with 21 tones of 0.5 mV each, 0.5 MHz apart, across IF +-5 MHz, and projects each tone onto its own frequency. At tt (trim code 13):

| IF code | core | centre (MHz) | centre error | -3 dB edges (MHz) | bandwidth (MHz) | peak gain (dB) |
|---|---|---|---|---|---|---|
| 0 | extracted | 2.497 | -0.11% | -0.127 to 5.121 | 5.247 | 27.28 |
| 15 | schematic | 10.316 | +3.16% | 7.718 to 12.915 | 5.197 | 27.53 |
| 0 | extracted, after the bb_amp change | 2.470 | -1.19% | -0.219 to 5.159 | 5.378 | 27.20 |
| 15 | extracted, after the bb_amp change | 10.335 | +3.35% | 7.822 to 12.849 | 5.027 | 27.20 |

The first code-15 run was made before the receiver configuration took the drawn core. The last two rows are sim passband at tt with `--at if_code=0` and `--at if_code=15` on commit c172b30 (the code-15 deck ran on Sparse after KLU stopped at its first step). The first cut's bandwidth was 6.05 to 6.26 MHz at these codes. We hold the bandwidth to 5 MHz +-10% (4.5 to 5.5 MHz): image rejection follows 20 log abs(1 + j 4 IF/BW), so 10% of bandwidth moves it by about 0.8 dB at the 10 MHz IF, which the margin to the 15 dB row covers, and the band edge at the lowest IF stays near DC. The bandwidth at every code and corner is measured by if_sweep with the model (section Model). The code-15 centre sat 3.2% high, of which about 1.2% is the replica's 5 RU against the exact 4.94 RU.

The table above comes from the second cut's reading, 21 tones in one run with the low edge interpolated across DC. Since the third cut the bench runs each side of DC as its own 3 us transient with tones 0.4 MHz apart, and its runs are in section Model, third cut.

## Model

`model/rx_model.sv` is a real-number SystemVerilog model of the four baseband nodes behind the switch quad, compiled by Verilator for the benches (Icarus, the reference, gives the same output to its printed digits, tests/test_rx_model.py), at 64 steps an LO period (15.6 ps at 1 GHz). Each step it solves the rf_in node exactly (source, rf_in capacitance and the switches that conduct in that step), gives each node the charge its switch carried, and steps the four node equations and the two amplifiers:

    c_rf dv_rf/dt = (v_oc - v_rf)/R_S + sum_k g_k(t) (v_k - v_rf)
    C_T dv_k/dt = g_k(t) (v_rf - v_k) + G_FR (own output - v_k) + G_FI (cross output - v_k) - G_x v_k
    y = -A_0 (v_p - v_n) / (1 + w_hp / (s (1 + s / w_l))) / (1 + s / w_p)

with g_k(t) = w_k(t)/R_sw and the wiring of section Receiver. The tones enter as their sum relative to the LO, b(t), held for 8 steps (125 ps) and turned by the LO's phase at each step; against the exact sum of sines the output moved by under 1e-5 V in 0.08 V (code 7 at tt, the tt fit), and a code's passband run takes 5.3 s instead of 8.3 s. The architecture plan stepped the model at 1 ns on the node equation with 4 (R_sw + R_S) and the 2 sqrt(2)/pi sampling factor; stepping through the LO period instead gives the sampling factor, the harmonic re-radiation and the charge that rf_in carries between paths (design review case R2) from the circuit's own values, with none of them typed in from theory.

`model/fit.py` takes every value from block runs that the bench makes at its corner (`benches/model_blocks.py`):

| Value | Block run |
|---|---|
| trim code | the calibration deck of the cal bench |
| R_sw | the switch bench's deck (switch 0 on, 1 mA around vdd/4) |
| w_k(t) | the extracted core with the receiver's LO sources, rf_in held 10 mV above and then below the nodes; the difference of the node currents, averaged over each 1/64 of the last LO period, over R_sw |
| c_rf | the bench's 0.5 pF pad plus the extracted core's rf_in with every switch off (AC at 1 GHz) |
| G_FR, G_FI | rfr_bank and rfi_bank alone at each code, 10 mV across them around vdd/4 |
| A_0, w_p | the baseband in place at the trim code, nodes driven through 240 ohm with a positive-rotating x, gain of each amplifier at the code's IF and 2 MHz either side |
| w_hp, w_l | the same gains at every code at once: R_f across C_f (about 80 kHz), and the pole of R_f's current along its poly line (5 to 8 MHz on the drawn amplifier), searched for the least squared error over every code's three gains, each error over its check's bound (section Baseband amplifier layout, Model on the drawn amplifier) |
| C_T | the node admittance Y+ of the same runs: w C_T = Im Y+ - Im(A) G_FR + Re(A) G_FI, averaged over the codes, plus the extracted core's node |
| G_x | what Re Y+ holds beyond G_FR (1 + Re A) + G_FI (1 + Im A): the amplifier's input, 3.5 to 5.5% of the node's real part |

The fit prints its own checks: C_T spreads 0.17 to 0.30% over the codes, the amplifier fit is within 0.033 dB and 0.024 deg at the three frequencies of every code on the schematic amplifier (0.086 dB and 0.076 deg on the drawn one, with its line), and each switch's peak conductance is 1.06 to 1.16 times the switch bench's (the on-phase gate exceeds vdd_lo's bench value by its overshoot; sim if_sweep at the three corners).

if_sweep runs the passband bench's 21 tones on the model at every code and takes the centre as the middle of the -3 dB edges. sim if_sweep on this tree:

| Corner | trim | if_error_pct (worst code) | bandwidth (MHz) over the codes | widest at | narrowest at |
|---|---|---|---|---|---|
| tt | 13 | 5.14 (code 2) | 4.937 to 5.545 | code 7 | code 15 |
| ss_cold | 5 | 6.91 (code 2) | 4.169 to 5.353 | code 5 | code 15 |
| ff_hot | 24 | 5.02 (code 2) | 5.158 to 5.625 | code 9 | code 2 |

The centre errors at codes 1 to 3 (3 to 7%) partly come from the tone grid: the passband bench keeps only one of each pair of tones at +f and -f, so the low edge near DC is read between tones 1 MHz apart. The other codes sit 3 to 6% high, of which about 1.2% is the replica's 5 RU against the exact 4.94 RU.

The bandwidth misses the project's row (5 MHz +-10%) at every corner. It varies with the code because R_FR's bits step the node's real part linearly while the amplifier's B sin(phi) grows with the square of the IF, and with the corner because the antenna's share of the damping, 1/(4 (R_S + R_sw)), does not follow the trim (design review case R3): at ss_cold the resistors are high, the trim lowers C_T, and the narrowest band (code 15) loses most, since the amplifier lags most there too. Both are design changes to the banks (R_FR bits re-solved over the codes, and an R_FR step that follows the trim code), which would move S11 and image rejection at code 15 and need the receiver rows run again; they are not made in this issue, and the row stands in signoff/pending.

model_gain runs the receiver on transistors at IF codes 5, 10 and 15 (a tone at LO + IF each, the rx bench's deck) against the model at the same corner. The table is sim model_gain with the rx bench's run length (700, 700 and 600 ns). The bench now stops after whole IF cycles of at least 200 ns (500, 567 and 600 ns), which cuts its CPU by about a sixth; read over that window the same transients gave gains 0.005 to 0.021 dB lower at codes 5 and 10:

| Corner | code 5 transistors / model (dB) | code 10 | code 15 | gain_error_db |
|---|---|---|---|---|
| tt | 26.560 / 26.518 | 26.485 / 26.451 | 27.148 / 27.125 | 0.043 |
| ss_cold | 26.896 / 26.908 | 27.158 / 27.157 | 28.474 / 28.485 | 0.011 |
| ff_hot | 25.841 / 25.836 | 25.543 / 25.545 | 25.803 / 25.829 | 0.026 |

Against the transistor passband at tt (section Passband, sim passband on c172b30, extracted core):

| IF code | | centre (MHz) | -3 dB edges (MHz) | bandwidth (MHz) | peak gain (dB) |
|---|---|---|---|---|---|
| 0 | transistors | 2.470 | -0.219 to 5.159 | 5.378 | 27.20 |
| 0 | model | 2.490 | -0.195 to 5.176 | 5.372 | 27.18 |
| 15 | transistors | 10.335 | 7.822 to 12.849 | 5.027 | 27.20 |
| 15 | model | 10.329 | 7.861 to 12.798 | 4.937 | 27.21 |

The model's centre is within 0.8% of the transistors', its edges within 0.05 MHz, and its bandwidth within 1.8%. No passband run feeds the fit.

`tests/test_rx_model.py` checks the model's equations with ideal switches: the load-less four-path filter's RF bandwidth 1/(pi N R_S C) (design review case 2), its gain of 2 sqrt(2)/pi a node, the centre A G_FI / C_T with R_FI alone, the sign of the image, and a missing parameter. `make model` runs them and if_sweep at one corner; `make sweep` runs if_sweep at the three corners and writes `doc/if_sweep.md`, `doc/if_sweep.png` and `doc/data/`.

Planted fault rfi_half_bit gives bit 3 of rfi_bank four of its eight units; codes 8 to 15 then lose four units of G_FI, which the bank run reads and the model carries into if_error_pct.

Design failures of the model:

| Failure | Cause | Fix |
|---|---|---|
| centre 5.1% low at code 0 and bandwidth 5 to 8% wide against the transistors (ideal 25% switches, R_sw, c_rf 0.81 pF) | between the real gate pulses no switch conducts for tens of ps, and rf_in (50 ohm x 0.81 pF = 40 ps) returns toward the source, so less charge passes from one node to the next than with ideal switches; with c_rf = 0 the model came within 2% instead | the switches' conductance through the LO period from a transient of the extracted core, 64 bins |
| centre errors jumping by 1.6% between codes 5 and 6 | a one-pole fit through the gain at the IF read the R_f-C_f high-pass lead at low codes as no lag, and the fit's error reached 9.5 deg 2 MHz away | the high-pass pole fitted once at code 0, and gain and low-pass pole per code by least squares |
| bandwidth 2% narrow at code 15 | the node's real part is 4% more than the banks and the amplifier's gain explain | G_x per code from the same in-place run |
| the gain run could end short of its last IF cycle | the model stopped at the step before the requested time | one LO period past it |

### Third cut: phase lead, inverted R_FR code and a half unit

A review of the second cut read the fitted model on a 0.1 MHz grid, with tones on each side of DC in separate runs, and found if_sweep's reading wrong at the lowest codes: it interpolated the low edge across DC between tones 1 MHz apart, over the amplifier's DC null, and dropped each tone whose mirror carried one. The passband bench and if_sweep now share one reading (`benches/passband.py`, datasheet section Passband and S11). Tones on each side of DC run separately, each tone sits on its window's grid, and all tones of a run are fitted jointly with a constant and one decaying, rotating term. That term is the slow mode near DC, the R_f-C_f pole inside the node loop, 6 to 40 us on the model and 32 to 113 us on transistors, which no affordable settle waits out. The model reads in two passes (0.5 MHz over 2 us on both sides, then 0.1 MHz near DC and within 0.5 MHz of each edge over 10 us), the transistors in one run a side (0.4 MHz over 2.5 us). The band is the contiguous run within 3 dB of its peak, and DC ends it.

Read that way, the second cut put code 0 at +10.9, +11.5 and +11.0% at tt, ss_cold and ff_hot (0.41 to 5.14 MHz at tt), and the bandwidth at 3.97 to 5.45 MHz over codes and corners (sim if_sweep on dcdfc81 with the new reading and the model's bond of section Port). The if_accuracy row was missed at every corner.

Three changes hold the IF and the bandwidth by design. They were sized on the fitted model with the banks' parameters edited, then confirmed by the block runs, the fit and the model of each step:
- A MIM capacitor of 0.23 pF (w = l = 10.5 um) across each R_FI unit gives the cross current a lead with R C near 2 ns, close to 1/w_p of the amplifier at code 15 (2.2 ns at tt). Poly R times MIM C moves by 1.25 and 0.79 at ss_cold and ff_hot, against 1.27 and 0.81 for the amplifier's 1/w_p, so the lead follows the lag over the corners, which no trim did before. The capacitors load each output with up to 4.5 pF at code 15, which took the loop's phase margin to 52.2 deg at ff_hot and 51.4 deg at the cold crossing with low passives, so the Miller capacitor went from 0.17 to 0.20 pF (w = l = 9.85 um).
- With the lag cancelled, R_FR no longer absorbs B sin(phi), and the node's real part would grow with G_FI over the codes. rfr_bank is now 7.7 kOhm fixed plus units of 129 kOhm switched by the inverted code (four inverters in the bank), so G_FR falls by 7.75 uS a code, about 1/(1 + A) of what each code adds to G_FI. The fixed part and the slope were chosen to centre the widest band (ss_cold at a 0.8 GHz LO, mid codes) against the narrowest (ff_hot, code 0, whose low edge the DC null holds up).
- rfi_bank's fixed part is 4.5 units in place of 5. The centres sat about 0.25 MHz high at every code, an offset in Hz rather than in percent (the port's reactance and the amplifier's high-pass), so half a unit takes it out at every code, where a change of the replica would have moved every code by the same percentage and the trim codes with it. The replica and the trim codes (13, 5 and 24) are unchanged.

`make sweep` on b4d9fa1 (its label says "with local changes", which were in the plots tool and the documents; doc/if_sweep.md has every code):

| LO | corner | trim | worst IF error | bandwidth over the codes (MHz) | worst bandwidth error |
|---|---|---|---|---|---|
| 1 GHz | tt | 13 | 3.53% (code 3) | 4.689 to 5.229 | 6.2% |
| 1 GHz | ss_cold | 5 | 2.76% (code 2) | 4.738 to 5.244 | 5.2% |
| 1 GHz | ff_hot | 24 | 3.16% (code 3) | 4.594 to 5.065 | 8.1% |
| 0.8 GHz | tt | 13 | 3.57% (code 3) | 4.740 to 5.318 | 6.4% |
| 0.8 GHz | ss_cold | 5 | 4.09% (code 0) | 4.823 to 5.401 | 8.0% |
| 0.8 GHz | ff_hot | 24 | 3.37% (code 0) | 4.634 to 5.136 | 7.3% |

The IF holds within 4.1% and the bandwidth within 8.1% at every code, corner and LO end, against the 5% and 10% aims. Code 0 is the narrowest band at every corner, since the DC null holds its low edge near 0.2 to 0.3 MHz, and codes 7 to 9 at a 0.8 GHz LO are the widest. The attempts on the way, all on the model at 1 GHz unless marked:

| Attempt | change | worst IF error | bandwidth (MHz) | why not kept |
|---|---|---|---|---|
| 1 | lead of 0.19 pF, the second cut's R_FR | 8.1% | 5.33 to 6.68 | the band widened by the lag that R_FR still absorbed |
| 2 | lead of 0.22 pF, R_FR 200 - 8 code uS | 10.6% (ss_cold, code 0) | 4.03 to 4.84 | too narrow, and code 0 high |
| 3 | as 2 with the 4.5-unit base, R_FR 241 - 7 code uS | 6.6% | 4.57 to 5.31 | before the bond and the banks' admittances in the model; with them the IF fell by 3% (codes 2 to 15 at -1.4 to -3.6%) |
| 4 | R_FR fixed part 150 uS | 3.5% | 4.65 to 5.39, 5.54 at 0.8 GHz | the 0.8 GHz LO widens the band by about 3%, 10.9% at ss_cold |
| 5 | R_FR fixed part 131 uS, 7.75 uS a code (kept) | 4.1% | 4.59 to 5.40 | |

Attempts 1 to 3 used the model of dcdfc81 on block runs of a scratch copy of the cells. A start with the outputs and the amplifiers' inputs held at vdd bursts for several microseconds at the cold crossing with low passives (ss, 1.71 V, -40 C): the differential outputs swing by up to 0.9 V while the inputs come back through R_f near 1.15 V and the input pairs turn on, then settle. With attempt 3's R_FR it took 7.1 to 7.3 us against the 5 us of row bias_startup_cases with Miller capacitors of 0.196, 0.208 and 0.229 pF, and 0.22 us with 0.169, 0.188 and 0.202 pF. With the kept R_FR (attempt 5) and 0.202 pF it bursts again, 7.18 us (sim startup on the crossings configuration, b4d9fa1). The case is that sensitive because the burst grows while the amplifiers are weak and lag far more than the lead covers, and the kept R_FR gives less damping at code 15 than the second cut's (131 against 363 uS). A switch that holds the amplifiers' inputs at vcm until some time after reset would remove the case; it is not built, and the case stands in signoff/pending. The corner rows of bias_startup_cases hold (2.33 us worst, ff_hot).

Passband on transistors against the model (make sweep on b4d9fa1, 1 GHz LO). The transistor runs are sim passband on b4d9fa1 (ss_cold and ff_hot) and `make docs-passband-7` on e788ed5, which holds the same cells and benches:

| corner, code | | centre (MHz) | centre error | -3 dB edges (MHz) | bandwidth (MHz) |
|---|---|---|---|---|---|
| tt, 7 | transistors | 5.829 | -2.85% | 3.233 to 8.426 | 5.193 |
| tt, 7 | model | 5.838 | -2.71% | 3.225 to 8.450 | 5.224 |
| ss_cold, 0 | transistors | 2.638 | +5.52% | 0.371 to 4.905 | 4.535 |
| ss_cold, 0 | model | 2.568 | +2.72% | 0.199 to 4.937 | 4.738 |
| ss_cold, 15 | transistors | 10.031 | +0.31% | 7.458 to 12.604 | 5.146 |
| ss_cold, 15 | model | 10.013 | +0.13% | 7.516 to 12.510 | 4.994 |
| ff_hot, 0 | transistors | 2.615 | +4.60% | 0.379 to 4.851 | 4.472 |
| ff_hot, 0 | model | 2.571 | +2.86% | 0.274 to 4.869 | 4.594 |
| ff_hot, 15 | transistors | 9.825 | -1.75% | 7.362 to 12.288 | 4.925 |
| ff_hot, 15 | model | 9.840 | -1.60% | 7.392 to 12.289 | 4.897 |

Tone by tone the two agree within 0.12 dB inside each band and within 0.30 dB over every tone of the five runs (the model's curve interpolated at the transistors' tones). The code-0 edges differ more than the levels do, because the transistor runs' first tone, at 0.4 MHz, lies inside the band: their low edge is extrapolated toward zero at DC, while the model's fine pass finds it near 0.2 to 0.3 MHz, where the levels are still within 0.1 dB of each other at 0.4 MHz. The transistor reading therefore overstates code 0's centre by about 2 to 3% and understates its width, and the model's reading is the one the rows use. At code 15 the model's band is 3.0% narrower than the transistors' at ss_cold and 0.6% narrower at ff_hot, where the second cut's was 5.7% narrower at ss_cold. A check of the switch profile with the nodes stepped instead of rf_in, a model step of a quarter, and G_x's growth across the band (0.105, 0.163 and 0.234 mS at 8, 10 and 12 MHz at ss_cold, code 15, against one value in the model, worth about 0.4%) did not explain it.

The model also changed. The banks are read by .ac at each code's IF, a conductance and a capacitance each, and the model carries the capacitive current of each bank. rf_in's bond wire is a state of the model, and the source, bond and pad come from the lines that the receiver deck draws. The fit raises a bench error where a check passes its bound: C_T's spread over the codes 1%, G_x 10% of the node's real part, the amplifier fit 0.1 dB and 0.1 deg, and the switch's peak 0.9 to 1.3 times the switch bench. It also prints the switches' dead time a period (no switch above 10% of the bench's conductance: 136, 206 and 94 ps at tt, ss_cold and ff_hot) and the gap between adjacent switches' 50% conductance crossings (58 to 60 ps at tt, 80 at ss_cold, 52 at ff_hot, against the 16 to 32 ps that the lo rows read at the gates). model_gain reads model and transistors over the same settle and window, and the code-15 transient carries a second tone at LO - IF, so the image at -IF is compared too (row model_image_agreement, 1 dB). At tt: gain errors 0.044, 0.056 and 0.043 dB at codes 5, 10 and 15, image 0.194 dB (sim model_gain on dcdfc81 with the model changes and the port of section Port, before the third cut's banks).

Waveforms of the rx wanted deck at tt from the clean-clone CI run of 7dbf7a2 (the signals the bench saves: pins, port, board supply currents; 600 ns): from 300 ns I and Q swing 44.7 mV peak to peak differential with Q 89.9 deg behind I, the outputs' common mode sits at 0.448 V from 20 ns on (0.4497, 0.4489 and 0.4488 V at 20, 100 and 300 ns), the mean differential offsets are -0.32 and +0.15 mV, and the board currents are 4.78 mA on vdd (4.72 to 4.85) and 2.88 mA on vdd_lo (2.75 to 2.98). The gates and the nodes are not saved by the bench and were not read again in this cut.

### Fourth cut: a trim share in R_FR

Where passives and transistors part, the third cut's band spread. The antenna's share of each node's damping, 1/(4 (R_S + R_sw)), does not follow the trim, while C_T does, and the lead's R C follows the passives while the lag it cancels follows the transistors. The model on block runs of this tree (before the change, codes 0 and 15, a scratch configuration with a command bench that runs the block runs and the fit at each corner and crossing) put the bandwidth at 4.30 to 5.97 MHz: 4.34 and 4.30 at ss, 1.71 V, -40 C with low passives (trim 28), and 5.97 at code 15 at ff, 1.89 V, 85 C with high passives (trim 3).

rfr_bank now has a trim share: five units switched by the trim code itself, 3.3 uS an LSB at tt, and its base is lowered by 13 LSB, so the node's damping at tt is as before. Where the resistors are low the trim code is high and C_T large, so the share adds damping there, and the reverse where they are high. A share that cancels the whole of the antenna's spread over the trim (6.6 uS an LSB) over-corrects. At ss_cold (trim 5) and ss, 85 C, high passives (trim 3) the antenna's share is already small, since R_sw is high at ss, so those bands fell to 4.24 to 4.37 MHz, and at the high trim codes code 0's low edge went into the DC null (centre +7.6 to +8.5%). Half the share leaves the rest to the process. The corners held the band before because there the passives' and the transistors' spreads cancel, and at the crossings they add up.

A lead 7% under the lag at tt (0.215 pF) took the hot crossings with high passives from 5.50 to 5.44 MHz at their widest. Then the Miller capacitor went from 0.20 to 0.22 pF for the loop's margin with mismatch (section Baseband amplifier, Input hold and loop margin with mismatch), which adds lag at every corner, and with the shorter lead ss_cold's code 15 fell to 4.378 MHz, past the project's row. The lead is therefore 0.23 pF again.

The attempts, all on the model at a 1 GHz LO at the three corners and the four crossings. Attempts 1 to 4 edit the fitted parameters of each corner (G_FR by the share times the corner's poly factor, C_FI by the lead's ratio), the others are the cells on their own block runs (study runs under build/, not committed):

| Attempt | change | codes read | bandwidth (MHz) | worst IF error | why not kept |
|---|---|---|---|---|---|
| 0 | third cut, this tree | 0, 15 | 4.30 to 5.97 | 5.9% (ff, 1.89 V, 85 C, high, code 0) | the crossings spread by -14% and +19% |
| 1 | trim share 6.6 uS an LSB | 0, 15 | 4.24 to 5.61 | 8.5% (ff_hot, code 0) | ss_cold and ss at 85 C with high passives too narrow, ff_hot's code 15 too wide |
| 2 | as 1, lead 0.93 of its value | 0, 15 | 4.23 to 5.48 | 8.5% | the same |
| 3 | trim share 3.3 uS, lead 0.93 | 0, 7, 15 | 4.48 to 5.44 | 5.5% (ff_hot, code 0) | built as attempt 5 |
| 4 | trim share 3.3 uS, lead 0.96 | 0, 7, 15 | 4.48 to 5.50 | 5.5% | the code-15 bands at the hot crossings with high passives wider |
| 5 | attempt 3 in the cells, Miller 0.20 pF | 0, 4, 7, 10, 15 | 4.483 to 5.501 | 5.55% (ff_hot, code 0) | the loop's margin with mismatch needed a larger Miller capacitor |
| 6 | as 5, Miller 0.22 pF | 0, 4, 7, 10, 15 | 4.378 to 5.417 | 5.65% | ss_cold, code 15, 4.378 MHz, past the project's row |
| 7 | as 6, lead 0.97 | 0, 7, 10, 15 | 4.485 to 5.485 | 5.62% | ss_cold, code 15, 4.494 MHz, at the row's edge |
| 8 | trim share 3.3 uS, lead 0.23 pF, Miller 0.22 pF (kept) | 0, 7, 10, 13, 15 at tt, ss_cold, ff_hot and the two crossings with high passives | 4.487 to 5.540 | 5.59% (ff_hot, code 0) | |

With attempt 8 the corners hold 4.557 to 5.399 MHz (-8.9% to +8.0%) over the codes read. At the crossings the narrowest band is code 0 at ss, 1.71 V, 85 C with high passives (4.487 MHz) and the widest code 13 at ff, 1.89 V, 85 C with high passives (5.540 MHz). Both sit at trim 3, so no trim share can separate them. They differ in process: at ss R_sw is high and the amplifier lags more, at ff the reverse, and the ratio of the two widths, 1.235, is beyond the 1.222 that 5 MHz +-10% allows. A lead that follows the transistors (a part of it inside the amplifier) would be needed to close it, and it is not built. The aim of 5 MHz +-10% at every corner and crossing is therefore missed at the crossings, and stays in signoff/pending with its figures. The if_sweep rows at all 16 codes are in the results table and, at the crossings, in `doc/crossings.md`.

The share costs damping at ss_cold (trim 5) and adds it at ff_hot (trim 24). The IF errors at code 0 follow the band's upper edge, since the DC null holds the lower one: +5.59% at ff_hot against +2.86% before. Codes 2 to 5 still sit 2 to 4% low at every corner, and the half unit in R_FI's base was not centred again, since it moves every code by the same 0.25 MHz and code 0 is the highest.

Passband on transistors at the two extremes of attempt 5 (sim passband on the crossings configuration, on the tree of attempt 5 with the lead at 0.215 pF and the 0.20 pF Miller capacitor): ff, 1.89 V, 85 C, high passives, code 15: centre 9.806 MHz (-1.94%), 7.033 to 12.579 MHz, 5.546 MHz wide, against 5.445 on the model (2816 CPU s for both transients); ss, 1.71 V, 85 C, high passives, code 0: centre 2.550 MHz (+1.99%), 0.382 to 4.717 MHz, 4.335 MHz wide, against 4.483 on the model, whose fine pass puts the low edge below the transistor runs' first tone at 0.4 MHz (section Model, third cut). The model reads code 15 about 2% narrow, as at ss_cold in the third cut.

## Crossings

`make crossings` runs the benches at the crossings of the specification's ranges (ss at 1.71 V and 85 C with high passives, ff at 1.71 V and 85 C with low passives, ss at 1.71 V and -40 C with low passives, ff at 1.89 V and 85 C with high passives, and the receiver with a 0.8 GHz LO at tt and ss_cold) and writes `doc/crossings.md`, which names its generator and commit. It runs outside CI. The committed table comes from commit 40e4b96, the second cut with the receiver on the extracted core. Two of its rx rows say "run failed" beside their figures: signoff sim judges every row at the corner it runs, so the power row, which the specification states at tt, missed at the two fast crossings (15.7 and 14.9 mW) and sim exited with 1. The generator now tells a missed row from a run that gave no figure.

Receiver at the crossings, before and after the extraction (no mismatch sample). The schematic-core figures come from the sim runs of the margin work, the extracted ones from `make crossings` on 40e4b96:

| Crossing | trim | gain (dB) | image rejection (dB) | S11 (dB) | S11 on the schematic core (dB) | first cut S11 (dB) | own-row misses |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, 85 C, high passives | 3 | 27.98 | 18.95 | -8.58 | -11.01 | -8.77 | none (LO edge 57.1 ps in the worst sample, row lo_edge_hot) |
| ff, 1.71 V, 85 C, low passives | 24 | 25.74 | 17.93 | -14.52 | -17.12 | -13.45 | none (gain error 2.07%, row amp_gain_error_lowvdd) |
| ss, 1.71 V, -40 C, low passives | 28 | 24.94 | 18.27 | -13.85 | -17.51 | -12.33 | none |
| ff, 1.89 V, 85 C, high passives | 3 | 28.75 | 17.88 | -11.40 | -13.63 | -12.18 | none |
| tt, 0.8 GHz LO | 13 | 27.26 | 17.97 | -15.49 | not run | -14.50 | none |
| ss_cold, 0.8 GHz LO | 5 | 28.67 | 19.06 | -10.73 | not run | -9.83 | none |

Image rejection before the extraction was 18.39, 17.71, 17.97 and 17.57 dB at the first four crossings. The extraction costs S11 2.3 to 3.7 dB at the crossings, as at the corners, and the worst crossing, ss at 85 C with high passives, keeps 0.58 dB to the -8 dB row and misses the -9.5 dB target by 0.92 dB.

The trim codes at the crossings run from 3 to 28, so three codes remain at each end of the range.

The table of commit 16b6844 had one miss: the start with the outputs and OTA inputs held at vdd and a 1 us ramp settled in 9.77 us at ss, 1.71 V, -40 C with low passives, against 5 us. The 2 MOhm across C_f (section Baseband amplifier) mends it: 0.039 us on 40e4b96. The slowest case of that table is now the held start at ff, 1.89 V, 85 C with high passives, 3.98 us against 5.

### Receiver at the crossings on the fourth cut

`make crossings` on 3367259 (27 runs, none failed) wrote `doc/crossings.md`. Its rx cases:

| Crossing | trim | gain (dB) | image rejection (dB) | S11 (dB) | mirror suppression (dB) |
|---|---|---|---|---|---|
| ss, 1.71 V, 85 C, high passives, nominal / 3 samples | 3 | 27.14 / 26.73 to 27.29 | 18.33 / 17.94 to 18.46 | -10.11 / -10.59 to -9.95 | 60.3 / 53.3 to 63.3 |
| ff, 1.71 V, 85 C, low passives | 24 | 25.95 | 18.29 | -15.46 | 55.0 |
| ss, 1.71 V, -40 C, low passives | 28 | 25.05 | 18.57 | -14.42 | 56.1 |
| ff, 1.89 V, 85 C, high passives, nominal / 3 samples | 3 | 28.05 / 27.69 to 28.18 | 17.27 / 16.91 to 17.37 | -14.02 / -14.80 to -13.82 | 61.2 / 52.0 to 58.3 |
| tt, 0.8 GHz LO | 13 | 27.28 | 17.99 | -15.78 | 63.2 |
| ss_cold, 0.8 GHz LO | 5 | 28.03 | 18.54 | -11.74 | 57.5 |

Image rejection with the samples is 16.91 dB at worst (ff, 1.89 V, 85 C, high passives), against 16.62 dB without samples on the third cut, and S11 -9.95 dB at worst (ss, 85 C, high passives), against -11.10 dB, since the trim share takes damping away at trim 3. Both hold the 16 dB and -9.5 dB targets. if_sweep over all 16 codes in the same run: 4.487 to 4.970 MHz at ss, 85 C, high passives, 4.732 to 5.194 at ff, 1.71 V, 85 C, low passives, 4.678 to 5.111 at the cold crossing with low passives, and 4.794 to 5.546 MHz (+10.9%) at ff, 1.89 V, 85 C, high passives, with the IF within 4.47% at every code.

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

### Second cut

The second cut's receiver transients cost several times the first cut's figures on this machine, and we could not take an idle measurement in this pass, since every run was made beside other simulations. Figures with the load average of the machine at the time:

| Run | load | CPU a 700 ns transient (s) |
|---|---|---|
| first cut (f4d17b4), tb at tt, schematic | about 5 | 461 |
| second cut, rx at tt, schematic core, from the sim runs of the margin work | about 7 | 623 |
| second cut, rx at the three corners and four crossings, same runs | 4 to 13 | 504 to 664 |

The first cut's own notes give 134 s for the same tb run alone. The bench limits (`minutes`) are 60 for rx and passband and 45 for blocker and tb, so that a loaded CI run does not stop a transient that is merely slow.

The CI rehearsal of commit 16b6844 took 93 minutes on this machine with other simulations beside it, and the rx bench 5264 s of it: twelve points, each a calibration and then its two transients one after the other, four points at a time. Three changes cut it:
- KLU in place of Sparse as ngspice's matrix solver. On the same tt transient, run side by side: 223.7 s against 290.1 s, gain 27.282 against 27.274 dB, S11 -13.005 against -12.978 dB, power equal to 0.001 mW. KLU stopped 6 of the 24 rx transients of the sim runs below with "Timestep too small" within the first 0.02 ps, every time at tt or ss_cold and the same deck every time it was rerun, so receiver.run reruns such a deck with Sparse and says so on stderr.
- 600 ns in place of 700 ns at the 10 MHz IF: 300 ns of settling, then three whole IF cycles. deck.stop_for gives a lower IF its next whole cycle (700 ns at codes 0, 5 and 10). From the same tt runs, projected over 300 to 600 ns against 300 to 700 ns: gain 27.269 against 27.274 dB, image rejection 18.143 against 18.143 dB, S11 -13.006 against -12.978 dB. Settling of 200 ns was rejected: gain -0.047 dB and image rejection -0.057 dB against 300 ns.
- The rx bench runs its wanted and image transients side by side, one ngspice thread each, so that a point takes one transient's time.

Tried and not kept, each against the same deck: a 15 or 20 ps step ceiling in place of 10 ps (214.7 and 221.2 s against 222.0 s, since the edges set the step and each step then takes more iterations), device bypass (about 14% less CPU, but S11 moved by 0.55 dB and gain by 0.13 dB in a tt sample), reltol 3e-3 in place of 2e-3 (83,082 time points against 87,425 in the tt sample 2 deck, 5% fewer, with no CPU gain measurable beside this machine's own spread), and a 1 ps first step, which let 4 of the 6 decks that KLU stopped start on KLU but not the other two.

A 100 ns part of the tt deck with `rusage all` spent 68% of its time loading the devices, 16% factoring and 5% solving, with 3.5 Newton iterations a time point and 14% of the time points rejected.

CPU of a 600 ns receiver transient (rx at tt, ss_cold and ff_hot with the locked samples, sim of this change, 24 transients, eight at a time):

| Solver | transients | CPU (s) |
|---|---|---|
| KLU | 18 | 192 to 213 |
| Sparse, after KLU stopped | 6 | 237 to 259 |
| KLU, the tt sample 2 wanted deck alone on the machine | 1 | 220 |

The lone run took longer than the same deck beside seven others, so this machine's speed moves with more than its own load. With about 24 runs on the eight vCPUs (`make crossings` beside the 20-sample run of section S11 and image rejection) a receiver transient took about 1000 s of CPU, so more runs than vCPUs cost throughput as well as time; the Makefile keeps signoff at four jobs, about eight ngspice runs. The aim of 3 CPU minutes for a 700 ns transient on an idle machine is not met: the 600 ns transient takes 3.2 to 3.7 minutes. The wall time of the rx sim at one corner (four points, eight transients) was 218 to 274 s. Blocker at tt took 210 s of CPU.

The CI rehearsal of commit c172b30 (clean clone, `.ci/run`, with the two passband runs of section Passband beside it) took 1184 s. Its bench table gives the rx bench 6720 s of analysis over 62 ngspice runs (24 transients, 6 Sparse reruns and the calibration decks), with the transients at 198 to 360 s, and blocker 254 s.

### With the model and the flow

The model_gain bench adds nine receiver transients to CI, and if_sweep, logic_flow and the planted fault rfi_half_bit (if_sweep at the three corners) add a few minutes more. The clean-clone CI of 45be822 (`.ci/run` in an empty folder) took 1830 s, over the 30-minute aim: spec 1447 s, faults 253 s, model_gain 3372 s of analysis. The model's tones were then summed relative to the LO and held for 8 steps (a code's run 8.3 to 5.3 s), if_sweep runs four model codes at once, and model_gain stops after 200 ns of whole IF cycles (section Model). The clean-clone CI of e5dc2b6 took 1435 s: spec 1227 s, faults 116 s.

| Bench | points | ngspice runs | analysis (s) | longest (s) |
|---|---|---|---|---|
| rx | 12 | 63 | 5155 | 291 |
| model_gain | 3 | 38 | 2449 | 291 |
| lo | 40 | 40 | 210 | 7.5 |
| blocker | 1 | 3 | 206 | 196 |
| cal | 18 | 48 | 159 | 8.5 |
| if_sweep | 3 | 23 | 46 | 8.7 |
| all | | | 8238 | |

In model_gain KLU stopped at its first step in 6 of the 9 transients, which then ran again on Sparse.

### With the third cut

The clean-clone CI run of 7dbf7a2 took 3441 s, and its first half shared the machine with four other ngspice runs (the passband runs of section Model, third cut). ngspice's analysis time summed to 19514 s over all benches, against 8238 s in the CI run of e5dc2b6: rx 12579 s (longest single run 619 s), model_gain 5763 s (683 s), blocker 564 s, if_sweep's ngspice block runs 88 s. The transients have as many time points as before (95435 against 94742 in the rx wanted deck at tt), but each point costs more: the rx wanted deck at ss_cold took 336 s against 215 s with the port changes alone, both on a shared machine, so most of the increase comes with the third cut's banks (84 lead capacitors, 21 a bank, and 16 inverters in the baseband) and the rest from the shared machine. The model runs of if_sweep cost about 15 CPU minutes a sweep (two passes over 16 codes, 15.5 us of model time a code), and CI runs four sweeps and one more for the planted fault. CI therefore misses the 30-minute aim on 8 cores; the split of the increase between the devices and the shared machine was not measured on an idle machine (signoff/pending).

### With the fourth cut

Units of the kit's MIM that share both nodes are now one instance each, with m and mult at their count (rfi_bank's 21 lead capacitors a bank become 7, bb_amp's C_in, couplings and CMFB capacitors 50 an amplifier become 17, the replica's 90 become 7), and the four R_FR banks share one set of code inverters. The MIM that the signoff headers load (the kit's combined models) is a single capacitor with no series resistors, and it declares mult, which scales its mismatch term by 1/sqrt(area x mult). The kit's older spice library declares mf instead, and there the MIM carries two series resistors and two internal nodes. A scratch run with the combined models and 30 seeds gave 0.044% sigma for one 10 um unit, 0.052% with m=4 mf=4 (mf ignored) and 0.023% with m=4 mult=4, so the groups are written with mult, as cl_bank and the decoupling already were. The design failure "closed-loop gain 0.93" (mult scales only the mismatch term) holds for these models. The grouping took the rx bench at tt from 248 and 249 s to 224 and 225 s a transient (sim rx at tt without samples, before and after, four transients on the machine at once), with gain, image rejection, S11 and power within 0.03 dB and 0.001 mW. The trim share then adds five resistors and five switches to each R_FR bank.

Each bench runs at most BENCH_JOBS simulations at once (benches/deck.py), which the Makefile sets to the cores over signoff's jobs (two on eight cores with four jobs), so that no more runs than cores share the machine. model_gain's three transients and its block runs and fit, and if_sweep's 16 model runs, now share those two places.

### CI of the fourth cut

The stop's CI of 42245f3 took 2137 s, and a clean-clone `.ci/run` of the same commit 2218 s (SIGNOFF PASS for both configurations; a Verilator build and a 36 s model run shared the machine for about a minute). From the files' times in that run: before robin_quad's sign-off about 240 s (apt, pytest 105 s, the builds, the logic benches, the drawn core's sign-off), then rx 0 to 834 s, blocker to 1041 s, if_sweep's three corners 884 to 1256 s on Icarus, model_gain's slow and fast corners only from 1245 s, when if_sweep left their places, to 1748 s, and the planted faults to 1961 s, of which rfi_half_bit (if_sweep at three corners) took 212 s.

| Bench | points | ngspice runs | analysis (s) | longest (s) |
|---|---|---|---|---|
| rx | 12 | 56 | 6282 | 287 |
| model_gain | 3 | 32 | 2189 | 281 |
| blocker | 1 | 3 | 274 | 266 |
| lo | 40 | 40 | 220 | 7.2 |
| cal | 18 | 48 | 159 | 9.5 |
| amp_loop | 9 | 9 | 83 | 15.1 |
| if_sweep | 4 | 31 | 70 | 9.7 |
| all | | | 9292 | |

The model's runs, not ngspice, held if_sweep: about 340 s of wall time a corner for two runs at a time. The model is now compiled by Verilator: a 10.5 us run took 0.24 s against 36 s in Icarus's vvp, with the same output to the printed digit (the sweep at tt on this change gave every code's figures as the CI run above; tests/test_rx_model.py checks the two builds on one run with the bond, banks, lead and high-pass in use). The build takes about 16 s a bench point. `make sweep` now takes 91 s for six sweeps, and pytest 18.5 s. `make test` runs the unit tests, the builds, the logic benches and the drawn core's sign-off side by side (at most three at once), then the receiver's sign-off alone.

The clean-clone CI of 92d56d8, with these changes, took 1837 s (SIGNOFF PASS for both configurations, faults caught): 72 s before robin_quad's sign-off, then rx 0 to 1011 s, if_sweep's four sweeps 48 to 56 s each (the three corners 1064 to 1124 s), model_gain 1120 to 1714 s with its three corners side by side, and the faults 1715 to 1769 s (rfi_half_bit 54 s). ngspice's analysis summed to 11101 s against 9292 s for the same decks in the run of 42245f3 (rx 7573 against 6282 s, its transients 269 to 354 s against 223 to 287 s), so this machine ran about a fifth slower than in that run, and at the earlier speed the run would have ended near 1550 s. The 30-minute aim is missed by 37 s on this run and stays in signoff/pending. The clean-clone CI of d015c0f (refactors of the model build, the noise post script and the docs rules, same decks) took 2288 s, with every figure of the table as in 92d56d8 and the analysis at 14078 s (rx 9784 s, transients up to 444 s). What holds the end now is model_gain: its three corners wait for the rx, blocker, cal and if_sweep rows ahead of them in the locked order, and each takes two waves of transients on its two places.

The rx wanted decks of that run at the three corners, read from their saved outputs, port and board currents (the deck saves no gate or node): from 300 ns the outputs' common mode is flat at 0.448, 0.427 and 0.468 V (tt, ss_cold, ff_hot) within 5.2 to 6.5 mV peak to peak, I and Q swing equally (45.6, 49.7 and 41.3 mV peak to peak), vdd draws 4.78, 3.33 and 6.68 mA and vdd_lo 2.88, 2.57 and 3.19 mA, steady from 100 ns on. The hold's release shows as a dip of the I output's mean between 100 and 200 ns (-1.2 mV at tt, -2.6 mV at ss_cold).

KLU stopped none of the transients of the fourth cut that were looked for: none in the CI runs of 42245f3 and 92d56d8 (rx, model_gain, blocker), none in the fourteen passband transients on 03c9769 (ss_cold at code 15 among them, 1527 CPU s a transient), none in the rx runs of `make crossings` on 3367259. The late stop of the third cut's ss_cold passband at code 15 (2.27 of 2.3 us, then Sparse) did not come back, and its cause is not found: the third cut's deck was not run again.

### CI of the drawn amplifier

The clean-clone CI of 046821f, the first with both blocks drawn, took 5550 s (SIGNOFF PASS for robin_quad, mixer_core and bb_amp, the planted faults caught, rfi_half_bit by if_accuracy_lo_low at 32.416%). ngspice's analysis summed to 35933 s:

| Bench | points | ngspice runs | analysis (s) | longest (s) |
|---|---|---|---|---|
| rx | 12 | 56 | 26361 | 1202 |
| model_gain | 3 | 32 | 7598 | 960 |
| blocker | 1 | 3 | 958 | 932 |
| lo | 40 | 40 | 425 | 21.0 |
| cal | 18 | 48 | 294 | 18.9 |
| amp_loop | 9 | 9 | 152 | 29.3 |
| if_sweep | 4 | 31 | 111 | 16.7 |
| all | | | 35933 | |

The lo and cal decks, which the amplifier's drawing did not touch, took 1.9 times their analysis in the CI of 42245f3 (425 against 220 s, 294 against 159 s), so this machine ran at about half that run's speed. The rx decks took 4.2 times theirs (26361 against 6282 s). Run again from the CI's own tt folder with two ngspice runs on the machine: the wanted deck as committed 841 and 715 s; with the 0.23 pF lead and the 0.22 pF Miller capacitor put back in its netlist 802 s (beside the 841 s run); with bb_amp's schematic in place of the lean extraction 643 s (beside the 715 s run). The drawn amplifier therefore adds about a tenth to a transient and the lead and Miller change about 5%. With the machine's 1.9 that leaves about a factor of 1.9 in the rx decks since 42245f3 that was not traced: the decks between 42245f3 and 966a3dd were not run on one machine side by side. The 30-minute aim and the 3-minute transient are missed and stay in signoff/pending.

The rx wanted decks of that run at the three corners, read from their saved outputs, port and board currents (the deck saves no gate or node): from 200 ns the outputs' common mode is flat at 0.448, 0.427 and 0.468 V (tt, ss_cold, ff_hot) within 6 to 7.4 mV peak to peak, I and Q swing equally (46.1, 49.8 and 42.2 mV peak to peak from 450 ns), vdd draws 4.78, 3.33 and 6.68 mA and vdd_lo 2.88, 2.57 and 3.19 mA, steady from 200 ns on, as in the run of d015c0f with the schematic amplifier. The longest single transient of the run was 1202 s (20 CPU minutes, rx at ff_hot).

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
| bb_amp layout | loop margin 49.79 deg in a sample at ff, -40 C, and the gain 2.2% low at ff_hot alone | every spine at the block's edges: fbp beside ga in every channel (28 fF more across C_f), d1 out to the left edge and back | spines near their ports, b mirrored, ga beside only its input and cm1: 51.99 deg |
| bb_amp layout | CMFB margin alone 62.9 deg against 87.1 on the schematic at ff_hot | the common nets, cms among them, ran out to the left edge and back | the common nets' spines near their ports: 83.0 deg |
| lean netlist | loop margin 52.26 deg and gain error 1.90% at ff_hot | resistor units merged into whole resistors put half of R_dc's poly on d1 | pieces of at most 1000 um, the schematic's R_dc legs: 54.01 deg and 1.00% |
| bb_amp layout | start from held outputs 5.23 us at ss_cold against the 5 us row | the drawn inputs' capacitance kept them near 1.2 V when the 95 ns hold fell, and the R_FI loop burst as the pairs turned on | hold switches of W 1 in place of 0.42: 0.45 us, 3.84 us at worst at the crossings |
| model fit | the sweep stops at tt and ss_cold on the drawn amplifier | the one-pole, one-high-pass amplifier form misses R_f drawn as a line (0.12 and 0.15 deg against 0.1) | open, in signoff/pending |
| rx bench | S11 -6.8 dB at ss_cold | the node's real part falls at ss_cold with high resistors, the amplifier's larger lag and a higher R_sw | fixed R_FR from 7.23 to 3.97 kOhm (section S11 and image rejection) |
| rx bench | output common mode drifted from 0.546 to 0.626 V through the measurement window | every LO phase started low, so no switch conducted in the operating point, rf_in floated behind the 1 nF DC block, and the block recharged through the nodes for about 600 ns | phase 0 is centred on t = 0, so switch 0 conducts in the operating point. The common mode is then flat at 0.597 V from the start, and at tt gain moved from 27.63 to 27.43 dB and S11 from -12.3 to -11.7 dB |
| rx bench | two runs stopped with "time is not increasing" | wrdata printed 9 digits, and ngspice took steps finer than that near 700 ns | 15 digits, and the reader keeps the last row of a repeated printed time while still failing on time that goes backwards |
| lo_buffer | gap 14.12 ps at ff_hot and a 65.1 ps edge at ss, 85 C | the lower common mode slows the gate's fall, and the first cut's last stage was too weak at the hot slow crossing | re-sized chain and last stage, gap trim 2.185 um |
| mixer_core layout | core_gap 11.67 ps at ff_hot on the first drawn core | the drawn core carried the first cut's buffer sizes, and the extracted loads shorten the gap | drawn with the re-sized buffer, 15.87 ps |
| mixer_core layout | LVS device count 40 against 36 | dummy fingers with the gate on vss and both sides on the node are not dropped | dummy gates tied to their own node, so the dummy is shorted |
| mixer_core layout | 22% more CPU in the receiver transient | Magic writes each finger as its own device | parallel fingers merged by tools/lean_netlist.py |
| bb_amp | output common mode 19.4 mV under vcm at ff_hot | at vdd/4 the CMFB sense pair went into triode against its 0.75 V diode load | CMFB diode and mirror W 16, L 1 |
| bb_amp | start from held outputs never settled at ss_cold | longer first-stage loads raised its output resistance, and the differential loop burst when the input pair turned back on while the node was overloaded | the first cut's first stage kept, gain error taken from the couplings and C_in/C_f instead |
| rx bench | runs stopped at the 20-minute bench limit | the receiver transient costs several times more CPU under load on this machine | limits of 45 minutes for rx and passband, 30 for blocker and tb |
| robin_quad | power 14.198 mW at tt against 14 mW in the CI rehearsal of 16b6844 | the extracted gate and ring nets load the LO buffers, 5.16 mW from vdd_lo in the receiver deck | bb_amp's PMOS sources W 175 to 160, 13.761 mW |
| bb_amp | start from held outputs 9.69 us at ss, 1.71 V, -40 C, low passives | 3 MOhm across C_f returned the OTA inputs so late that the differential loop burst as the input pairs turned on | 2 MOhm, 0.211 us |
| rx bench | CI rehearsal of 16b6844 took 93 minutes | twelve rx points, each with two 700 ns transients one after the other, on Sparse | KLU with a Sparse rerun, 600 ns at the 10 MHz IF, the two transients side by side |
| rx bench | KLU stopped 6 of 24 transients with "Timestep too small" within 0.02 ps of the start | not found; the same deck stops every time, and a 1 ps first step or another tolerance lets it pass | the bench reruns such a deck with Sparse and says so |
| model | centre 5.1% low at code 0 and bandwidth 5 to 8% wide against the transistors, and centre errors jumping between codes 5 and 6 | ideal 25% switches carried rf_in's charge between paths; a one-pole amplifier fit read the R_f-C_f lead as no lag | measured switch conduction through the LO period, and a band-pass amplifier fit (section Model) |
| if_sweep | code 0's centre read -0.4% where a 0.1 MHz grid gives +10.9% | the low edge was interpolated across DC between tones 1 MHz apart, over the amplifier's null | tones on each side of DC in separate runs, a fine pass near DC and the edges, a fit of the slow mode (section Model, third cut) |
| bb_amp | loop phase margin 51.4 deg at ss, 1.71 V, -40 C, low passives with the R_FI lead | the lead capacitors load each output with up to 4.5 pF at code 15 | Miller capacitor 0.17 to 0.20 pF |
| bb_amp | start from held outputs 7.18 us at ss, 1.71 V, -40 C, low passives with the third cut's banks | the differential loop bursts while the input pairs turn back on, with less R_FR damping at code 15 than before; the case passes or fails with small changes of the Miller capacitor | not mended: an input hold switch timed from reset (signoff/pending) |
| bb_amp | an input hold to vcm left ga at 1.45 V | bias_gen's vcm divider (about 75 kOhm) took the charge of 4 x 13 pF and rose to 0.90 V | each input tied to its feedback pin, so the outputs' common mode sets it |
| bb_amp | outputs railed while the inputs were held at the node | the amplifier is open loop while held, so its offset is amplified | the hold across C_f keeps the loop closed |
| bb_amp | loop margin -21 deg while held | a low-ohmic switch across C_f makes the feedback factor near 1 | W 0.42 L 1, about 17 kOhm, 72.8 deg while held |
| robin_quad | mirror suppression 54.2 dB at tt (77.7 dB with the hold tied low) | the hold released at 140.6 ns, and the nodes' transient reaches the 300 ns window | one cycle of hold, 58.4 dB; not mended further (row 20 dB) |
| bb_amp | held start 4.92 us at ss, 1.71 V, 85 C, high passives (0.25 us before the hold) | the input pairs turn on with the outputs near vss, and the first stage's swing reaches the drivers through their couplings | not mended; 0.08 us under the row's 5 us, outside CI |
| amp_loop | 43.65 deg in a mismatch sample whose own loop has 50.12 deg | the probe's two copies of the baseband drew different mismatch | one copy and two analyses |
| bb_amp | loop margin 49.81 deg with mismatch at ss, 1.71 V, -40 C, low passives | margin falls with the amplifiers' current, which bias_gen moves for both | Miller capacitor 0.20 to 0.22 pF, 52.70 deg |
| rfr_bank, rfi_bank | bandwidth 4.30 MHz at ss, 1.71 V, -40 C, low passives and 5.97 MHz at ff, 1.89 V, 85 C, high passives | the antenna's share of the damping does not follow the trim, and the lead's R C follows the passives, not the lag | a trim share in R_FR, 4.49 to 5.54 MHz over the codes read (section Model, fourth cut) |
| robin_quad | damping resistor 9.6 ohm where the netlist said 3 ohm | the kit's res_generic_po leaves out its contacts | a piece in series for the contacts, sized on the rail |
| CI | the clean-clone run of 45be822 took 1830 s against the 30-minute aim | model_gain's nine transients of 600 to 700 ns, and a sum of 21 sines at every model step | model_gain over 200 ns of whole IF cycles, the tones summed relative to the LO and held for 8 steps, four model codes at once: 1435 s (section Simulation cost) |
| noise bench | the noise figure was not measured in the clean-clone CI of 42245f3, with SIGNOFF PASS since the row is a stretch | the R_FR code inverters, moved into the baseband in the fourth cut, fell in no block of the post script, which stops on such a device | the inverters are counted with the banks; 24.60 dB, banks 0.22% (sim noise at tt) |
| model | the Verilator build of rx_model.sv stopped on "profile entry out of range" at w_hp | Verilator's $sscanf matched "w%d" on w_hp, where Icarus's did not | the switch profile's names are read by their characters; both builds give the same output (tests/test_rx_model.py) |
| model | the fit stopped at tt and ss_cold on the drawn amplifier (0.1219 and 0.1514 deg against 0.1) | the drawn R_f's current turns along its poly line, which one high-pass does not follow | the line's pole on the high-pass, fitted with w_hp over every code: 0.032 and 0.076 deg |
| rfi_bank, bb_amp | bandwidth 13.1% at tt and 21.8% at ss_cold on the drawn amplifier | its wiring lowers the closed-loop pole by about a fifth, and the 0.23 pF lead under-cancels the lag | lead 0.29 pF and Miller capacitor 0.24 pF: 6.04% and 9.07% |
| bb_amp | loop margin 49.82 deg with mismatch at the cold crossing with low passives and a 0.27 pF lead | the lead capacitors load the outputs | Miller capacitor 0.22 to 0.24 pF, 51.89 deg with the 0.29 pF lead |

## Open

- The drawn amplifier's cold crossing (ss, 1.71 V, -40 C, low passives) keeps 51.89 deg in the worst of five samples with the 0.29 pF lead and the 0.24 pF Miller capacitor (signoff sim on the crossings configuration, cells of 046821f; section Baseband amplifier layout, In place, before and after), 1.9 deg over the specification's 50 deg, and no row runs it.
- ss_cold's bandwidth on the model keeps 0.93% to the project's 10% row (9.07%, code 15 narrowest at 4.546 MHz) on the drawn amplifier; the lead follows the passives and the lag the transistors, as at the crossings.
- Dummies missing in the drawn amplifier: the output drivers have a vss dummy at their source end only (25 fingers leave an outn strip at the other end); the CMFB diode and mirror, the nbias devices, the top sources and pbias have none of their own; the fold sinks' centroids are 0.043 um apart and the cascodes are mirrored, not interleaved.
- The baseband's estimated wire loads between blocks (300 fF on each node, 150 fF on each output, 100 fF on each inverted code line) stay until the baseband is drawn; the amplifier's own wiring is in its extraction.
- Magic's 4.5% between a MIM's plates beside the device may double the kit model's perimeter term; not settled. Read in the kit's Magic tech file: its extraction puts the MIM planes after metal5 in the plane order (its own comment says so), so the MIM's capm does not shield the metal4 top plate from the metal3 bottom plate, and the metal4-over-metal3 overlap (84.03 aF/um^2, 4.2% of the MIM's 2 fF/um^2) lands between the plates across the whole unit. The extraction is used as Magic writes it. The drawn amplifier's closed-loop gain alone is 0.9% above the schematic's, which the extracted plates do not explain; not traced.
- The amplifier's channels and spines take about 40% of its 93,044 um^2.
- The datasheet's passband plot sets the model of make sweep on 046821f against the transistor runs of 03c9769 (schematic amplifier, 0.23 pF lead). `make -j3 docs-passband-tt-0 docs-passband-tt-7 docs-passband-tt-15` on 046821f's cells stopped at the passband bench's 60 minutes, six 2.5 us transients on the machine at once; the runs were not made again.
- The start from held outputs takes 3.85 us at ff, 1.89 V, 85 C with high passives (1.15 us under the row's 5 us) and 3.38 us at ss, 1.71 V, 85 C with high passives, since the input hold (section Baseband amplifier, Input hold); `tools/crossings.py --bench startup` on 63bb81b, the drawn amplifier (4.92 and 4.44 us on the schematic amplifier, make crossings on 3367259). No row runs the hot crossings.
- The receiver runs at the crossings outside CI only (make crossings, doc/crossings.md): on the fourth cut image rejection is 16.91 dB at worst (ff, 1.89 V, 85 C, high passives, sample 3) and S11 -9.95 dB at worst (ss, 1.71 V, 85 C, high passives, sample 1). The blocker bench runs only in CI at tt.
- The LO gap holds about 2.9 sd at each end of its window on the schematic and less on the extracted core, against a 3 sd aim. A skewed last stage that makes the gap one delay would change the drawn core.
- The core row (core_gap) runs no mismatch sample.
- The fold sinks still give 66.6% of the amplifier's noise (section Noise), and the noise figure estimate is 24.6 dB against the 6 dB stretch.
- LO power is 4.73 mW against the plan's 3.5 mW (5.16 mW on the extracted core in the receiver deck), and R_sw 12.55 ohm at tt against 8 to 12 ohm.
- A 600 ns receiver transient takes 3.2 to 3.7 CPU minutes, over the 3 minute aim for 700 ns (section Simulation cost).
- After a start with the outputs at vdd the OTA inputs return through R_dc (C_in + C_f), a time constant of about 28 us with 2 MOhm (42 us before), and the return itself was not measured again. No row covers it.
- The vth divider draws its current at all times. It is not switched off after calibration.
- The comparator's offset comes from a scratch deck with 20 samples a corner. The project has no offset bench or row.
- In d_cosim cal_sar's outputs take their reset values at the first clock edge after rst_n falls (16 ns), not at once as in Icarus (section Calibration logic). The benches' trim step moved with it.
- The mirror suppression that the rx bench reads is the tail of the start transient at -IF, which the hold and the release synchroniser move later (section Calibration logic); the steady mirror of the wanted tone is not read by any bench. The row's 20 dB holds with 36 dB to spare (56.5 dB at ss_cold, CI of 42245f3).
- The ripple on vdd_lo is 8.8 mV peak to peak with the damped decoupling (section Port), above the 2 mV estimate; the lo rows read the gates from an ideal supply, and the gates in place did not move.
