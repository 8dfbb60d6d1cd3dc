| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain, RF port to differential I output, IF 10 MHz, after trim (transistors) | at least 18 | 25.84 | dB | ff_hot | 25.84 | 28.468 | met on the schematic |
| image rejection at a 10 MHz IF, after trim, with mismatch (transistors) | at least 15 | 17.286 | dB | ff_hot sample 2 | 17.286 | 19.121 | met on the schematic |
| S11 at LO + IF, IF 10 MHz (transistors) | at most -8 | -9.148 | dB | ss_cold | -16.183 | -9.148 | met on the schematic |
| replica time constant error before calibration, at the reset code (transistors) | no limit | 0.367 | % | tt | -21.32 | 23.845 | measured on the schematic (stretch) |
| calibrated IF against its setting, worst of the 16 codes (model) | at most 10 |  | % |  |  |  | not measured |
| supply power with a 1 GHz LO (transistors) | at most 14 | 13.761 | mW | tt | 13.761 | 13.761 | met on the schematic |
| noise figure, an estimate from .noise on the linear equivalent | at most 6 | 24.538 | dB | tt | 24.538 | 24.538 | missed on the schematic (stretch) |
| closed-loop gain error against 14 at 1 MHz, worst of codes 0 and 15, at 1.71 V (transistors, in place) | at most 3 | 2.073 | % | ff_hot vdd=1.71 | 2.073 | 2.073 | met on the schematic |
