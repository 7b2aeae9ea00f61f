| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band edge | at most 2.3 | 2.2 | GHz | ff | 2.1 | 2.2 | met |
| Pushing | at most 50 | 30 | MHz/V | tt | 20 | 30 | met on the schematic |
| Output power | at least -15 | -12 | dBm | ff | -12 | -9 | met on the schematic |
| Highest band edge | at least 2.55 | 2.6 | GHz | tt | 2.6 | 2.7 | met |
| Flag threshold | at most 10 | 7 | % | tt sample 2 | 2 | 7 | met on the schematic |
| Phase noise | at most -108 | -110 | dBc/Hz | ff | -112 | -110 | met |
| Phase noise at tt | at most -116 | -112 | dBc/Hz | tt | -112 | -112 | not met (stretch) |
| Supply current | at most 13 |  | mA |  |  |  | not measured |
