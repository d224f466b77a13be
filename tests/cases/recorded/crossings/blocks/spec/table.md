| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cutoff at the nominal reference current at each crossing | no limit | 86.377 | Hz | ss_0c_1v98_high | 86.377 | 111.94 | measured on the schematic (stretch) |
| cutoff at one tenth of IREF at each crossing | no limit | 8.4369 | Hz | ss_0c_1v98_high | 8.4369 | 11.162 | measured on the schematic (stretch) |
| Gm of one transconductor at each crossing | no limit | 31.211 | nS | ss_0c_1v98_high | 31.211 | 31.823 | measured (stretch) |
| open-loop DC gain of one transconductor at each crossing | no limit | 478.44 | V/V | ss_0c_1v98_high | 478.44 | 535.95 | measured (stretch) |
