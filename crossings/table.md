| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box coefficient from -40 to 125 C after a 27 C trim | at most 50 | 12.371 | ppm/C | ff_wcs_cold_2v3 vdd=2.3 | 9.2566 | 12.371 | met on the schematic |
| box coefficient at typical | at most 25 | 12.371 | ppm/C | ff_wcs_cold_2v3 | 9.2566 | 12.371 | met on the schematic (stretch) |
| largest distance from target from -40 to 125 C after a 27 C, 3.3 V trim | at most 18 | 2.6763 | mV | ff_wcs_cold_2v3 vdd=2.3 | 1.8982 | 2.6763 | met on the schematic |
| Vref change from 2.3 to 3.6 V | at most 4 | 0.33191 | mV | ff_wcs_cold_2v3 temp=125 | 0.10362 | 0.33191 | met on the schematic |
| supply rejection at 10 kHz | at least 40 | 53.821 | dB | ff_wcs_hot_3v6 | 53.821 | 59.061 | met on the schematic |
| supply rejection at DC | at least 60 | 65.113 | dB | ff_wcs_hot_2v3 | 65.113 | 83.407 | met on the schematic (stretch) |
| core loop phase margin, 10 pF on VREF | at least 55 | 94.471 | deg | ff_hot_2v3 | 94.471 | 99.766 | met on the schematic |
| from VDD crossing 2.3 V until Vref stays within 1 %, trim code flipping every shifter | at most 50 | 7.6152 | us | ss_cold_3v6 tramp=10u vdd=3.6 | 0 | 7.6152 | met on the schematic |
| from VDD crossing 2.3 V until the amplifier bias stays within 5 % of its final value | at most 50 |  | us |  |  |  | not measured |
| margin error of the loop bench's injection on a known loop with equal source and load impedances (R13) | at most 0.5 | 0.0007 | deg | ss_cold_3v6 | 0.0007 | 0.0007 | met on the schematic |
| Vref at the end of the start-up run against the DC solution at the same code, supply and temperature (R14) | at most 1 | 0.00047425 | % | ff_cold_2v3 tramp=10u vdd=2.3 | 3.5717e-06 | 0.00047425 | met on the schematic |
| amplifier tail current at the end of the start-up run against the DC solution (R14) | at most 5 |  | % |  |  |  | not measured |
| VREF's peak above its settled value after VDD dips to 0.8 or 1.5 V and returns in 100 ns or 1 us, codes -16 and +15 (R20) | at most 5 | 5.3136 | % | ss_bcs_cold_3v6 | 1.0804 | 5.3136 | missed on the schematic |
| from the end of VDD's return until VREF stays within 1 % of its settled value, the same dips and codes (R20, C3) | at most 50 | 6.0933 | us | ff_wcs_hot_3v6 | 2.7938 | 6.0933 | met on the schematic |
