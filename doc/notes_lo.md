# LO path and switch quad

## Cells

| file | .subckt line |
|---|---|
| cells/lo_buffer.spice | `lo_buffer lo nand_prev nand_next nand_out g vdd vss` |
| cells/switch_quad.spice | `switch_quad rf g0 g1 g2 g3 n0 n1 n2 n3 vss` |
| cells/mixer_core.spice | `mixer_core rf lo0 lo1 lo2 lo3 n0 n1 n2 n3 vdd vss` |

## Channel structure

One channel is an input NAND2 of lo and nand_next, an inverter to the phase node, the gating NAND2 of phase and nand_prev driving nand_out (the ring net), and three inverters to g. The next neighbour is folded into the input gate because it only guards a reversed phase order; the gating stack is two high, with nand_prev next to the output. Both NAND pull-ups on the neighbour inputs are minimum size, since the channel's own phase has already pulled the node high when a neighbour fires.

The gap is the fall delay of the next channel's gating NAND, less the skew of the driver chain. The gating NAND alone gives about 55 ps at tt, so the chain is skewed the other way: drive1 has a high threshold (n 2.4, p 4 um), which delays the fall of g, and drive2 has a weak pull-up (n 6, p 9 um). The weak drive2 pull-up also narrows the gap's spread over corners. drive1's NMOS width is the gap trim, about 3 ps per 0.1 um at tt.

| device | W (um) | reason |
|---|---|---|
| switch, 4 x nfet_01v8 | 96, nf = 24, L = 0.15 | contract width |
| drive3 | n 12, p 40 | 60 ps edges into about 120 fF at ss_cold |
| drive2 | n 6, p 9 | weak pull-up for the gap and its spread |
| drive1 | n 2.4, p 4 | gap trim |
| gating NAND | n 5 + 5, p 6 (phase), 0.42 (nand_prev) | ring rise ends the pulse |
| input NAND, phase inverter | n 1 + 1, p 1 and 0.42; n 1.5, p 3.5 | |

## Figures

Bench lo (estimated wire loads of 20 fF on each gate net and each ring net, 40 ps LO edges through 50 ohm, RF port through 50 ohm with 0.5 pF, 413 pF on each node), run as `signoff sim signoff/dev_lo.toml lo --corner C --out build/signoff/dev_lo_C`, and with `--at flo=0.8g`. R_sw from bench switch, `signoff sim signoff/dev_lo.toml switch --corner C`.

| corner | flo | gap min (ps) | gap max (ps) | pulse min (ps) | edge max (ps) | power (mW) | R_sw (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 1.0 GHz | 21.07 | 21.07 | 228.93 | 53.20 | 4.372 | 17.07 |
| ss_cold | 1.0 GHz | 34.32 | 34.32 | 215.68 | 58.19 | 3.736 | 24.44 |
| ff_hot | 1.0 GHz | 15.39 | 15.39 | 234.61 | 52.99 | 5.066 | 14.10 |
| tt | 0.8 GHz | 20.64 | 20.64 | 291.86 | 53.18 | 3.505 | |
| ss_cold | 0.8 GHz | 32.18 | 32.18 | 280.32 | 58.33 | 3.029 | |
| ff_hot | 0.8 GHz | 15.28 | 15.28 | 297.22 | 53.00 | 4.057 | |

The four channels are identical in the bench, so min and max gap agree. With mismatch or drawn wiring they will part.

## Unmet

- LO power is 4.37 mW at tt and 1 GHz against the 3.5 mW budget. Per channel at tt the driver chain's last stage takes 0.50 mW, drive2 0.23 mW, the gating NAND with its ring net 0.17 mW, drive1 0.08 mW and the input gates 0.09 mW. The switch gate alone takes 171 fC per cycle at W = 96 um (0.31 mW a channel) and the gate wire 0.06 mW, so the 0.875 mW a channel leaves about 0.5 mW for a chain that must make 60 ps edges at ss_cold.
- R_sw is 17.1 ohm at tt against 8 to 12 ohm. The kit's nfet_01v8 at L = 0.15 um gives about 1.64 kOhm um at VGS = 1.2 V with the source at VCM, so 12 ohm needs W of at least 137 um and 10 ohm about 164 um. A chain sized for W = 160 um drew 5.7 mW in a first trial. The width budget and the power budget cannot both hold with this device.
- The gap margin is thin, 0.4 ps at ff_hot (15.39 against 15) and 0.7 ps at ss_cold (34.32 against 35). The spread from ff_hot to ss_cold is about 19 ps of the 20 ps window.

## Design failures met

- A NAND3 on the ring net with 2 to 3 um devices was too slow. The ring rose 150 to 220 ps after the phase fell, so the next channel's phase had ended before its gate released, and channels 1 and 3 never fired. Splitting the gate into an input NAND2 with nand_next and a two-high gating NAND2 with a strong phase pull-up fixed it.
- With a balanced chain the gap was 55 ps at tt and 64 ps at ss_cold, since it equals the fall delay of the gating NAND. We skewed drive1 and drive2, which brought it to 21 ps.
- When we skewed drive1 alone we got a flat gap of -31 ps (overlap) at all corners. Gap and spread both follow drive1's threshold, so we trim it together with drive2's pull-up.

## Transient cost

mixer_core alone, with the RF port and nodes loaded as in the bench plus a 10 mV tone at 1.01 GHz, 700 ns at tt, run with plain ngspice 45 in one thread outside the repository:

| options | tran | CPU user (s) | v(n0) - v(n2) at 690 to 700 ns | I(vdd) |
|---|---|---|---|---|
| method = gear, reltol = 1e-3 | step and max step 10 ps | 24.6 | 1.886 mV | 2.155 mA |
| method = gear, reltol = 1e-3 | step and max step 5 ps | 40.6 | 1.882 mV | 2.143 mA |
| reltol = 1e-4 (trap) | 1 ps | aborted at 477 ns | | |
| method = gear, reltol = 1e-4 | 1 ps | aborted at 477 ns | | |
| method = gear, reltol = 1e-4 | 2 ps | aborted at 480 ns | | |

The tight runs stop with "Timestep too small" (a step of about 1e-24 s, below the time resolution at 480 ns) at an LO edge. No tight reference has run yet, so the 5 ps and 10 ps settings were only compared with each other.
