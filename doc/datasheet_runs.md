Written by datasheet/runs_table.py from the logs of make datasheet-runs.

k = 8, extracted slice array, every other block from its schematic.

| Figure | Bench | tt | slow_cold | fast_hot | ff_126_cold | fs_126_cold |
|---|---|---|---|---|---|---|
| Reset capacity, CSA level up 0.1 V, CF = 1 pF (pA) | reset | 138 | 142 | 210 | 83.9 | 116 |
| Chain current at rest, CF = 1 pF (pA) | reset | 54.4 | 24.2 | 64.1 | 137 | 86.8 |
| Reset capacity, CSA level up 0.1 V, CF = 8 pF (pA) | reset | 3492 | 3082 | 4578 | 4331 | 3818 |
| Chain current at rest, CF = 8 pF (pA) | reset | 64.4 | 14.4 | 1589 | 390 | 132 |
| 0.1 pC at CF = 1 pF: highest rate, 8th peak within 1% and CSA level settled (Hz) | rate | 1254 | 1288 | 2130 | 761 | 1051 |
| 0.1 pC at CF = 1 pF: rate whose mean current is the reset capacity (Hz) | rate | 1383 | 1421 | 2101 | 839 | 1160 |
| 0.1 pC at CF = 1 pF: largest 8th-peak change up to the highest rate (%) | rate | 0.0978 | 0.0711 | 0.34 | 0.0754 | 0.0722 |
| 0.1 pC at CF = 1 pF: 8th-peak change at 1.5 times the capacity rate (%) | rate | 0.721 | 0.411 | 1.06 | 0.623 | 0.654 |
| 3.2 pC at CF = 8 pF: highest rate, 8th peak within 1% and CSA level settled (Hz) | rate | 1237 | 1092 | 2029 | 1535 | 1353 |
| 3.2 pC at CF = 8 pF: rate whose mean current is the reset capacity (Hz) | rate | 1091 | 963 | 1430 | 1354 | 1193 |
| 3.2 pC at CF = 8 pF: largest 8th-peak change up to the highest rate (%) | rate | 0.041 | 0.0232 | 0.133 | 0.0522 | 0.0466 |
| 3.2 pC at CF = 8 pF: 8th-peak change at 1.5 times the capacity rate (%) | rate | -28.6 | -42.2 | 0.0549 | -26.8 | -32.4 |
| 3.2 pC at CF = 8 pF: output within 1% of full scale (us) | recovery | 10.6 | 11.4 | 9.47 | 9.01 | 9.08 |
| 3.2 pC at CF = 8 pF: 0.1 pC test peak within 1% (ms) | recovery | 0.0176 | 0.0191 | 0.0155 | 0.0149 | 0.0152 |
| 3.2 pC at CF = 8 pF: CSA level within 1 mV (ms) | recovery | 1.21 | 1.42 | 0.873 | 0.96 | 1.09 |
| 32 pC at CF = 8 pF: output within 1% of full scale (us) | recovery | 13 | 13.7 | 11.9 | 11.3 | 11.3 |
| 32 pC at CF = 8 pF: 0.1 pC test peak within 1% (ms) | recovery | 1.1 | 1.21 | 0.459 | 0.791 | 0.86 |
| 32 pC at CF = 8 pF: CSA level within 1 mV (ms) | recovery | 2.41 | 2.69 | 1.55 | 2.08 | 2.33 |
| 0.4 pC at CF = 1 pF: output within 1% of full scale (us) | recovery | 11.1 | 11.9 | 10 | 9.59 | 9.56 |
| 0.4 pC at CF = 1 pF: 0.1 pC test peak within 1% (ms) | recovery | 0.0136 | 0.0176 | 0.01 | 0.00959 | 0.00956 |
| 0.4 pC at CF = 1 pF: CSA level within 1 mV (ms) | recovery | 3.47 | 3.35 | 2.17 | 5.49 | 4.01 |
| 4 pC at CF = 1 pF: output within 1% of full scale (us) | recovery | 13.1 | 13.7 | 12.1 | 11.3 | 11.3 |
| 4 pC at CF = 1 pF: 0.1 pC test peak within 1% (ms) | recovery | 5.75 | 5.51 | 3.17 | 5.87 | 4.9 |
| 4 pC at CF = 1 pF: CSA level within 1 mV (ms) | recovery | 8.87 | 8.35 | 4.43 | 12.4 | 9.95 |
| Power-up: output within 1 mV of its operating point (ms) | powerup | 11.6 | 45.3 | 3.64 | 6.86 | 90.2 |
| Power-up: CSA level within 1 mV (ms) | powerup | 8.48 | 7.81 | 4.14 | 11.7 | 9.62 |
| Power-up: 0.1 pC test peak within 1% (ms) | powerup | 4.81 | 31.1 | 2.9 | 4.85 | 49.1 |
| Power-up: slowest bias line within 1 mV (ms) | powerup | 14.4 | 52 | 3.57 | 6.57 | 109 |
| Power-up: vbp at 200 ms against its operating point (uV) | powerup | -2.98 | -0.196 | -2.83 | -5.52 | -3.84 |
| Power-up: vcg at 200 ms against its operating point (uV) | powerup | -0.0414 | -0.00269 | -0.032 | -0.0245 | -0.0783 |
| Power-up: vcn at 200 ms against its operating point (uV) | powerup | -0.00337 | -0.464 | -0.0712 | -0.403 | -0.185 |
| Power-up: vbn at 200 ms against its operating point (uV) | powerup | -0.00639 | -1.17 | -0.251 | -0.352 | -0.17 |
| Power-up: vref at 200 ms against its operating point (uV) | powerup | 0.0685 | -1.37 | -0.168 | -0.178 | -0.424 |
| Power-up: ibo at 200 ms against its operating point (uV) | powerup | -0.015 | 0.0416 | 0.0222 | 0.0341 | -0.00827 |
| Power-up: ibb at 200 ms against its operating point (uV) | powerup | 0.0437 | -0.00791 | -0.0341 | 0.000302 | -0.0278 |
| Power-up: ibr at 200 ms against its operating point (uV) | powerup | 0.0249 | 0.041 | 0.0238 | -0.0349 | 0.0273 |
| Power-up: chain gate at 200 ms against its operating point (uV) | powerup | -0.00176 | -0.00476 | -0.0372 | -0.0458 | 0.0314 |
| Power-up: OTA class-AB gate at 200 ms against its operating point (uV) | powerup | 0.109 | -0.0205 | 0.00773 | -0.0268 | 0.0248 |
| Power-up: buffer sink gate at 200 ms against its operating point (uV) | powerup | -0.00393 | 0.242 | 0.0205 | 0.0744 | 0.119 |
| en 8 to 1: false pulse at the output (mV) | change | -198 | -221 | -169 | -207 | -210 |
| en 8 to 1: false pulse as charge (fC) | change | -264 | -313 | -218 | -272 | -279 |
| en 8 to 1: output within 1 mV (ms) | change | 0.222 | 0.268 | 0.183 | 0.224 | 0.223 |
| en 8 to 1: CSA level within 1 mV (ms) | change | 1.2 | 1.75 | 0.729 | 1.11 | 1.21 |
| en 1 to 8: false pulse at the output (mV) | change | 217 | 238 | 175 | 215 | 225 |
| en 1 to 8: false pulse as charge (fC) | change | 258 | 305 | 192 | 252 | 264 |
| en 1 to 8: output within 1 mV (ms) | change | 0.11 | 0.11 | 0.12 | 0.0846 | 0.0877 |
| en 1 to 8: CSA level within 1 mV (ms) | change | 1.92 | 2.42 | 1.24 | 2.25 | 2.03 |
| cf 1 to 8 pF: false pulse at the output (mV) | change | 69.2 | 63 | 70.4 | 71.4 | 64.5 |
| cf 1 to 8 pF: false pulse as charge (fC) | change | 613 | 609 | 577 | 629 | 568 |
| cf 1 to 8 pF: output within 1 mV (ms) | change | 0.0546 | 0.0582 | 0.00848 | 0.024 | 0.0306 |
| cf 1 to 8 pF: CSA level within 1 mV (ms) | change | 0.542 | 0.599 | 0.435 | 0.395 | 0.443 |
| cf 8 to 1 pF: false pulse at the output (mV) | change | -16 | -11.7 | -12.1 | -17.1 | -16.5 |
| cf 8 to 1 pF: false pulse as charge (fC) | change | -19 | -15 | -13.3 | -20 | -19.4 |
| cf 8 to 1 pF: output within 1 mV (ms) | change | 0.00775 | 0.00749 | 0.00804 | 0.00708 | 0.00681 |
| cf 8 to 1 pF: CSA level within 1 mV (ms) | change | 0.545 | 0.554 | 0.507 | 0.655 | 0.34 |
