Design review
=============

The architecture plan was reviewed before any circuit was drawn, and its
faults were fixed in the plan. A second reading of the corrected plan added
four cases (R1 to R4). The table keeps each finding with the case that shows
it, how we fixed it, and the test or run that now covers it. Figures quoted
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
     - Rows image_rejection and oob_rejection (benches rx and blocker). The
       model test of the load-less case comes with the model, which is not
       built yet.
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
     - Not built yet. The model must fit an RF-node susceptance from a run of
       the mixer core with its pad.
     - Listed in signoff/pending with the model.
   * - R3
     - The antenna and switch part of G_v does not track the trim, so the
       bandwidth spreads from 3.9 to 6.2 MHz while every row passes.
     - serious
     - Not built yet. if_sweep must measure the -3 dB bandwidth at every code
       and corner against a stated tolerance.
     - Listed in signoff/pending with if_sweep.
   * - R4
     - With the Q pins wired like the I pins, I + jQ puts the wanted tone on
       -IF, and a modem set for +IF selects the image.
     - serious
     - The Q amplifier's outputs are crossed at the pins, so i_out + j q_out
       rotates positively for a tone at LO + IF. The projection routine
       forms I + jQ from the pins.
     - tests/test_if_project.py (pin convention in the four-phase sampler
       test); row function_typical.
