Design review
=============

The architecture plan was reviewed before any circuit was drawn, and its
faults were fixed in the plan. A second reading of the corrected plan added
four cases (R1 to R4). A reading of the first transistor cut, with runs at
the crossings, added cases 12 to 19, the runs on the extracted core cases
20 to 22, the model and the logic's flow cases 23 and 24, and a review of the drawn core, the model and the flow, with runs of the fitted model on a fine tone grid, cases 25 to 34, and a review of the third cut (phase lead on R_FI) with runs at the crossings, cases 35 to 38. The table keeps each finding with the
case that shows it, how we fixed it, and the test or run that now covers it. Figures quoted
here come from ``signoff sim signoff/robin_quad.toml BENCH --corner tt`` on
the schematics unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The match equation put gamma outside the parallel combination with
       R_sh, so R_B came out at 853 ohm and S11 at -7.5 dB at ss_cold.
     - blocker
     - Z_in aimed at 75 ohm at the IF, G_B = 2.33 mS (R_B = 430 ohm). With
       R_sw at 17 ohm and the amplifier's lag spread the fixed R_FR was
       lowered to 3.97 kOhm to hold S11 at ss_cold.
     - Row s11 at every corner (bench rx).
   * - 2
     - C_T was sized from the impedance pole. The node voltage is damped by
       G_B + 1/(4 R_S), so 125 pF gave a 13.6 MHz band and 9.8 dB of image
       rejection.
     - blocker
     - C_T = 413 pF a node, R_FI unit 10.8 kOhm, replica 41 pF and 48 kOhm.
     - Rows image_rejection and oob_rejection (benches rx and blocker);
       tests/test_rx_model.py checks that the model's load-less case gives
       1/(pi N R_S C).
   * - 3
     - Gating each NAND on the neighbours' switch gates makes the gap the
       whole chain delay, 284 to 592 ps, so no gate pulse forms.
     - blocker
     - Each channel is gated on its neighbours' NAND outputs, and the driver
       chain is skewed (high-threshold first inverter, weak second
       pull-up) to bring the gap from 55 ps to about 21 ps.
     - Bench lo and the rows lo_gap, lo_gap_max, lo_pulse and lo_edge at
       0.8 and 1.0 GHz, every corner.
   * - 4
     - With switch k on during the k-th quarter period, x = (v0 - v2) +
       j(v1 - v3) puts the upper sideband on -IF.
     - serious
     - x = (v0 - v2) - j(v1 - v3), and R_FI crossed for +IF in that x
       (see R4 for the pins).
     - tests/test_if_project.py: an ideal four-phase sampler fed LO + delta
       returns +delta, and swapping I and Q flips the image. Row
       function_typical on the whole receiver.
   * - 5
     - A noise-sized first stage leaves gm2 near 3 mS into the 480 ohm load
       of code 15, a 13% gain error, and no power to fix it.
     - serious
     - First stage sized for bandwidth, class-AB second stage into the load,
       2.46 mA an amplifier at tt.
     - Row power (bench rx). Bench amp_loop prints gain_error_pct at codes 0
       and 15, held by the row amp_gain_error.
   * - 6
     - The lock implies 34 whole-receiver transients and 18 calibration runs a
       CI run; at 12 CPU minutes a transient CI would not finish on two cores.
     - serious
     - Saved nodes only, trapezoidal integration at reltol 2e-3 with a
       10 ps step ceiling, checked against a tighter reference run (design
       notes, section Simulation cost). About 2.5 CPU minutes a transient.
     - The CI log prints the CPU time of each bench.
   * - 7
     - A regular PMOS input pair at ss_cold leaves 60 mV for the tail, and the
       bandwidth collapses where it is needed.
     - serious
     - pfet_01v8_lvt input pair, folded first stage.
     - Bench amp_loop prints tail_headroom_mv, held by the row
       amp_tail_headroom (340 mV at ss_cold).
   * - 8
     - The trim range 0.64 to 1.34 of nominal pins at code 31 for low
       passives at -40 C.
     - serious
     - Range 0.72 to 1.42 of nominal in 2.25% steps.
     - Bench cal at ss with low passives at -40 C gave code 29 (run outside
       CI, design notes). Not yet a row.
   * - 9
     - Keeping the bit when the replica crossed leaves tau up to one LSB
       short.
     - minor
     - Charge for 65 cycles, which centres the error.
     - Rows cal_tau_error and cal_tau_error_mismatch; the logic bench checks
       the 65-cycle charge and both trim ends.
   * - 10
     - A code stored cold and loaded hot is 6.4% off in tau, yet cal_done
       would report a calibration.
     - minor
     - cal_done rises only after a search, and the stored code's temperature
       range is stated.
     - Row logic_bench (warm start at codes 0, 21 and 31 keeps cal_done low).
   * - 11
     - Each amplifier's input noise reaches the other path's node multiplied
       by B, so 6 dB of noise figure is out of reach at this power.
     - minor
     - The estimate keeps that path, and the stretch row is reported as
       unmet.
     - Bench noise (an estimate from .noise on the linear equivalent).
   * - R1
     - On a slow ramp at ss_cold the second stage can start with both outputs
       at vdd, cutting off the input pair for good.
     - serious
     - The second stage is biased from mirrors of ibias, not from the first
       stage, and the CMFB sinks act on the outputs directly, so the outputs
       come down whatever the input pair does.
     - Row bias_startup_cases: 1 us and 1 ms ramps and outputs held at vdd,
       failing unless both output common modes reach vcm.
   * - R2
     - About 0.5 pF on rf_in carries charge between paths, shifting the IF by
       up to 8.8% at code 0, which the model's node equation leaves out.
     - serious
     - The model steps through the LO period with rf_in as a node: the
       bench's pad plus the extracted core's rf_in (0.81 pF at tt), and each
       switch's conductance over the period from a transient of the
       extracted core. With ideal switches the same capacitance put the
       centre 5.1% low at code 0; with the measured conduction the model is
       within 0.8% of the transistors (design notes, section Model).
     - Bench if_sweep (row if_accuracy at every corner: 5.14, 6.91 and
       5.02% worst code); the model-against-transistor passband table in
       the design notes.
   * - R3
     - The antenna and switch part of G_v does not track the trim, so the
       bandwidth spreads from 3.9 to 6.2 MHz while every row passes.
     - serious
     - if_sweep measures the -3 dB bandwidth at every code and corner on the
       model against 5 MHz +-10% (row if_bandwidth). It finds 4.94 to 5.55
       MHz at tt, 4.17 to 5.35 at ss_cold and 5.16 to 5.63 at ff_hot, so the
       row is missed at every corner. Not repaired: the banks' re-design
       (R_FR bits over the codes, an R_FR step with the trim) is open.
     - Row if_bandwidth (bench if_sweep), listed in signoff/pending with
       its figures.
   * - R4
     - With the Q pins wired like the I pins, I + jQ puts the wanted tone on
       -IF, and a modem set for +IF selects the image.
     - serious
     - The Q amplifier's outputs are crossed at the pins, so i_out + j q_out
       rotates positively for a tone at LO + IF. The projection routine
       forms I + jQ from the pins.
     - tests/test_if_project.py (pin convention in the four-phase sampler
       test); row function_typical.
   * - 12
     - The passband was 6 to 6.5 MHz wide against the fixed 5 MHz, since R_FR
       had been lowered for S11, and image rejection follows
       20 log abs(1 + j 4 IF/BW): 16.5 dB at 6.05 MHz against 18.1 dB at
       5 MHz.
     - serious
     - Node capacitance and R_FI conductance both scaled by 1.19 (new CU and
       RU), R_FR re-solved with them, and the amplifier's gain error held by
       its couplings. Image rejection is 17.3 dB or more at every corner and
       crossing.
     - Bench passband (row-less, codes 0 and 15) and rows image_rejection
       and image_rejection_mismatch. The bandwidth row comes with if_sweep.
   * - 13
     - S11 held by 0.8 dB at ss, 1.71 V, 85 C with high passives (-8.77 dB),
       where R_sw was 24 ohm with vcm = vdd/3.
     - serious
     - Node and output common mode at vdd/4, which lowers R_sw to 13.4 ohm
       at ss_cold. S11 is -11.0 dB at that crossing.
     - Row s11 at every corner; the crossing by ``make crossings``.
   * - 14
     - The trim range was nearly spent at the crossings (codes 1 and 29 of
       0 to 31).
     - serious
     - Node LSB of 11 CU with the replica at one eleventh (LSB 2.49%), the
       range centred so that codes 3 to 28 cover the crossings.
     - Bench cal at the crossings (``make crossings``).
   * - 15
     - The slowest gate edge was 65.9 ps at ss, 1.71 V, 85 C against 60 ps.
     - minor
     - Larger last stage in the re-sized LO buffer (57.1 ps in the worst
       sample).
     - Row lo_edge_hot (ss_cold at 85 C, both LO frequencies, 5 samples).
   * - 16
     - The amplifier's gain error was 3.18% at ff, 1.71 V, 85 C with low
       passives (Q amplifier, code 15) against 3%.
     - minor
     - Larger driver and class-AB couplings, a CMFB load that keeps the sense
       pair saturated at vdd/4, and C_in/C_f = 14.22. 1.74% at the crossing,
       2.07% after the power trim of case 20.
     - Row amp_gain_error_lowvdd (ff_hot at 1.71 V).
   * - 17
     - The LO gap held by 0.3 ps at ff_hot with no mismatch sample, and ten
       samples gave 13.1 ps against 15 ps.
     - serious
     - LO buffer re-sized for the least corner spread and trimmed to balance
       the window's two ends at about 2.9 sd on the schematic. The 3 sd aim
       and the extracted core's margin stay open.
     - Rows lo_gap, lo_gap_max, lo_pulse, lo_edge with 5 samples at every
       corner; row core_gap on the extracted core.
   * - 18
     - The LO buffers' supply current at four times the LO rate shared the
       amplifiers' ideal vdd, so no coupling was simulated.
     - serious
     - Own supply pin vdd_lo for the core, 110 pF of decoupling a supply, and
       a bond and pad estimate on every supply in the receiver benches.
     - Benches rx, blocker, tb and passband.
   * - 19
     - The fold sinks gave 67% of the amplifier's input noise.
     - minor (stretch)
     - Not cut. Their gate must sit at the driver mirror's level, which fixes
       their overdrive. Three recorded attempts reached 61% at best, and none
       was kept.
     - Bench noise, which prints its breakdown by block (an estimate).
   * - 20
     - Supply power was 14.198 mW at tt on the extracted core against
       14 mW, since the drawn gate and ring nets load the LO buffers.
     - serious
     - bb_amp's PMOS sources at W 160 in place of 175: 13.761 mW.
     - Row power (rx at tt).
   * - 21
     - The start from outputs held at vdd settled in 9.77 us at ss, 1.71 V,
       -40 C with low passives against 5 us.
     - serious
     - 2 MOhm in place of 3 MOhm across each C_f, so the OTA inputs return
       before the input pairs turn on: 0.21 us.
     - Bench startup at the crossings (``make crossings``); row
       bias_startup_cases at the three corners.
   * - 22
     - When the logic loads the trim code at reset, the chip's ground, rails
       and nodes jump by about 0.2 V and ring for 3 ns (vdd 1.39 to
       2.13 V), since the deck's trim lines come from the d_cosim bridge
       against board ground with 0.1 ns edges.
     - minor
     - None yet. Since the release synchroniser of case 23 the step comes
       at 16 ns at tt (the reset code) and about 109 ns where a held code
       loads, and settles at least 190 ns before the measurement window.
       Trim drivers as transistors on the chip's rails are open.
     - Waveforms of the rx deck at tt (design notes, section Supply).
   * - 23
     - rst_n is released between edges of the 32 MHz clock, so the SAR's
       first state can split.
     - serious
     - Two-flop release synchroniser in cal_sar: reset asserts at once and
       releases on the second rising edge; cal_done 476 cycles after release.
     - Bench logic_reset, which releases on a rising edge and at five
       offsets between edges (a zero-delay run cannot show the split, and
       the RTL without the synchroniser also passes it); the logic bench's
       edge counts (66 failures without the synchroniser); the flow's
       recovery and removal checks (bench logic_flow).
   * - 24
     - The model could agree with the transistors on gain at one IF and not
       on the passband's place and width.
     - serious
     - The model compared with the transistor passband at codes 0 and 15 at
       tt: centres 2.490 and 10.329 MHz against 2.470 and 10.335, bandwidths
       5.372 and 4.937 MHz against 5.378 and 5.027, edges within 0.05 MHz.
     - Design notes, section Model (sim if_sweep and sim passband); row
       model_agreement at codes 5, 10 and 15 at every corner (bench
       model_gain, worst 0.053 dB in the CI run of e5dc2b6).
   * - 25
     - The IF was read across DC at the lowest codes. if_sweep and passband
       interpolated the low edge between tones 1 MHz apart over the
       amplifier's DC null and dropped each tone whose mirror carried one.
       On a 0.1 MHz grid code 0's band was 0.31 to 5.17 MHz at tt, a centre
       10% high, where if_sweep read -0.4%.
     - serious
     - Tones on each side of DC in separate runs, a fine pass at 0.1 MHz
       near DC and around each edge, the band as the contiguous run within
       3 dB of the peak with DC as an edge, and a fit of the slow mode near
       DC (benches/passband.py, shared by model and transistors). With this
       reading the design of case 27 holds code 0 within 4.1%.
     - tests/test_passband.py (a DC null with a lobe at negative offsets,
       on which the old reading fails); rows if_accuracy and if_bandwidth
       (bench if_sweep).
   * - 26
     - The IF sat 3 to 6% high at codes 2 to 15 at every corner.
     - serious
     - The lead of case 27 removes the lag's share, and a half unit less in
       R_FI's fixed part moves every code down by 0.25 MHz, which also
       takes out the offset that the port's reactance gives. The replica and
       the trim range are unchanged (trim codes 13, 5 and 24).
     - Row if_accuracy at three corners and if_accuracy_lo_low (bench
       if_sweep); worst 4.1% on the model.
   * - 27
     - The bandwidth bowed with the code and spread with the corner, 4.17 to
       5.63 MHz, because the amplifier's lag takes B sin(phi) from the
       node's real part and nothing trims the lag.
     - serious
     - 0.23 pF across each R_FI unit (R C near 2 ns) as a phase lead that
       follows the lag over the corners, R_FR re-solved without the lag and
       switched by the inverted code, and the Miller capacitor raised from
       0.17 to 0.20 pF for the phase margin that the lead capacitors cost.
     - Rows if_bandwidth and if_bandwidth_lo_low (bench if_sweep); amp_loop
       at every corner and crossing; passband on transistors at codes 0
       and 15 at ss_cold and ff_hot and code 7 at tt (design notes, section
       Passband).
   * - 28
     - The fit's checks could not fail.
     - serious
     - Bounds that raise a bench error: C_T spread 1%, G_x 10% of the
       node's real part, amplifier fit 0.1 dB and 0.1 deg, switch peak 0.9
       to 1.3 times the switch bench.
     - tests/test_fit.py, with planted block data past each bound.
   * - 29
     - model_gain compared the gain only where the fit closes the node
       equation, so an error in the band's shape went unseen.
     - serious
     - Model and transistors read over the same settle and window; the
       code-15 transient carries a second tone at LO - IF, and the image is
       compared as well.
     - Rows model_agreement and model_image_agreement (bench model_gain).
   * - 30
     - The model was fitted and swept at a 1 GHz LO only.
     - minor
     - The block runs follow the bench's LO, and the sweep runs at 0.8 GHz.
     - Rows if_accuracy_lo_low and if_bandwidth_lo_low at ss_cold;
       ``make sweep`` at both LOs and three corners.
   * - 31
     - The model's tests left its signs untested: G_FR, G_x and w_hp were
       zero and every code had the same values.
     - serious
     - Tests with G_FR, G_x and w_hp non-zero, a distinct value at each
       code, and a fit round trip from synthetic block data.
     - tests/test_rx_model.py and tests/test_fit.py.
   * - 32
     - The port and the trim lines flattered the bench: no bond wire on
       rf_in, trim lines from the bridge against board ground (0.2 V of
       ground bounce), and decoupling that rings with a Q near 15.
     - serious
     - 1 nH bond and 0.45 pF of pad and ESD on rf_in, the model with the
       same bond; trim buffers on the chip's rails; half of each supply's
       decoupling behind 3 ohm.
     - Rows s11, image_rejection and the rest of bench rx at every corner;
       the bounce and ripple runs in the design notes, section Port.
   * - 33
     - S11 was judged at one frequency while its notch sat about 1.5 MHz
       below LO + IF.
     - minor
     - The bond moves the notch toward LO + IF; S11 over the channel is in
       the datasheet, and a board shunt inductor of about 68 nH is stated
       as the way to centre it.
     - Passband runs at tt and ss_cold (datasheet, section Passband and
       S11).
   * - 34
     - The LO gap is read at half the supply while the switches conduct
       from about vcm + Vt.
     - minor
     - The fit prints the switches' dead time a period and the gap between
       their 50% conductance crossings from the switch profile.
     - Bench if_sweep (fit_switch_dead_ps, 94 to 206 ps over the corners).
   * - 35
     - The band spreads where passives and transistors part: the lead's
       R C moves by 1.33 at ff, 1.89 V, 85 C with high passives and 0.74
       at ss, 1.71 V, -40 C with low passives, the lag by 1.16 and 0.79,
       and the antenna's share of the damping does not follow the trim.
       The model put the band at 4.30 to 5.97 MHz there.
     - serious
     - A trim share in R_FR (3.3 uS a trim LSB); a shorter lead was tried
       and dropped once the Miller capacitor grew. The model gives 4.487
       to 5.546 MHz at the corners and crossings over the 16 codes
       (make crossings on 3367259), -10.3% to +10.9%; the rest is a process spread that no passive
       lever separates, and stays in signoff/pending.
     - Rows if_bandwidth and if_bandwidth_lo_low at the corners; if_sweep
       at the four crossings and rx with samples at the two lowest in
       ``make crossings``.
   * - 36
     - The loop margin at the cold crossing with low passives was not
       shown with the lead or with mismatch, and the start from held
       outputs burst for 7.18 us there.
     - serious
     - amp_loop's probe on one copy of the baseband (two copies drew
       different mismatch and misread the margin by up to 6 deg); Miller
       capacitor 0.22 pF, 52.70 deg in five samples there; an input hold
       from cal_sar for one cycle after the synchronised release, 0.111 us.
     - Row amp_stability_mismatch (ff_hot at -40 C, five samples); amp_loop
       with samples and startup at the cold crossing in ``make crossings``;
       the logic bench and the reset test for amp_hold.
   * - 37
     - Damping half the decoupling behind 3 ohm raised the LO rail's
       impedance at 4 x LO from 0.36 to 0.68 ohm, and the resistor's
       contacts (6.6 ohm at tt) were not in the netlist.
     - minor
     - A third damped behind 9.4 ohm with a piece for the drawn contacts:
       peak 11.4 ohm, 0.54 ohm at 4 GHz, vdd_lo ripple at 4 x LO 1.44 to
       1.15 mV.
     - AC decks and a 400 ns rx deck in the design notes, section Supply;
       the lo bench once on the package at ff_hot (least gap 15.55 ps).
   * - 38
     - The transient paid for repeated elements, and 13 processes ran on
       8 cores.
     - minor
     - MIM units that share both nodes are one instance with m and mult,
       one set of R_FR code inverters, and each bench runs at most
       BENCH_JOBS simulations so that signoff's jobs times that stays
       within the cores; the model compiled by Verilator (a hundredth of
       Icarus's time, the same output), and the unit tests beside the
       builds. CI 1837 s on a clean clone of 92d56d8, over the 30 minutes,
       in signoff/pending.
     - Clean-clone CI time in the design notes, section Simulation cost;
       tests/test_rx_model.py for the two builds of the model.
   * - 39
     - The amplifier was simulated from its schematic with no drawn
       capacitance, 3.4 deg over its loop row at ff_hot.
     - serious
     - bb_amp drawn (layout/bb_amp.py and four regions), its own
       configuration with the amplifier alone and a planted slip; every
       receiver bench on its extraction. Spines near their ports after the
       first wiring missed the loop row in a sample (49.79 deg); hold
       switches of W 1 after the held start missed at ss_cold (5.23 us).
       The model's amplifier carries R_f's line (a pole on the high-pass,
       fitted with w_hp over every code), and the R_FI lead went from 0.23
       to 0.29 pF with the Miller capacitor from 0.22 to 0.24 pF against
       the drawn amplifier's lower closed-loop pole.
     - signoff/bb_amp.toml; the design notes, section Baseband amplifier
       layout, with before and after in place and the attempts on the
       model; tests/test_fit.py and tests/test_rx_model.py for the line.
   * - 40
     - The datasheet's 2.7 us output common-mode settling holds only on the
       startup bench, whose 240 ohm antenna equivalent gives the nodes a DC
       path. The receiver bursts at ss_cold.
     - minor
     - Claim narrowed to that bench.
     - Datasheet, section Operation.
